* ============================================================================
* trimstep.sp    trim DAC step and range, input-referred
* ============================================================================
.param vdd=1.8
.param iref=10u
.include ../circuits/trim_dac.spice
.option reltol=1e-4

* ----------------------------------------------------------------------------
* Supply and references
* ----------------------------------------------------------------------------
vsup  vdd     0     {vdd}
vcm0  vcm_src 0     0.9
rvcm  vcm_src vcm   100

* Stand-in for the bias block: a vbdac-style diode fed from the bench.
iref  vdd     vbdac {iref}
xmref vbdac vbdac 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Copy of the main input pair
* ----------------------------------------------------------------------------
xmtail tail_d vbdac 0 0 sky130_fd_pr__nfet_01v8 w=240 l=4 nf=10
+ ad=69.6 as=69.6 pd=485.8 ps=485.8
vtail  tail tail_d 0
xmpp trim_n in_p tail 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=12
+ ad=13.92 as=13.92 pd=102.96 ps=102.96
xmpn trim_p in_n tail 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=12
+ ad=13.92 as=13.92 pd=102.96 ps=102.96

vin   in_n  0    0.9
vdiff in_p  in_n 0

* Folding nodes held where the OTA's PMOS sources leave them
vfp   trim_p 0 {vdd-0.25}
vfn   trim_n 0 {vdd-0.25}

* ----------------------------------------------------------------------------
* Code pins
* ----------------------------------------------------------------------------
vc0 c0_src 0 0
vc1 c1_src 0 0
vc2 c2_src 0 0
vc3 c3_src 0 0
vc4 c4_src 0 0
vc5 c5_src 0 0
rc0 c0_src code0 100
rc1 c1_src code1 100
rc2 c2_src code2 100
rc3 c3_src code3 100
rc4 c4_src code4 100
rc5 c5_src code5 100

xdut code0 code1 code2 code3 code4 code5 vbdac vcm trim_p trim_n vdd 0 trim_dac

* ----------------------------------------------------------------------------
* Null search for every code
* ----------------------------------------------------------------------------
* For each code the pair's differential input is swept, and the offset is
* taken where both folding nodes give up the same current. Offsets are
* referred to the track-and-hold input by 1/beta over the gain (3.25 / 2).
.control
set noaskquit
op
set vhigh = "$&v(vdd)"
let isup = (-i(vsup) - @iref[dc])*1e6
set isup_ua = "$&isup"

setplot const
let refer = 3.25/2
let offset = vector(64)*0
let dacdiff = vector(64)*0
let gm = vector(64)*0
let failed = 0

* Codes on both sides of every carry of the upper four bits, where a binary
* DAC has its largest step errors, and the end codes. The step figures are
* taken over these pairs.
foreach code_now 0 1 7 8 15 16 23 24 31 32 39 40 47 48 55 56 62 63
  let code = $code_now
  let rest = code
  let level0 = (rest - 2*floor(rest/2))*$vhigh
  let rest = floor(rest/2)
  let level1 = (rest - 2*floor(rest/2))*$vhigh
  let rest = floor(rest/2)
  let level2 = (rest - 2*floor(rest/2))*$vhigh
  let rest = floor(rest/2)
  let level3 = (rest - 2*floor(rest/2))*$vhigh
  let rest = floor(rest/2)
  let level4 = (rest - 2*floor(rest/2))*$vhigh
  let rest = floor(rest/2)
  let level5 = (rest - 2*floor(rest/2))*$vhigh
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  alter vc3 dc = $&level3
  alter vc4 dc = $&level4
  alter vc5 dc = $&level5
  dc vdiff -0.024 0.024 1e-3
  let vd = v(in_p) - v(in_n)
  let excess = i(vfp) - i(vfn)
  let below = floor(mean(excess lt 0)*length(excess) + 0.5)
  if below < 1 or below > length(excess) - 1
    let const.failed = const.failed + 1
    echo trimstep: no null inside the sweep at code $&const.code
  else
    let k = below
    let slope = (excess[k] - excess[k-1])/(vd[k] - vd[k-1])
    let null = vd[k-1] - excess[k-1]/slope
    let const.offset[const.code] = -null*const.refer
    let const.gm[const.code] = slope
  end
  let mid = floor(length(excess)/2)
  let const.dacdiff[const.code] = excess[mid]
  setplot const
  destroy all
end

if failed > 0
  echo trimstep: $&failed codes without a null
  quit 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let upper = vector(9)
let k = 0
foreach low 0 7 15 23 31 39 47 55 62
  let upper[k] = offset[$low + 1] - offset[$low]
  let k = k + 1
end
let step = upper
let mid = (offset[31] + offset[32])/2
let step_mv = abs(offset[32] - offset[31])*1e3
let step_avg_mv = abs(offset[63] - offset[0])/63*1e3
let step_min_mv = vecmin(abs(step))*1e3
let step_max_mv = vecmax(abs(step))*1e3
let range_lo_mv = (offset[0] - mid)*1e3
let range_hi_mv = (offset[63] - mid)*1e3
let ilsb_na = abs(dacdiff[63] - dacdiff[0])/126*1e9
let gm_main_ms = gm[32]*1e3
echo "step_mv = $&step_mv"
echo "step_avg_mv = $&step_avg_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "range_lo_mv = $&range_lo_mv"
echo "range_hi_mv = $&range_hi_mv"
let reach_low_mv = range_lo_mv
let reach_high_mv = -range_hi_mv
echo "reach_low_mv = $&reach_low_mv"
echo "reach_high_mv = $&reach_high_mv"
echo "ilsb_na = $&ilsb_na"
echo "gm_main_ms = $&gm_main_ms"
echo "isupply_ua = $isup_ua"
.endc
.end
