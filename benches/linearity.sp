* ============================================================================
* linearity.sp    17 held levels from -400 to +400 mV at one CM
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.8
.param vicm = 0.9
.include ../circuits/leaves.spice
.include ../circuits/rinth.spice
.include harness.spice
.include clocks.spice
.include static.spice

* ----------------------------------------------------------------------------
* Staircase on channel 0
* ----------------------------------------------------------------------------
* Level k is applied at 120 ns + k periods, tracked in the next period and
* held at 395 ns + k periods.
vin_p0 src_p0 0 pwl(0 {vicm+0.5*(-0.4)}
+ 320n {vicm+0.5*(-0.40)} 320.5n {vicm+0.5*(-0.35)}
+ 520n {vicm+0.5*(-0.35)} 520.5n {vicm+0.5*(-0.30)}
+ 720n {vicm+0.5*(-0.30)} 720.5n {vicm+0.5*(-0.25)}
+ 920n {vicm+0.5*(-0.25)} 920.5n {vicm+0.5*(-0.20)}
+ 1120n {vicm+0.5*(-0.20)} 1120.5n {vicm+0.5*(-0.15)}
+ 1320n {vicm+0.5*(-0.15)} 1320.5n {vicm+0.5*(-0.10)}
+ 1520n {vicm+0.5*(-0.10)} 1520.5n {vicm+0.5*(-0.05)}
+ 1720n {vicm+0.5*(-0.05)} 1720.5n {vicm+0.5*(0.00)}
+ 1920n {vicm+0.5*(0.00)} 1920.5n {vicm+0.5*(0.05)}
+ 2120n {vicm+0.5*(0.05)} 2120.5n {vicm+0.5*(0.10)}
+ 2320n {vicm+0.5*(0.10)} 2320.5n {vicm+0.5*(0.15)}
+ 2520n {vicm+0.5*(0.15)} 2520.5n {vicm+0.5*(0.20)}
+ 2720n {vicm+0.5*(0.20)} 2720.5n {vicm+0.5*(0.25)}
+ 2920n {vicm+0.5*(0.25)} 2920.5n {vicm+0.5*(0.30)}
+ 3120n {vicm+0.5*(0.30)} 3120.5n {vicm+0.5*(0.35)}
+ 3320n {vicm+0.5*(0.35)} 3320.5n {vicm+0.5*(0.40)}
+ )
vin_n0 src_n0 0 pwl(0 {vicm-0.5*(-0.4)}
+ 320n {vicm-0.5*(-0.40)} 320.5n {vicm-0.5*(-0.35)}
+ 520n {vicm-0.5*(-0.35)} 520.5n {vicm-0.5*(-0.30)}
+ 720n {vicm-0.5*(-0.30)} 720.5n {vicm-0.5*(-0.25)}
+ 920n {vicm-0.5*(-0.25)} 920.5n {vicm-0.5*(-0.20)}
+ 1120n {vicm-0.5*(-0.20)} 1120.5n {vicm-0.5*(-0.15)}
+ 1320n {vicm-0.5*(-0.15)} 1320.5n {vicm-0.5*(-0.10)}
+ 1520n {vicm-0.5*(-0.10)} 1520.5n {vicm-0.5*(-0.05)}
+ 1720n {vicm-0.5*(-0.05)} 1720.5n {vicm-0.5*(0.00)}
+ 1920n {vicm-0.5*(0.00)} 1920.5n {vicm-0.5*(0.05)}
+ 2120n {vicm-0.5*(0.05)} 2120.5n {vicm-0.5*(0.10)}
+ 2320n {vicm-0.5*(0.10)} 2320.5n {vicm-0.5*(0.15)}
+ 2520n {vicm-0.5*(0.15)} 2520.5n {vicm-0.5*(0.20)}
+ 2720n {vicm-0.5*(0.20)} 2720.5n {vicm-0.5*(0.25)}
+ 2920n {vicm-0.5*(0.25)} 2920.5n {vicm-0.5*(0.30)}
+ 3120n {vicm-0.5*(0.30)} 3120.5n {vicm-0.5*(0.35)}
+ 3320n {vicm-0.5*(0.35)} 3320.5n {vicm-0.5*(0.40)}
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
tran 0.2n 3.6u
let vout = v(out_p) - v(out_n)
let k = 0
dowhile k < 17
  let tsample = 395e-9 + k*200e-9
  let vin = -0.4 + 0.05*k
* a failed meas keeps the value set here, which no row can pass
  let held = 1e3
  meas tran held find vout at=$&tsample
  echo "level $&k: $&vin $&held"
  let k = k + 1
end
.endc
.end
