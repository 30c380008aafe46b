* sampler.sp    on-resistance and curvature of the sampling path in track
.param vdd=1.8
.include ../circuits/mux_switch.spice
.include ../circuits/sampler.spice
.option reltol=1e-4

.param itest = 10u
.param voff  = 0.9
.param rsrc  = 1k
.param rdrive= 100

* ============================================================================
* Supplies, reference and static track phases
* ============================================================================
vsupply vdd 0 {vdd}
vground vss 0 0
vcmsrc  vcm_src 0 0.9
rcm     vcm_src vcm {rdrive}

vphi1    phi1_src    0 {vdd}
vphi1_b  phi1_b_src  0 0
vphi1e   phi1e_src   0 {vdd}
vphi1e_b phi1e_b_src 0 0
vphi2    phi2_src    0 0
vphi2_b  phi2_b_src  0 {vdd}
rphi1    phi1_src    phi1    {rdrive}
rphi1_b  phi1_b_src  phi1_b  {rdrive}
rphi1e   phi1e_src   phi1e   {rdrive}
rphi1e_b phi1e_b_src phi1e_b {rdrive}
rphi2    phi2_src    phi2    {rdrive}
rphi2_b  phi2_b_src  phi2_b  {rdrive}

venon  en_on_src  0 {vdd}
venoff en_off_src 0 0
renon  en_on_src  en_on  {rdrive}
renoff en_off_src en_off {rdrive}

* ============================================================================
* Inputs
* ============================================================================
* channel 0 is swept, the seven off channels sit at voff
vin   in_src  0 0.9
voffs off_src 0 {voff}
rin_p0 in_src in_p0 {rsrc}
rin_n0 in_src in_n0 {rsrc}
rin_p1 off_src in_p1 {rsrc}
rin_p2 off_src in_p2 {rsrc}
rin_p3 off_src in_p3 {rsrc}
rin_p4 off_src in_p4 {rsrc}
rin_p5 off_src in_p5 {rsrc}
rin_p6 off_src in_p6 {rsrc}
rin_p7 off_src in_p7 {rsrc}
rin_n1 off_src in_n1 {rsrc}
rin_n2 off_src in_n2 {rsrc}
rin_n3 off_src in_n3 {rsrc}
rin_n4 off_src in_n4 {rsrc}
rin_n5 off_src in_n5 {rsrc}
rin_n6 off_src in_n6 {rsrc}
rin_n7 off_src in_n7 {rsrc}

* ============================================================================
* Multiplexer
* ============================================================================
xmux_p0 in_p0 mux_p en_on  vdd vss mux_switch
xmux_p1 in_p1 mux_p en_off vdd vss mux_switch
xmux_p2 in_p2 mux_p en_off vdd vss mux_switch
xmux_p3 in_p3 mux_p en_off vdd vss mux_switch
xmux_p4 in_p4 mux_p en_off vdd vss mux_switch
xmux_p5 in_p5 mux_p en_off vdd vss mux_switch
xmux_p6 in_p6 mux_p en_off vdd vss mux_switch
xmux_p7 in_p7 mux_p en_off vdd vss mux_switch
xmux_n0 in_n0 mux_n en_on  vdd vss mux_switch
xmux_n1 in_n1 mux_n en_off vdd vss mux_switch
xmux_n2 in_n2 mux_n en_off vdd vss mux_switch
xmux_n3 in_n3 mux_n en_off vdd vss mux_switch
xmux_n4 in_n4 mux_n en_off vdd vss mux_switch
xmux_n5 in_n5 mux_n en_off vdd vss mux_switch
xmux_n6 in_n6 mux_n en_off vdd vss mux_switch
xmux_n7 in_n7 mux_n en_off vdd vss mux_switch
* estimated mux node wire, about 300 um of metal2
cwire_mux_p mux_p vss 45f
cwire_mux_n mux_n vss 45f

* ============================================================================
* Sampler and ADC load
* ============================================================================
xsampler mux_p mux_n x_p x_n out_p out_n vcm phi1 phi1_b phi1e phi1e_b
+ phi2 phi2_b vdd vss sampler
cadc_p out_p 0 2p
cadc_n out_n 0 2p

* ============================================================================
* Test currents
* ============================================================================
* Each current returns through the switch under test, so the voltage across
* a switch divided by itest is its resistance. out_n is held at vcm in place
* of the OTA and CMFB.
itest_bot_p 0 xsampler.bot_p {itest}
itest_bot_n 0 xsampler.bot_n {itest}
itest_x_p   0 x_p   {itest}
itest_x_n   0 x_n   {itest}
itest_out_p 0 out_p {itest}
vout_n      out_n_src 0 0.9
rout_n      out_n_src out_n {rdrive}

.dc vin 0.1 1.7 0.01

* ============================================================================
* Sampling path
* ============================================================================
.meas dc rpath_p_max max par('(v(xsampler.bot_p)-v(in_p0))/itest')
.meas dc rpath_n_max max par('(v(xsampler.bot_n)-v(in_n0))/itest')
.meas dc ron_max_ohm param='max(rpath_p_max, rpath_n_max)'

.meas dc rgate_in_max  max par('(v(xmux_p0.mid)-v(in_p0))/itest')
.meas dc rgate_out_max max par('(v(mux_p)-v(xmux_p0.mid))/itest')
.meas dc rs_in_max     max par('(v(xsampler.bot_p)-v(mux_p))/itest')
.meas dc rsw_max_ohm param='max(max(rgate_in_max, rgate_out_max), rs_in_max)'

* ============================================================================
* Curvature at CM 0.3, 0.9 and 1.5 V
* ============================================================================
.meas dc rp01 find par('(v(xsampler.bot_p)-v(in_p0))/itest') at=0.1
.meas dc rp03 find par('(v(xsampler.bot_p)-v(in_p0))/itest') at=0.3
.meas dc rp05 find par('(v(xsampler.bot_p)-v(in_p0))/itest') at=0.5
.meas dc rp07 find par('(v(xsampler.bot_p)-v(in_p0))/itest') at=0.7
.meas dc rp09 find par('(v(xsampler.bot_p)-v(in_p0))/itest') at=0.9
.meas dc rp11 find par('(v(xsampler.bot_p)-v(in_p0))/itest') at=1.1
.meas dc rp13 find par('(v(xsampler.bot_p)-v(in_p0))/itest') at=1.3
.meas dc rp15 find par('(v(xsampler.bot_p)-v(in_p0))/itest') at=1.5
.meas dc rp17 find par('(v(xsampler.bot_p)-v(in_p0))/itest') at=1.7
.meas dc curv_03 param='rp03 - 0.5*(rp01 + rp05)'
.meas dc curv_09 param='rp09 - 0.5*(rp07 + rp11)'
.meas dc curv_15 param='rp15 - 0.5*(rp13 + rp17)'
.meas dc curv_max_ohm param='max(max(abs(curv_03), abs(curv_09)), abs(curv_15))'

* ============================================================================
* Summing-node and output resets at 0.9 V
* ============================================================================
.meas dc rx_p find par('(v(x_p)-v(vcm))/itest') at=0.9
.meas dc rx_n find par('(v(x_n)-v(vcm))/itest') at=0.9
.meas dc ro   find par('(v(out_p)-v(out_n))/itest') at=0.9
.meas dc rx_ohm param='max(max(rx_p, rx_n), ro)'

.end
