* ============================================================================
* psrr.sp    held-output response to a 1 MHz ripple on vdd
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
* Channel 0 at a constant input
* ----------------------------------------------------------------------------
.param vdiff = 0.4 vcmin = 0.9
vin_p0 src_p0 0 {vcmin+vdiff/2}
vin_n0 src_n0 0 {vcmin-vdiff/2}
rin_p0 src_p0 in_p0 1k
rin_n0 src_n0 in_n0 1k
rin_p1 idle_src in_p1 1k
rin_n1 idle_src in_n1 1k

.save v(out_p) v(out_n) v(vcm) v(vdd)

* ----------------------------------------------------------------------------
* Ripple on vdd, held samples and their 1 MHz tone
* ----------------------------------------------------------------------------
.control
let ripple  = 10e-3
let fripple = 1e6
let supply  = @vsupply[dc]

* Held samples at 195 ns of the periods from 995 ns on. The first three holds
* after reset are left out as start-up; 30 samples span six ripple periods.
let first   = 995e-9
let samples = 30
let quiet_held   = vector(samples)
let quiet_common = vector(samples)
let held    = vector(samples)
let common  = vector(samples)
let tsample = vector(samples)
let vdd_ripple_mv = 0

* The held common mode is still settling from start-up by 0.5 to 4 mV over
* the judged samples, and not along a straight line. The deck therefore runs
* once without the ripple and once with it, and fits the difference.
let pass = 0
dowhile pass < 2
  let amount = pass*ripple
  alter @vsupply[sin] = [ $&supply $&amount $&fripple ]
* Steps capped at 1 ns; doc/cpu_time.rst compares the figures with a 0.2 ns cap.
  tran 0.2n 6.8u 0 1n

  let vout = v(out_p) - v(out_n)
  let vcom = (v(out_p) + v(out_n))/2 - v(vcm)
  linearize vout vcom v(vdd)
  let step = time[1] - time[0]
* an index past the end would silently read the last point
  if first + (samples - 1)*200e-9 > time[length(time) - 1] + step/2
    echo "Error: the run ends before the last judged sample"
    quit 1
  end
  let k = 0
  dowhile k < samples
    let index = floor((first + k*200e-9)/step + 0.5)
    if pass = 0
      let quiet_held[k]   = vout[index]
      let quiet_common[k] = vcom[index]
    else
      let held[k]    = vout[index]
      let common[k]  = vcom[index]
      let tsample[k] = time[index]
    end
    let k = k + 1
  end
  if pass = 1
    let ifirst = floor(first/step + 0.5)
    let ilast  = length(time) - 1
    let vdd_ripple_mv[0] = 1e3*(vecmax(v(vdd)[ifirst,ilast]) - vecmin(v(vdd)[ifirst,ilast]))/2
  end

* destroy returns to the const plot, where the pass count lives
  destroy all
  let pass = pass + 1
end

* ----------------------------------------------------------------------------
* Tone at the ripple frequency
* ----------------------------------------------------------------------------
* The differences are fitted by least squares to an offset, a ramp and a sine
* at the ripple frequency. Half their peak-to-peak would read 0.81 to 0.95 of
* the amplitude, because five samples a ripple period miss its peaks.
let ramp   = vector(samples) - (samples - 1)/2
let phase  = 2*pi*fripple*tsample
let cosine = cos(phase) - mean(cos(phase)) - ramp*mean(cos(phase)*ramp)/mean(ramp*ramp)
let sine   = sin(phase) - mean(sin(phase)) - ramp*mean(sin(phase)*ramp)/mean(ramp*ramp)
let scc = mean(cosine*cosine)
let sss = mean(sine*sine)
let scs = mean(cosine*sine)
let det = scc*sss - scs*scs
let amplitude = vector(2)
let residual  = vector(2)
let s = 0
dowhile s < 2
  if s = 0
    let y = held - quiet_held
  else
    let y = common - quiet_common
  end
  let flat = y - mean(y) - ramp*mean(y*ramp)/mean(ramp*ramp)
  let a = (mean(flat*cosine)*sss - mean(flat*sine)*scs)/det
  let b = (mean(flat*sine)*scc - mean(flat*cosine)*scs)/det
  let amplitude[s] = sqrt(a*a + b*b)
  let residual[s]  = sqrt(mean((flat - a*cosine - b*sine)^2))
  let s = s + 1
end

let k = 0
dowhile k < samples
  let at_ns = 1e9*tsample[k]
  let held_step   = 1e6*(held[k] - quiet_held[k])
  let common_step = 1e6*(common[k] - quiet_common[k])
  echo "sample $&k at $&at_ns ns: held output moved $&held_step uV, common mode $&common_step uV"
  let k = k + 1
end

let held_mean_v      = mean(held)
let held_ripple_uv   = 1e6*amplitude[0]
let cm_ripple_uv     = 1e6*amplitude[1]
let held_residual_uv = 1e6*residual[0]
let cm_residual_uv   = 1e6*residual[1]
let cm_settling_uv   = 1e6*(quiet_common[samples-1] - quiet_common[0])
echo "vdd_ripple_mv = $&vdd_ripple_mv"
echo "held_mean_v = $&held_mean_v"
echo "held_ripple_uv = $&held_ripple_uv"
echo "cm_ripple_uv = $&cm_ripple_uv"
echo "held_residual_uv = $&held_residual_uv"
echo "cm_residual_uv = $&cm_residual_uv"
echo "cm_settling_uv = $&cm_settling_uv"
.endc
.end
