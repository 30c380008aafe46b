# Rinth

Rinth is an eight-channel analog multiplexer and differential switched-capacitor
track-and-hold for the SKY130 process. It selects one of eight differential sense
pairs (±400 mV at common modes of 0.3 to 1.5 V, each driven through 1 kΩ per
side) and holds twice their difference as ±800 mV around 0.9 V for a monitor ADC
at 5 MS/s, with 2 pF of load per side. The input common mode never reaches the
amplifier: during hold a shunting switch joins the input-side plates of the two
2 pF sampling capacitors, so only the differential charge moves onto the 1 pF
feedback capacitors (EE247 lecture 18, Input Common-Mode Cancellation, and
Differential T/H Combined with Gain Stage). A 6-bit current DAC trims the
input-referred offset in 0.55 mV steps over ±16 mV.

## 1. Block diagram

```
 in_p0..7 ──┐  T-switch mux    mux_p ─ S_in ─┤Cs+ 2p├─ x_p ─┬─┤Cf+ 1p├─┬─ out_p ── 2 pF
            ├─ 16 × mux_switch                 φ1   S_x φ1e─┤           │
 in_n0..7 ──┘                               S_sh φ2      ┌──┴──┐   S_o φ1
                               mux_n ─ S_in ─┤Cs− 2p├─ x_n ─┤ OTA ├─┬─┤Cf− 1p├─ out_n ── 2 pF
 sel0..2, trim0..5, rst_n ─ control (on φ2) ─ en0..7, code0..5 ─ trim_dac ─ OTA folding nodes
 phi1, phi1e, phi2 ─ clock_driver ─ switch gates     bias (constant-gm, start-up) ─ OTA, CMFB, DAC
 vcm (0.9 V) ─ S_x, CMFB reference, DAC replica       cmfb (switched-capacitor) ─ OTA cmc
```

The blocks are hand-written SPICE subcircuits in `circuits/`, and the control
logic is SystemVerilog in `rtl/`, synthesised to `sky130_fd_sc_hd` cells and
simulated at transistor level through the kit's cell netlists. The top netlist
is `circuits/rinth.spice`.

## 2. Results

