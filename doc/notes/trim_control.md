# Trim DAC and control logic

## 1. Trim DAC

The unit current of `trim_dac` is the transconductance of one input-pair finger times a fixed voltage, so the input-referred step follows gm_main over process and temperature. A replica of one finger per side (`nfet_01v8_lvt`, W = 4 um, L = 0.5 um) runs at the density of the main pair from a 25 uA tail (2.5 times the vbdac diode). Its gates are unbalanced by vcm/9 (100 mV) from a `res_high_po` divider on vcm. The difference current is taken by a PMOS mirror and divided by 64 into the LSB sinks. A high code bit steers its sink to trim_p, and raising the code moves V(out_p) − V(out_n) negative.

The following table gives the schematic figures of `benches/trimstep.sp` (bias reference 10 uA from the bench). Offsets are referred to the track-and-hold input as 3.25/2 times the OTA input.

| Corner | step_mv (31 to 32) | step_avg_mv | step_min_mv | range_lo_mv | range_hi_mv |
|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 0.537 | 0.551 | 0.537 | 17.38 | −17.32 |
| ss, 1.71 V, 0 C | 0.526 | 0.537 | 0.522 | 16.94 | −16.87 |
| ss, 1.71 V, 100 C | 0.548 | 0.558 | 0.544 | 17.62 | −17.54 |
| ff, 1.89 V, 100 C | 0.553 | 0.569 | 0.553 | 17.96 | −17.91 |
| ff, 1.71 V, 0 C | 0.526 | 0.543 | 0.526 | 17.13 | −17.09 |
| ff, 1.89 V, 0 C | 0.532 | 0.549 | 0.532 | 17.33 | −17.28 |

Six mismatch samples at tt_mm (seeds 1 to 6) gave step_avg_mv from 0.515 to 0.575, step_min_mv down to 0.476 and a range of at least ±16.20 mV. The mismatch of the one-finger replica sets most of that spread. With the reference at 7 uA and 13 uA the average step was 0.539 and 0.556 mV at tt.

The DAC sinks 63 LSB (about 16 uA) from the folding nodes and returns 31.5 LSB to each of them through a PMOS mirror of its sink array, so the OTA sees only the difference. It draws about 40 uA from vdd (replica, sink bias and return) and 3 uA from vcm. The table above was taken before the return was added, which changes no differential figure; the rows `trim_step`, `trim_range_low` and `trim_range_high` of the sign-off run hold the current figures.

## 2. Control logic

`rtl/control.sv` registers the one-hot channel enables and the trim code on the rising edge of phi2. rst_n low clears every enable, sets the code to 32 and asserts reset, which is released by the first rising phi2 after rst_n goes high. The following commands build the gate netlist and its SPICE subcircuit from the repository root.

```
mkdir -p build/control
yosys -q -l build/control/synth.log -c scripts/synth_control.tcl
tclsh scripts/control_spice.tcl
```

The netlist holds 13 `dfrtp_1`, 2 `dfstp_1`, 7 three-input gates and one `conb_1`. At transistor level it was run through reset, four channel and code changes and an asynchronous reset, with 0.5 ns edges through 100 Ω, and every output matched at nine check times at tt, ss 0 C, ss 100 C, ff 100 C and ff 0 C at 1.71 V. That testbench is not part of the repository yet.
