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

Every figure below is from the schematic: the hand-written transistor
netlists with estimated wire loads and the control logic as kit cells. None
is from a drawn or extracted layout yet, although the specification holds
gain error, linearity and settling to the extracted layout. The figures are
those of `build/signoff/rinth/spec/table.md` from `signoff run
signoff/rinth.toml` in the clean-clone CI run of commit 4b33a32, which ended
in SIGNOFF OPEN. "Worst" is over the corners that the row names (tt; ss at
1.71 V; ff at 1.89 V; with the temperatures that the row adds).

| Row | Limit | Worst (schematic) | Where | Status |
|---|---|---|---|---|
| function_tt: held error against 2 x input, 8 channels | ≤ 16 mV | 0.908 mV | tt | met |
| function: the same at every corner | ≤ 16 mV | 1.440 mV | ff | met |
| offset_trimmed: after the production trim, CMs 0.3/0.9/1.5 V, 10 mismatch samples | ±1 mV | +0.300 mV | tt, sample 10 | met |
| gain_error (spec: extracted layout) | ±0.5 % | −0.103 % | ff | met on the schematic only |
| linearity, 17 levels, end-point line (spec: extracted layout) | ≤ 0.05 % | 0.0327 % | ff, 1.5 V CM | met on the schematic only |
| settling to 0.5 mV (spec: extracted layout) | ≤ 80 ns | 53.6 ns | ss, 0 C | met on the schematic only |
| crosstalk, 0 and 90 degrees combined | ≤ −60 dB | −142.5 dB | ss, 100 C | met |
| power at 5 MS/s | ≤ 2 mW | 0.993 mW | tt | met |
| noise, input-referred, estimate from `.noise` (stretch) | ≤ 150 uV | 135.1 uV | ff, 100 C | met |
| stability_dm, phase margin in hold | ≥ 60 deg | 78.5 deg | ff, 0 C | met |
| stability_cm, phase margin in hold | ≥ 45 deg | 99.4 deg | tt, 0 C | met |
| startup of the bias | ≤ 10 us | 2.28 us | ss, 0 C | met |
| sfdr, model_gain (real-number model) | | | | not built yet |
| logic_bench, logic_reset, flow_violations, slack_slow, slack_fast | | | | not built yet |
| reset_cm (own): output CM of the first sample after reset | ≤ 10 mV | 6.58 mV | ss | met |
| hold_cm (own): worst output CM of the 8 held samples | ≤ 15 mV | 12.2 mV | ss | met |
| ota_gbw (own) | ≥ 80 MHz | 81.9 MHz | ss, 100 C | met |
| ota_margin (own) | ≥ 65 deg | 80.1 deg | ss, 100 C | met |
| switch_resistance (own), 0.1 to 1.7 V | ≤ 200 Ohm | 193.4 Ohm | ss, 0 C | met |
| reset_switch_resistance (own), S_x and S_o at 0.9 V | ≤ 200 Ohm | 150.1 Ohm | ss, 0 C | met |
| switch_curvature (own), ±0.2 V at 0.3/0.9/1.5 V | ≤ 30 Ohm | 22.7 Ohm | ss, 0 C | met |
| mux_isolation (own), off T-switch at 2.5 MHz | ≤ −80 dB | −149.8 dB | ff, 100 C | met |
| trim_step (own) | 0.5115 to 0.5885 mV | 0.525 mV | ss, 0 C | met |
| trim_range_low / trim_range_high (own) | ≥ 16 mV | 16.89 / 16.83 mV | ss, 0 C | met |

What is not met or not built yet is listed, with its reason, in
`signoff/pending`, which CI prints.

## 3. Use

Two commands do the whole set-up on a fresh machine with the tools of section 4.

| Command | What it does |
|---|---|
| `make` | builds the control logic from source and runs the whole-circuit function bench at the typical corner, printing the held output of every channel |
| `make test` | builds from source and runs the project's own tests (measurement procedures, loop-gain method, railed hold state, production trim with known offsets of ±12 mV) |

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does: it
installs what is missing, builds, runs `make test`, runs `signoff run` on every
configuration in `signoff/` and prints `signoff/pending`.

## 4. Tools

The project needs `signoff`, the sign-off command of this design flow, which
judges every bench against the locked limits in `signoff/rinth.limits.toml`.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item stands in `signoff/pending`, with its reason.

It also needs ngspice 45, Yosys with `read_slang`, `tclsh` 8.6, GNU make and
`patch`, and the sky130A PDK under `$PDK_ROOT`.

## 5. Files

The following table lists the parts of the repository.

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and the top netlist |
| `rtl/` | control logic |
| `benches/` | ngspice testbenches, one a figure, and the shared harness |
| `scripts/` | Tcl: synthesis, the production trim procedure, measurements |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code and the trim procedure; planted faults in `tests/faults/` |
| `doc/` | design review table, design notes, CPU times |
