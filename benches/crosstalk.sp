* ============================================================================
* crosstalk.sp    off neighbour at full scale and 2.5 MHz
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
* Selected channel 0 at zero, aggressor on channel 1
* ----------------------------------------------------------------------------
* At 2.5 MHz each sample sees the aggressor at the same phase with alternating
* sign. The sampling instant is the fall of phi1e (94 ns), where the sine is at
* 84.6 degrees, so phase 5.4 puts its peak there and -84.6 its zero crossing.
.param phase = 5.4
rin_p0 idle_src in_p0 1k
rin_n0 idle_src in_n0 1k
vagg_p src_p1 0 sin(0.9  0.2 2.5meg 0 0 {phase})
vagg_n src_n1 0 sin(0.9 -0.2 2.5meg 0 0 {phase})
rin_p1 src_p1 in_p1 1k
rin_n1 src_n1 in_n1 1k

.save v(out_p) v(out_n)

* ----------------------------------------------------------------------------
* Held samples in phase and in quadrature
* ----------------------------------------------------------------------------
.control
* Steps capped at 1 ns; doc/cpu_time.rst compares the figures with a 0.2 ns cap.
tran 0.2n 1.8u 0 1n
let vout = v(out_p) - v(out_n)
let k = 0
dowhile k < 8
  let tsample = 395e-9 + k*200e-9
* a failed meas keeps the value set here, which no row can pass
  let held = 1e3
  meas tran held find vout at=$&tsample
  echo "inphase $&k: $&held 0"
  let k = k + 1
end
alterparam phase = -84.6
reset
* Steps capped at 1 ns; doc/cpu_time.rst compares the figures with a 0.2 ns cap.
tran 0.2n 1.8u 0 1n
let vout = v(out_p) - v(out_n)
let k = 0
dowhile k < 8
  let tsample = 395e-9 + k*200e-9
* a failed meas keeps the value set here, which no row can pass
  let held = 1e3
  meas tran held find vout at=$&tsample
  echo "quadrature $&k: $&held 0"
  let k = k + 1
end
.endc
.end
