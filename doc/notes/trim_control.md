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

The netlist holds 13 `dfrtp_1`, 2 `dfstp_1`, 7 three-input gates and one `conb_1`. At transistor level it was run through reset, four channel and code changes and an asynchronous reset, with 0.5 ns edges through 100 Ω, and every output matched at nine check times at tt, ss 0 C, ss 100 C, ff 100 C and ff 0 C at 1.71 V. That run was made by hand and is not kept as a bench.

### 2.1 Logic bench

The bench `logic` (`scripts/logic.tcl`) runs two Icarus simulations. `benches/logic_tb.sv` drives the control and the real-number model `model/rinth.sv` with the phases of `benches/clocks.spice` as ideal edges and a sequence of 400 periods drawn from a fixed seed. Every period sel, trim and rst_n change 50 ns ahead of the rising edge of phi2. Channel selects and codes are random, the end codes 0 and 63 and the codes next to 32 are drawn often, and 6 % of the periods start a reset of one to three periods. The eight channels carry differential levels 80 mV apart at common modes of 0.3, 0.9 and 1.5 V, reshuffled every 25 periods in mid hold. The bench keeps its own copy of the registers and counts every failed check of the rules in the following table.

| Rule | Checked |
|---|---|
| Latency | en, code and reset equal the expected registers 1 ns after the inputs change, 1 ns before and after each rising edge of phi2, and 1 ns after each falling edge |
| No other change | en, code and reset change only at a rising edge of phi2 or when rst_n falls |
| Reset | rst_n low gives code 32, every enable low and reset high at once, and the first rising phi2 after rst_n goes high releases it |
| Held output | At 195 ns of each hold, out_p − out_n equals 2 (v_p − v_n + vos − (code − 32) trim_step) within the tolerance, with the channel loaded one edge before that hold and the code loaded at its start. During reset the held difference is zero within the tolerance |

The first hold after a reset is not judged, because no channel was enabled while it was sampled. vos and trim_step come from the parameter file. The tolerance is 4 trim steps at the output (2.2 mV at 0.55 mV a step), half of the 8 steps that a code off by 4 moves the held output, so a wrong channel (160 mV or more) and a code off by 4 both fail. `model/model_params.tcl` bounds the kT/C noise at the output as √2 (Cs + Cf + Cp)/Cf · √(kT/(Cs + Cf + Cp)) with the worse side's capacitors, at the file's temp or else at 100 C, and refuses a file whose 5σ exceeds half the tolerance. The other half covers gain error and settling. The bench prints `checks` and `failures`, and the worst held error.

`benches/control_reset_tb.sv` runs the control alone with sel, trim and rst_n unknown and phi2 running, then drives rst_n low. It counts every output bit that is x or z at any of four checks in the following 500 ns, with the inputs still unknown, and prints `unknown_outputs`.

The script takes `--model`, `--params` and `--control`, whose defaults are `model/rinth.sv`, `tests/cases/model_typical.par` and `rtl/control.sv`. It fails if a file is missing, a compile or a run fails, or a figure is not printed. The planted fault `tests/faults/decode_off_by_one.patch` fails the logic bench. So does a trim code registered on the falling edge of phi2 (`tests/cases/code_falling_edge.patch`), which fails the latency rule at every code change and the held output, which then shows the code one period late.

### 2.2 Layout flow

The bench `flow` (`flow/flow.tcl`) runs the stock OpenROAD flow on the control in `$SIGNOFF_DIR/flow`, with `flow/config.mk` and `flow/constraint.sdc`. The following table lists the settings.

| Setting | Value |
|---|---|
| Platform, front end | sky130hd, Yosys with read_slang |
| Corners | slow `ss_100C_1v60`, fast `ff_n40C_1v95` |
| Die, core | 80 × 80 um, 60 × 60 um, placement density 0.3 |
| HOLD_SLACK_MARGIN | 0.1 ns |
| Clock | phi2, 200 ns, 0.2 ns uncertainty |
| Input delay | 160 ns max, 20 ns min against the rising edge of phi2, driven by `buf_4` |
| Output delay | 195 ns max (settled within 5 ns of the edge), 0 ns min, 50 fF load |
| Derate | 5 %, early and late, cells and nets |

`violations` is the routing DRC count of the router's report, which must agree with its log, plus the antenna nets that check_antennas finds after routing. Each slack is the worse of setup and hold, recovery and removal included, from OpenSTA on the routed netlist and the flow's extracted parasitics with one corner's Liberty loaded at a time. The flow takes about 1 minute of CPU.
