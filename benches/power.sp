* ============================================================================
* power.sp    supply power at 5 MS/s, full-scale input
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
* Full-scale 2.3 MHz input on channel 0
* ----------------------------------------------------------------------------
vin_p0 src_p0 0 sin(0.9  0.2 2.3meg)
vin_n0 src_n0 0 sin(0.9 -0.2 2.3meg)
rin_p0 src_p0 in_p0 1k
rin_n0 src_n0 in_n0 1k
rin_p1 idle_src in_p1 1k
rin_n1 idle_src in_n1 1k

.save v(out_p) v(out_n) v(vdd) i(vsupply)

* ----------------------------------------------------------------------------
* Average over ten periods after start-up
* ----------------------------------------------------------------------------
.control
* Steps capped at 1 ns; doc/cpu_time.rst compares the figures with a 0.2 ns cap.
tran 0.2n 2.4u 0 1n
meas tran supply_current avg i(vsupply) from=400n to=2400n
let total_mw = -1000*supply_current*v(vdd)[0]
echo "total_mw = $&total_mw"
.endc
.end
