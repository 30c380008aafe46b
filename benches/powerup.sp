* ============================================================================
* powerup.sp    whole circuit from a supply ramp to valid samples
* ============================================================================
.param vdd       = 1.8
.param ramp_time = 1u
.param trelease  = 2u
.param tedge     = 0.5n
.param period    = 200n
.param rdrive    = 100
.param rsupply   = 1
.param vcmref    = 0.9
.param cadc      = 2p
.param vicm      = 0.9
.param vdiff_in  = 0.3
.param nsamples  = 120
.csparam count = {nsamples}
.csparam vcm_level = {vcmref}
.include ../circuits/leaves.spice
.include ../circuits/rinth.spice

* ----------------------------------------------------------------------------
* Supply ramp and reference
* ----------------------------------------------------------------------------
vsupply supply_src 0 pwl(0 0 {ramp_time} {vdd})
rsupply supply_src vdd {rsupply}
vground vss 0 0
vcmsrc  vcm_src 0 pwl(0 0 {ramp_time} {vcmref})
rcm     vcm_src vcm {rdrive}

* ----------------------------------------------------------------------------
* Phases, running from the start
* ----------------------------------------------------------------------------
* Each driver is a unit pulse scaled by the supply ramp, so the phases rise
* with vdd as they would from a clock buffer on the same rail. phi1 and
* phi1e start high, as in clocks.spice.
vphi1u  phi1_unit  0 pulse(1 0 {96n-tedge/2} {tedge} {tedge} {104n-tedge} {period})
vphi1eu phi1e_unit 0 pulse(1 0 {94n-tedge/2} {tedge} {tedge} {106n-tedge} {period})
vphi2u  phi2_unit  0 pulse(0 1 {100n-tedge/2} {tedge} {tedge} {96n-tedge} {period})
bphi1   phi1_src   0 v = v(supply_src)*v(phi1_unit)
bphi1e  phi1e_src  0 v = v(supply_src)*v(phi1e_unit)
bphi2   phi2_src   0 v = v(supply_src)*v(phi2_unit)
rphi1   phi1_src   phi1  {rdrive}
rphi1e  phi1e_src  phi1e {rdrive}
rphi2   phi2_src   phi2  {rdrive}

* ----------------------------------------------------------------------------
* Reset, select and trim pins
* ----------------------------------------------------------------------------
* rst_n follows the supply and is released 1 us after the ramp ends
vrelease release 0 pwl(0 0 {trelease} 0 {trelease+tedge} 1)
brst     rst_src 0 v = v(supply_src)*v(release)
rrst     rst_src rst_n {rdrive}
vlow     low_src 0 0
bhigh    high_src 0 v = v(supply_src)
rsel0    low_src  sel0  {rdrive}
rsel1    low_src  sel1  {rdrive}
rsel2    low_src  sel2  {rdrive}
rtrim0   low_src  trim0 {rdrive}
rtrim1   low_src  trim1 {rdrive}
rtrim2   low_src  trim2 {rdrive}
rtrim3   low_src  trim3 {rdrive}
rtrim4   low_src  trim4 {rdrive}
rtrim5   high_src trim5 {rdrive}

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* The sense rails are live before the macro's supply, so every input is
* driven from t = 0.
vin_p0  src_p0 0 {vicm+vdiff_in/2}
vin_n0  src_n0 0 {vicm-vdiff_in/2}
rin_p0  src_p0 in_p0 1k
rin_n0  src_n0 in_n0 1k
vidle   idle_src 0 {vicm}
ridle_p1 idle_src in_p1 1k
ridle_n1 idle_src in_n1 1k
ridle_p2 idle_src in_p2 1k
ridle_n2 idle_src in_n2 1k
ridle_p3 idle_src in_p3 1k
ridle_n3 idle_src in_n3 1k
ridle_p4 idle_src in_p4 1k
ridle_n4 idle_src in_n4 1k
ridle_p5 idle_src in_p5 1k
ridle_n5 idle_src in_n5 1k
ridle_p6 idle_src in_p6 1k
ridle_n6 idle_src in_n6 1k
ridle_p7 idle_src in_p7 1k
ridle_n7 idle_src in_n7 1k