The OTA and the CMFB are drawn (`layout/`, pictures in `doc/ota_layout.png`
and `doc/cmfb_layout.png`), DRC-clean and LVS-matched, and every
whole-circuit bench simulates their capacitance-only extraction with the
fingers of each device merged into the schematic's device. Every other
block (mux switches, sampler, bias, trim DAC, clock driver, and the control
logic as kit cells) is simulated from its schematic with estimated wire
loads. The mux switches and the input switches S_in are bootstrapped LVT
nfets with 5 V devices on the boosted nodes (`doc/design_notes.rst`, notes
24 to 28). The bias starts within 0.98 us of a 1 us supply ramp (note 29),
the held output common mode stays within 5.9 mV of vcm under mismatch
(note 30), and every device of the OTA's output branch stays saturated
over the full output swing at 1.71 to 1.89 V and 0 to 100 C (note 32). The
SFDR comes from the real-number model (`model/rinth.sv`) with the block
parameters of each corner. The figures below are those of
`build/signoff/rinth/spec/table.md` from the clean-clone CI run of de3ee8d
(`.ci/run` with an empty HOME), with two missed rows in
`signoff/pending`: it ended in SIGNOFF OPEN for `signoff/rinth.toml`, every
planted fault caught, and SIGNOFF PASS for the OTA and the CMFB. "Worst" is
over the corners that the row names (tt; ss at 1.71 V; ff at 1.89 V; with
the temperatures and supplies that the row adds) and over its mismatch
samples. Three mismatch rows run at their worst corner alone in CI, and
`make mismatch` runs them at every corner (`doc/mismatch.rst`). The
datasheet (`doc/datasheet.rst`) gives figures at each corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt: held error against 2 x input, 8 channels | ≤ 16 mV | 1.069 mV | tt | met |
| function: the same at every corner | ≤ 16 mV | 1.144 mV | ss | met |
| offset_trimmed: after the production trim, CMs 0.3/0.9/1.5 V, 10 mismatch samples | ±1 mV | −0.306 mV | ff, sample 4 | met |
| gain_error, end points at ±400 mV (extracted OTA and CMFB) | ±0.5 % | −0.090 % | ss | met |
| gain_error_low_supply_hot: the same at 1.71 V and 100 C | ±0.5 % | −0.129 % | ff | met |
| linearity, 17 levels in scrambled order, end-point line (extracted OTA and CMFB) | ≤ 0.05 % | 0.0026 % | ff, 1.5 V CM | met |
| linearity_low_supply_hot: the same at 1.71 V and 100 C | ≤ 0.05 % | 0.0139 % | ff, 1.5 V CM | met |
| settling to 0.5 mV (extracted OTA and CMFB) | ≤ 80 ns | 64.8 ns | ss, 0 C | met |
| crosstalk, 0 and 90 degrees combined, with estimated route coupling | ≤ −60 dB | −88.6 dB | ff, 100 C | met |
| sfdr at 2.3 MHz, 1024 samples, worst of CMs 0.3/0.9/1.5 V (model) | ≥ 62 dB | 87.80 dB | ff | met |
| power at 5 MS/s | ≤ 2 mW | 1.420 mW | tt | met |
| noise, input-referred, estimate from `.noise` (stretch) | ≤ 150 uV | 132.4 uV | ff, 100 C | met |
| model_gain: model gain error against the transistors | ≤ 0.05 % | 0.0075 % | ss | met |
| stability_dm, phase margin in hold | ≥ 60 deg | 81.4 deg | ff, 0 C | met |
| stability_cm, phase margin in hold | ≥ 45 deg | 95.9 deg | ss, 0 C | met |
| startup of the bias, 1 us and 1 ms ramps | ≤ 10 us | 0.98 us | ss, 100 C, 1 us ramp | met |
| logic_bench: failed checks of the self-checking bench around the model | 0 | 0 | RTL in Icarus | met |
| logic_reset: unknown outputs after reset | 0 | 0 | RTL in Icarus | met |
| flow_violations: routing DRC and antenna | 0 | 0 | OpenROAD, sky130hd | met |
| slack_slow / slack_fast, 5 % derate | ≥ 0 ns | +1.821 / +0.507 ns | slow / fast library | met |
| track_device_voltage (own): margin of every track-path device to the kit's voltage limits | ≥ 0 V | 0.0094 V | ff | met |
| track_hd2 / track_hd3 (own), 2.2998 MHz in continuous track | ≤ −65 dB | −117.8 / −98.4 dB | ss 0.3 V CM | met |
| track_hd_max (own): largest of HD2 to HD7 in the same run | ≤ −65 dB | −98.4 dB (HD3) | ss, 0.3 V CM | met |
| reset_cm (own): output CM of the first sample after reset | ≤ 10 mV | 2.84 mV | ss | met |
| hold_cm (own): worst output CM of the 8 held samples | ≤ 15 mV | 3.35 mV | ff | met |
| hold_cm_mismatch (own): the same, 10 mismatch samples, worst corner (ff) in CI | ≤ 10 mV | 5.81 mV | ff, sample 10 | met |
| startup_budget (own): the start-up row within the wake-up budget | ≤ 5 us | 0.98 us | ss, 100 C, 1 us ramp | met |
| power_budget (own): the power row within the design budget | ≤ 1.5 mW | 1.420 mW | tt | met |
| gain_mismatch (own): gain error, 10 mismatch samples, worst corner (ss) in CI | ±0.5 % | −0.109 % | ss, sample 6 | met |
| ota_headroom (own): smallest Vds − Vdsat of the OTA output branch, outputs at 0.5 and 1.3 V, 1.71/1.89 V, 0/100 C | ≥ 0 mV | 25.4 mV | ff, 1.71 V, 100 C | met |
| ota_gbw (own) | ≥ 80 MHz | 83.8 MHz | ss, 100 C | met |
| ota_margin (own) | ≥ 65 deg | 83.5 deg | ss, 100 C | met |
| switch_resistance (own), 0.1 to 1.7 V | ≤ 200 Ohm | 38.7 Ohm | ss, 0 C | met |
| reset_switch_resistance (own), S_x and S_o at 0.9 V | ≤ 200 Ohm | 150.1 Ohm | ss, 0 C | met |
| switch_curvature (own), ±0.2 V at 0.3/0.9/1.5 V | ≤ 30 Ohm | 0.06 Ohm | ss, 0 C | met |
| mux_isolation (own), off T-switch at 2.5 MHz | ≤ −80 dB | −135.3 dB | ff, 100 C | met |
| model_track_hd3 (own): model against transistor track HD3, CMs 0.3/0.9/1.5 V | ≤ 3 dB | 5.30 dB | ss | missed, pending |
| model_track_hd_max (own): the same on the largest harmonic | ≤ 3 dB | 5.30 dB | ss | missed, pending |
| trim_step (own) | 0.5115 to 0.5885 mV | 0.538 to 0.572 mV | ss 0 C / ff 100 C | met |
| trim_range_low / trim_range_high (own), 10 mismatch samples, worst corner (ss) in CI | ≥ 16 mV | 16.66 / 16.62 mV | ss, 0 C, sample 5 | met |

