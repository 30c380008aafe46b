* ============================================================================
* linearity.sp    17 held levels, scrambled order, at one CM
* ============================================================================
.param vdd = 1.8
* KLU solves this circuit's transients in about 30 % less time than Sparse
* 1.3, with the same figures to a few uV (doc/cpu_time.rst)
.option klu
.param vicm = 0.9
.include ../circuits/leaves.spice
.include ../circuits/rinth.spice
.include harness.spice
.include clocks.spice
.include static.spice

* ----------------------------------------------------------------------------
* Scrambled levels on channel 0
* ----------------------------------------------------------------------------
* Level j is -400 + 50 j mV. Slot k (applied at 120 ns + k periods, tracked
* in the next period and held at 395 ns + k periods) carries level 7 k mod 17,
* so that consecutive samples jump across the range. A memory or hysteresis
* error then reads as scatter about the end-point line, which an ordered
* staircase would bend into a smooth bow.
vin_p0 src_p0 0 pwl(0 {vicm+0.5*(-0.40)}
+ 320n {vicm+0.5*(-0.40)} 320.5n {vicm+0.5*(-0.05)}
+ 520n {vicm+0.5*(-0.05)} 520.5n {vicm+0.5*(0.30)}
+ 720n {vicm+0.5*(0.30)} 720.5n {vicm+0.5*(-0.20)}
+ 920n {vicm+0.5*(-0.20)} 920.5n {vicm+0.5*(0.15)}
+ 1120n {vicm+0.5*(0.15)} 1120.5n {vicm+0.5*(-0.35)}
+ 1320n {vicm+0.5*(-0.35)} 1320.5n {vicm+0.5*(0.00)}
+ 1520n {vicm+0.5*(0.00)} 1520.5n {vicm+0.5*(0.35)}
+ 1720n {vicm+0.5*(0.35)} 1720.5n {vicm+0.5*(-0.15)}
+ 1920n {vicm+0.5*(-0.15)} 1920.5n {vicm+0.5*(0.20)}
+ 2120n {vicm+0.5*(0.20)} 2120.5n {vicm+0.5*(-0.30)}
+ 2320n {vicm+0.5*(-0.30)} 2320.5n {vicm+0.5*(0.05)}
+ 2520n {vicm+0.5*(0.05)} 2520.5n {vicm+0.5*(0.40)}
+ 2720n {vicm+0.5*(0.40)} 2720.5n {vicm+0.5*(-0.10)}
+ 2920n {vicm+0.5*(-0.10)} 2920.5n {vicm+0.5*(0.25)}
+ 3120n {vicm+0.5*(0.25)} 3120.5n {vicm+0.5*(-0.25)}
+ 3320n {vicm+0.5*(-0.25)} 3320.5n {vicm+0.5*(0.10)}
+ )
vin_n0 src_n0 0 pwl(0 {vicm-0.5*(-0.40)}
+ 320n {vicm-0.5*(-0.40)} 320.5n {vicm-0.5*(-0.05)}
+ 520n {vicm-0.5*(-0.05)} 520.5n {vicm-0.5*(0.30)}
+ 720n {vicm-0.5*(0.30)} 720.5n {vicm-0.5*(-0.20)}
+ 920n {vicm-0.5*(-0.20)} 920.5n {vicm-0.5*(0.15)}
+ 1120n {vicm-0.5*(0.15)} 1120.5n {vicm-0.5*(-0.35)}
+ 1320n {vicm-0.5*(-0.35)} 1320.5n {vicm-0.5*(0.00)}
+ 1520n {vicm-0.5*(0.00)} 1520.5n {vicm-0.5*(0.35)}
+ 1720n {vicm-0.5*(0.35)} 1720.5n {vicm-0.5*(-0.15)}
+ 1920n {vicm-0.5*(-0.15)} 1920.5n {vicm-0.5*(0.20)}
+ 2120n {vicm-0.5*(0.20)} 2120.5n {vicm-0.5*(-0.30)}
+ 2320n {vicm-0.5*(-0.30)} 2320.5n {vicm-0.5*(0.05)}
+ 2520n {vicm-0.5*(0.05)} 2520.5n {vicm-0.5*(0.40)}
+ 2720n {vicm-0.5*(0.40)} 2720.5n {vicm-0.5*(-0.10)}
+ 2920n {vicm-0.5*(-0.10)} 2920.5n {vicm-0.5*(0.25)}
+ 3120n {vicm-0.5*(0.25)} 3120.5n {vicm-0.5*(-0.25)}
+ 3320n {vicm-0.5*(-0.25)} 3320.5n {vicm-0.5*(0.10)}
+ )
rin_p0 src_p0 in_p0 1k
rin_n0 src_n0 in_n0 1k
rin_p1 idle_src in_p1 1k
rin_n1 idle_src in_n1 1k

.save v(out_p) v(out_n)

* ----------------------------------------------------------------------------
* Held levels for the end-point fit
* ----------------------------------------------------------------------------
.control
* Steps capped at 1 ns; doc/cpu_time.rst compares the figures with a 0.2 ns cap.
tran 0.2n 3.6u 0 1n
let vout = v(out_p) - v(out_n)
compose order values 0 7 14 4 11 1 8 15 5 12 2 9 16 6 13 3 10
let k = 0
dowhile k < 17
  let tsample = 395e-9 + k*200e-9
  let level = order[k]
  let vin = -0.4 + 0.05*level
* a failed meas keeps the value set here, which no row can pass
  let held = 1e3
  meas tran held find vout at=$&tsample
  echo "level $&level: $&vin $&held"
  let k = k + 1
end
.endc
.end
