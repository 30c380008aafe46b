* ============================================================================
* gain.sp    held-output slope between -400 and +400 mV
* ============================================================================
.param vdd = 1.8
* KLU solves this circuit's transients in about 30 % less time than Sparse
* 1.3, with the same figures to a few uV (doc/cpu_time.rst)
.option klu
.include ../circuits/leaves.spice
.include ../circuits/rinth.spice
.include harness.spice
.include clocks.spice
.include static.spice

* ----------------------------------------------------------------------------
* Channel 0 steps from -400 to +400 mV during the first judged hold
* ----------------------------------------------------------------------------
.param vlow = -0.4 vhigh = 0.4 vcmin = 0.9
vin_p0 src_p0 0 pwl(0 {vcmin+vlow/2}  320n {vcmin+vlow/2}  320.5n {vcmin+vhigh/2})
vin_n0 src_n0 0 pwl(0 {vcmin-vlow/2}  320n {vcmin-vlow/2}  320.5n {vcmin-vhigh/2})
rin_p0 src_p0 in_p0 1k
rin_n0 src_n0 in_n0 1k
rin_p1 idle_src in_p1 1k
rin_n1 idle_src in_n1 1k

.save v(out_p) v(out_n)

* ----------------------------------------------------------------------------
* Slope against 2
* ----------------------------------------------------------------------------
.control
* Steps capped at 1 ns; doc/cpu_time.rst compares the figures with a 0.2 ns cap.
tran 0.2n 600n 0 1n
let vout = v(out_p) - v(out_n)
meas tran held_low  find vout at=395n
meas tran held_high find vout at=595n
let slope = (held_high - held_low)/(0.4 - (-0.4))
let error_pct = 100*(slope/2 - 1)
echo "slope = $&slope"
echo "error_pct = $&error_pct"
.endc
.end
