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

RESULTS_TABLE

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