* ----------------------------------------------------------------------------
* Device under test and ADC load
* ----------------------------------------------------------------------------
xdut in_p0 in_p1 in_p2 in_p3 in_p4 in_p5 in_p6 in_p7
+ in_n0 in_n1 in_n2 in_n3 in_n4 in_n5 in_n6 in_n7 out_p out_n vcm phi1 phi1e phi2
+ sel0 sel1 sel2 trim0 trim1 trim2 trim3 trim4 trim5 rst_n vdd vss rinth
cadc_p out_p 0 {cadc}
cadc_n out_n 0 {cadc}

.save v(out_p) v(out_n) v(vdd) v(xdut.vbtail)

* ----------------------------------------------------------------------------
* Held samples at 195 ns of every period
* ----------------------------------------------------------------------------
.control
let tstop = 200e-9*count
* steps capped at 1 ns, as in the sign-off decks (doc/cpu_time.rst)
tran 0.2n $&tstop 0 1n
let vout = v(out_p) - v(out_n)
let vcom_wave = (v(out_p) + v(out_n))/2 - vcm_level
let held   = vector(count)
let common = vector(count)
let tbias  = vector(count)
let k = 0
dowhile k < count
  let tsample = 195e-9 + k*200e-9
* a failed meas keeps the value set here, which no sample can pass
  let vdiff = 1e3
  let vcom  = 1e3
  let vtail = 1e3
  meas tran vdiff find vout at=$&tsample
  meas tran vcom  find vcom_wave at=$&tsample
  meas tran vtail find v(xdut.vbtail) at=$&tsample
  let held[k]   = vdiff
  let common[k] = vcom
  let tbias[k]  = vtail
  let k = k + 1
end

* settled value from the last sample, checked against the four before it
let settled = held[count - 1]
let spread  = 1000*(vecmax(held[count-5,count-1]) - vecmin(held[count-5,count-1]))
echo "settled_v = $&settled"
echo "settled_spread_mv = $&spread"

* per-sample table
echo "sample  time_us  held_v  error_mv  cm_error_mv  vbtail_v  valid"
let valid = vector(count)
let k = 0
dowhile k < count
  let tus  = 0.195 + 0.2*k
  let dmv  = 1000*(held[k] - settled)
  let cmv  = 1000*common[k]
  let tail = tbias[k]
  let hk   = held[k]
  let valid[k] = 0
  if abs(dmv) <= 1
    if abs(cmv) <= 15
      let valid[k] = 1
    end
  end
  let flag = valid[k]
  echo "sample $&k  $&tus  $&hk  $&dmv  $&cmv  $&tail  $&flag"
  let k = k + 1
end

* first valid sample, and the start of the run of valid samples to the end
let first_any = -1
let k = 0
dowhile k < count
  if first_any < 0
    if valid[k] > 0
      let first_any = k
    end
  end
  let k = k + 1
end
let first_run = count
let k = count - 1
let broken = 0
dowhile k >= 0
  if broken = 0
    if valid[k] > 0
      let first_run = k
    else
      let broken = 1
    end
  end
  let k = k - 1
end

* a run that has not settled, or settles only in its last samples, reports 1 ms
let first_sample_us = 1000
let first_any_us = 1000
if spread <= 1
  if first_run < count - 5
    let first_sample_us = 0.195 + 0.2*first_run
    let first_any_us = 0.195 + 0.2*first_any
  end
end
if first_sample_us > 999
  echo "no valid sample ahead of the settled samples"
end
echo "first_any_us = $&first_any_us"
echo "first_sample_us = $&first_sample_us"
.endc
.end
