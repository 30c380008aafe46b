* ============================================================================
* settling.sp    full-scale steps into 2 us holds
* ============================================================================
.param vdd = 1.8
* KLU solves this circuit's transients in about 30 % less time than Sparse
* 1.3, with the same figures to a few uV (doc/cpu_time.rst)
.option klu
.include ../circuits/leaves.spice
.include ../circuits/rinth.spice
.include harness.spice
.include static.spice

* ----------------------------------------------------------------------------
* Phases with two long holds
* ----------------------------------------------------------------------------
* The hold from 300 ns holds +full scale and the hold from 2400 ns holds
* -full scale, each for 2 us. Edges are 0.5 ns, centred on the nominal times.
* phi1 and phi1e start high, as in clocks.spice.
vphi1  phi1_src  0 pwl(0 {vdd} 95.75n {vdd} 96.25n 0 199.75n 0 200.25n {vdd} 295.75n {vdd} 296.25n 0
+ 2299.75n 0 2300.25n {vdd} 2395.75n {vdd} 2396.25n 0)
vphi1e phi1e_src 0 pwl(0 {vdd} 93.75n {vdd} 94.25n 0 199.75n 0 200.25n {vdd} 293.75n {vdd} 294.25n 0
+ 2299.75n 0 2300.25n {vdd} 2393.75n {vdd} 2394.25n 0)
vphi2  phi2_src  0 pwl(0 0 99.75n 0 100.25n {vdd} 195.75n {vdd} 196.25n 0 299.75n 0 300.25n {vdd}
+ 2295.75n {vdd} 2296.25n 0 2399.75n 0 2400.25n {vdd} 4395.75n {vdd} 4396.25n 0)
rphi1  phi1_src  phi1  {rdrive}
rphi1e phi1e_src phi1e {rdrive}
rphi2  phi2_src  phi2  {rdrive}

* ----------------------------------------------------------------------------
* Channel 0 at +400 mV, then -400 mV
* ----------------------------------------------------------------------------
vin_p0 src_p0 0 pwl(0 1.1 1000n 1.1 1000.5n 0.7)
vin_n0 src_n0 0 pwl(0 0.7 1000n 0.7 1000.5n 1.1)
rin_p0 src_p0 in_p0 1k
rin_n0 src_n0 in_n0 1k
rin_p1 idle_src in_p1 1k
rin_n1 idle_src in_n1 1k

.save v(out_p) v(out_n)

* ----------------------------------------------------------------------------
* Differential output for the band search
* ----------------------------------------------------------------------------
.control
tran 0.1n 4.4u 0 0.5n
let vout = v(out_p) - v(out_n)
wrdata settling.txt vout
meas tran held_positive find vout at=2295n
meas tran held_negative find vout at=4395n
.endc
.end