The drawn blocks have one row each on the extracted block alone, in the
same run.

| Configuration, row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| `ota.toml`, gbw: unity-gain frequency with the hold-state load, 100 C | ≥ 80 MHz | 85.2 MHz | ss, 100 C | met |
| `cmfb.toml`, cm_error: sensed CM error at the end of phi1, eight sink gates on cmc | ±2 mV | −1.44 mV | tt, 0 C | met |

The OTA measures 135.9 x 97.5 um and the CMFB 128.9 x 26.3 um. Four planted
faults are caught in the same run: a feedback capacitor drawn too large
(`tests/faults/cf_oversize.patch`) by the gain row, S_in left unboosted on one
side only (`tests/faults/s_in_unboosted_p.patch`, the positive S_in's gate on
phi1 instead of its bootstrap) by the model's SFDR row, the
channel decode off by one (`tests/faults/decode_off_by_one.patch`) by the
logic bench, and a phi2 wire drawn beside cmc (`tests/faults/phi2_by_cmc.patch`)
by the CMFB row.

`signoff/pending` lists what is not met or not built yet, with its reason,
and CI prints it. The crossed corners, the mismatch rows at every corner, the
power-up from a supply ramp and the long model records, all run outside CI,
are in `doc/crossings.rst`, `doc/mismatch.rst`, `doc/powerup.rst` and
`doc/sweep.rst`.
Two benches of `signoff/rinth.toml` hold no row and so do not run in CI:
`supply` prints the static supply power of each block and `psrr` the held
output's response to a 1 MHz ripple on vdd. The datasheet gives both
(`signoff sim signoff/rinth.toml supply --corner tt`).

## 3. Use

Two commands do the whole set-up on a fresh machine with the tools of section 4.

| Command | What it does |
|---|---|
| `make` | builds the control logic from source and runs the whole-circuit function bench at the typical corner, printing the held output of every channel |
| `make test` | builds from source and runs the project's own tests (measurement procedures, FFT, loop-gain method, railed hold state, OTA devices of a drawn netlist and the margin of its output branch, production trim with known offsets of ±12 mV, the model and its parameter extraction, the logic bench and reset test, the flow's report readers, the plot readers, the finger merge of the extracted netlists, the device-voltage judgement) |

Other targets are listed in the following table.

| Command | What it does |
|---|---|
| `make layout` | runs `layout/ota.tcl` and `layout/cmfb.tcl` in batch Magic, writes `build/gds/ota.gds` and `build/gds/cmfb.gds`, extracts them with `signoff extract` and merges the fingers of each device (`scripts/merge_fingers.tcl`) into `build/extracted/merged/` |
| `make pictures` | draws `doc/ota_layout.png` and `doc/cmfb_layout.png` from the built GDS with KLayout (`PYTHON_EXE` must have the klayout module) |
| `make logic` | runs the control logic around the model and the reset test in Icarus with `scripts/logic.tcl` (`build/logic/`) |
| `make flow` | runs the stock OpenROAD flow on the control logic with `flow/flow.tcl` and times it at the slow and fast corners (`build/flow/`) |
| `make signoff` | runs `signoff run` on `signoff/rinth.toml`, `signoff/ota.toml` and `signoff/cmfb.toml` |
| `make sweep` | runs the model bench at tt, ss and ff and, from each corner's parameters, the model's full linearity (4096-level ramp) and 16384-sample spectrum at the three input CMs with `model/sweep.tcl`, outside CI (results in `doc/sweep.rst`) |
| `make crossings` | runs each block's shortest bench at the crossed corners of `crossings/crossings.toml`, outside CI (results in `doc/crossings.rst`) |
| `make mismatch` | runs the three own mismatch rows (held output CM, gain error, trim reach) with 10 samples at tt, ss and ff, of which CI runs the worst corner alone, outside CI (results in `doc/mismatch.rst`) |
| `make powerup` | runs the whole circuit from a 1 us supply ramp at tt, ss and ff with `records/powerup.toml`, outside CI (results in `doc/powerup.rst`) |
| `make plots` | draws the datasheet plots in `doc/` with `scripts/plots.tcl` from the linearity and settling runs and the model's spectra at `PLOT_CORNER` (tt by default), which every title names (`RUN_NAME`, `LINEARITY_RUNS`, `SETTLING_RUN` and `MODEL_RUN` name another run) |

