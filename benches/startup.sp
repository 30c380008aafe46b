* ============================================================================
* startup.sp    bias start-up on a supply ramp
* ============================================================================
.param vdd=1.8
.param ramp_time=1e-6
.include ../circuits/bias.spice
.include ../circuits/ota.spice
.include ../circuits/cmfb.spice
.option reltol=1e-4

* ----------------------------------------------------------------------------
* Supply ramp and bench levels
* ----------------------------------------------------------------------------
vsup    vdd_s  0 pwl(0 0 {ramp_time} {vdd})
rsup    vdd_s  vdd    1
vcm_src vcm_s  0 pwl(0 0 {ramp_time} 0.9)
rvcm    vcm_s  vcm    100
vramp   tramp  0 {ramp_time}
rramp   tramp  0      1Meg

* CMFB held in reset, every phase low
rreset  vdd    reset  100
rphi1   phi1   0      100
rphi2   phi2   0      100
rphi1b  vdd    phi1_b 100
rphi2b  vdd    phi2_b 100

* ----------------------------------------------------------------------------
* Bias and its loads
* ----------------------------------------------------------------------------
xbias vbp vbpc vbnc vbtail vbcm vbdac vdd 0 bias
xota  vcm vcm out_p out_n cmc trim_p trim_n vbp vbpc vbnc vbtail vdd 0 ota
xcmfb out_p out_n vcm vbcm cmc reset phi1 phi1_b phi2 phi2_b vdd 0 cmfb

* trim DAC gates on vbdac, replica tail mirror and unit sources (estimate)
xdac_t  0 vbdac 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdac_u  0 vbdac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
cw_dac  vbdac 0 20f

.save v(vdd) v(tramp) @m.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
.tran 2n {ramp_time + 20u} 0 20n

.control
run

* ----------------------------------------------------------------------------
* Settling of the reference current
* ----------------------------------------------------------------------------
let iref      = @m.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
let npts      = length(iref)
let ifinal    = iref[npts - 1]
let t_ramp    = v(tramp)[0]
let iref_final_ua = 1e6*ifinal
echo "iref_final_ua = $&iref_final_ua"

* a reference that never starts reports 1 ms
if ifinal < 2u
  echo "reference did not start"
  echo "time_us = 1000"
else
  let err    = abs(iref - ifinal) / ifinal
  let t_last = -1
  meas tran t_last when err=0.05 cross=last
  let time_us = 0
  if t_last > t_ramp
    let time_us = 1e6*(t_last - t_ramp)
  end
* a failed meas leaves t_last at -1: reported as never settling
  if t_last < 0
    echo "no crossing of the 5% band found"
    let time_us = 1000
  end
  echo "time_us = $&time_us"
end
.endc
.end