`.ci/run` does what CI does: it installs what is missing, builds the logic
and the layouts, runs `make test`, runs `signoff run` on every configuration
in `signoff/` and prints `signoff/pending`. On 8 cores its clean-clone run of
commit ee44edc took 1351 s; with the bootstrapped track path that of
9e31c43 took 1797 s, that of 15ce05e 1824 s, that of 39c859c 1684 s and
that of cc61ff5 1659 s, with the same figures as 39c859c. With the CMFB
and bias changes of design notes 29 and 30, that of d65ce5a took 1710 s,
with the same figures as the run of 762d312 that the tables quote, and
that of e5d8043, whose CMFB bench loads cmc with all eight sink gates,
1631 s. With the rows at 1.71 V and 100 C and the output branch of design
note 32, that of de3ee8d took 1930 s, and that of 2910769, with three own
mismatch rows at their worst corner alone, 1976 s with the same figures, on
a machine that ran the same decks 1.19 and 1.28 times as slowly as in a run
of the same tree a few hours before (1919 s with every mismatch row at every
corner). Both miss the 30-minute aim (`doc/cpu_time.rst`, section 9).

## 4. Tools

The project needs `signoff`, the sign-off command of this design flow, which
judges every bench against the locked limits in `signoff/*.limits.toml`. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item stands in `signoff/pending`, with its reason.

It also needs ngspice 45, Magic 8.3 and Netgen (layout, extraction and LVS
inside `signoff`), KLayout (DRC inside `signoff`, and the layout pictures),
Yosys with `read_slang`, Icarus Verilog, OpenROAD and OpenSTA with the
OpenROAD flow scripts under `$FLOW_HOME`, `tclsh` 8.6, GNU make and `patch`,
ImageMagick 7's `magick` with the DejaVu Sans font (the plots and their test),
and the sky130A PDK under `$PDK_ROOT`. `.ci/run` installs `tclsh`, make,
`patch`, coreutils' `stdbuf`, ImageMagick and the font from Debian's
packages where they are missing.

## 5. Files

The following table lists the parts of the repository.

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and the top netlist |
| `layout/` | Magic Tcl scripts of the drawn OTA and CMFB |
| `rtl/` | control logic |
| `model/` | real-number SystemVerilog model (`rinth.sv`), its record bench (`bench.sv`), the model bench that extracts its parameters at a corner (`model.tcl` and the `model_*.tcl` it sources) and the long records (`sweep.tcl`) |
| `benches/` | ngspice testbenches, one a figure, and the shared harness; the SystemVerilog logic bench and reset test |
| `flow/` | OpenROAD flow settings and constraints of the control logic, the flow bench (`flow.tcl`), its report readers (`flow_reports.tcl`) and its OpenSTA script (`flow_sta.tcl`) |
| `scripts/` | Tcl: synthesis and SPICE netlist of the control, the production trim procedure, the measurements and FFT that benches share, the logic bench, the plots; the layout picture script (Python, for KLayout) |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `crossings/` | configuration of the crossed-corner runs, outside CI |
| `records/` | configuration of the power-up run, outside CI |
| `tests/` | tests of the measurement code, the model, the logic bench, the flow readers and the trim procedure; planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, design notes, crossed corners, mismatch rows at every corner, power-up, long model records, CPU times, layout pictures and plots |
