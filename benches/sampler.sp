* sampler.sp    on-resistance and curvature of the sampling path in track
.param vdd=1.8
.include ../circuits/mux_switch.spice
.include ../circuits/sampler.spice
.option reltol=1e-4

.param itest  = 10u
.param voff   = 0.9
.param rsrc   = 1k
.param rdrive = 100
.param period = 200n
.param tedge  = 0.5n

* ============================================================================
* Supplies, reference and phases
* ============================================================================
* The bootstrapped switches only hold their gates while clocked, so the
* sweep is a transient at 5 MS/s with one input level each period.
vsupply vdd 0 {vdd}
vground vss 0 0
vcmsrc  vcm_src 0 0.9
rcm     vcm_src vcm {rdrive}

vphi1    phi1_src    0 pulse({vdd} 0 {96n-tedge/2} {tedge} {tedge} {104n-tedge} {period})
vphi1_b  phi1_b_src  0 pulse(0 {vdd} {96n-tedge/2} {tedge} {tedge} {104n-tedge} {period})
vphi1e   phi1e_src   0 pulse({vdd} 0 {94n-tedge/2} {tedge} {tedge} {106n-tedge} {period})
vphi1e_b phi1e_b_src 0 pulse(0 {vdd} {94n-tedge/2} {tedge} {tedge} {106n-tedge} {period})
vphi2    phi2_src    0 pulse(0 {vdd} {100n-tedge/2} {tedge} {tedge} {96n-tedge} {period})
vphi2_b  phi2_b_src  0 pulse({vdd} 0 {100n-tedge/2} {tedge} {tedge} {96n-tedge} {period})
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
* 0.1 to 1.7 V in 50 mV steps, each set during the hold before its track,
* after one period at 0.1 V that refreshes the bootstrap capacitors
vin   in_src  0 pwl(
+ 0 0.1 350n 0.1 351n 0.15 550n 0.15 551n 0.2 750n 0.2 751n 0.25
+ 950n 0.25 951n 0.3 1150n 0.3 1151n 0.35 1350n 0.35 1351n 0.4 1550n 0.4 1551n 0.45
+ 1750n 0.45 1751n 0.5 1950n 0.5 1951n 0.55 2150n 0.55 2151n 0.6 2350n 0.6 2351n 0.65
+ 2550n 0.65 2551n 0.7 2750n 0.7 2751n 0.75 2950n 0.75 2951n 0.8 3150n 0.8 3151n 0.85
+ 3350n 0.85 3351n 0.9 3550n 0.9 3551n 0.95 3750n 0.95 3751n 1.0 3950n 1.0 3951n 1.05
+ 4150n 1.05 4151n 1.1 4350n 1.1 4351n 1.15 4550n 1.15 4551n 1.2 4750n 1.2 4751n 1.25
+ 4950n 1.25 4951n 1.3 5150n 1.3 5151n 1.35 5350n 1.35 5351n 1.4 5550n 1.4 5551n 1.45
+ 5750n 1.45 5751n 1.5 5950n 1.5 5951n 1.55 6150n 1.55 6151n 1.6 6350n 1.6 6351n 1.65
+ 6550n 1.65 6551n 1.7)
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
xmux_p0 in_p0 mux_p en_on  phi2_b vdd vss mux_switch
xmux_p1 in_p1 mux_p en_off phi2_b vdd vss mux_switch
xmux_p2 in_p2 mux_p en_off phi2_b vdd vss mux_switch
xmux_p3 in_p3 mux_p en_off phi2_b vdd vss mux_switch
xmux_p4 in_p4 mux_p en_off phi2_b vdd vss mux_switch
xmux_p5 in_p5 mux_p en_off phi2_b vdd vss mux_switch
xmux_p6 in_p6 mux_p en_off phi2_b vdd vss mux_switch
xmux_p7 in_p7 mux_p en_off phi2_b vdd vss mux_switch
xmux_n0 in_n0 mux_n en_on  phi2_b vdd vss mux_switch
xmux_n1 in_n1 mux_n en_off phi2_b vdd vss mux_switch
xmux_n2 in_n2 mux_n en_off phi2_b vdd vss mux_switch
xmux_n3 in_n3 mux_n en_off phi2_b vdd vss mux_switch
xmux_n4 in_n4 mux_n en_off phi2_b vdd vss mux_switch
xmux_n5 in_n5 mux_n en_off phi2_b vdd vss mux_switch
xmux_n6 in_n6 mux_n en_off phi2_b vdd vss mux_switch
xmux_n7 in_n7 mux_n en_off phi2_b vdd vss mux_switch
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
* a switch divided by itest is its resistance. They flow from 10 to 90 ns of
* each track, so no node is charged while its switch is open. out_n is held
* at vcm in place of the OTA and CMFB.
itest_bot_p 0 xsampler.bot_p pulse(0 {itest} 10n 1n 1n 80n {period})
itest_bot_n 0 xsampler.bot_n pulse(0 {itest} 10n 1n 1n 80n {period})
itest_x_p   0 x_p            pulse(0 {itest} 10n 1n 1n 80n {period})
itest_x_n   0 x_n            pulse(0 {itest} 10n 1n 1n 80n {period})
itest_out_p 0 out_p          pulse(0 {itest} 10n 1n 1n 80n {period})
vout_n      out_n_src 0 0.9
rout_n      out_n_src out_n {rdrive}

.save v(in_p0) v(in_n0) v(mux_p) v(xmux_p0.mid) v(xsampler.bot_p) v(xsampler.bot_n)
+ v(x_p) v(x_n) v(vcm) v(out_p) v(out_n)

* ============================================================================
* Resistances at the end of each track
* ============================================================================
* The record starts at 85 ns into the second period and is resampled every
* period, so element k of each vector is level 0.1 + 0.05 k at 85 ns into its
* track, 75 ns after the test currents start. The first period is left out,
* because the bootstrap capacitors are only charged at its end.
.control
tran 200n 6.69u 285n 1n
linearize
let itest = 10e-6
let rpath_p = (v(xsampler.bot_p) - v(in_p0))/itest
let rpath_n = (v(xsampler.bot_n) - v(in_n0))/itest
let rgate_in  = (v(xmux_p0.mid) - v(in_p0))/itest
let rgate_out = (v(mux_p) - v(xmux_p0.mid))/itest
let rs_in     = (v(xsampler.bot_p) - v(mux_p))/itest
let levels = length(rpath_p)
echo "levels $&levels"
print rpath_p rpath_n rgate_in rgate_out rs_in

* sampling path, the larger of two as half their sum plus half their distance
let ron_max_ohm = 0.5*(vecmax(rpath_p) + vecmax(rpath_n) + abs(vecmax(rpath_p) - vecmax(rpath_n)))
let rsw_max_ohm = vecmax(rgate_in)
let rsw_max_ohm = 0.5*(vecmax(rgate_out) + rsw_max_ohm + abs(vecmax(rgate_out) - rsw_max_ohm))
let rsw_max_ohm = 0.5*(vecmax(rs_in) + rsw_max_ohm + abs(vecmax(rs_in) - rsw_max_ohm))

* curvature at CM 0.3, 0.9 and 1.5 V (elements 4, 16 and 28)
let curv_03 = abs(rpath_p[4] - 0.5*(rpath_p[0] + rpath_p[8]))
let curv_09 = abs(rpath_p[16] - 0.5*(rpath_p[12] + rpath_p[20]))
let curv_15 = abs(rpath_p[28] - 0.5*(rpath_p[24] + rpath_p[32]))
let curv_max_ohm = 0.5*(curv_03 + curv_09 + abs(curv_03 - curv_09))
let curv_max_ohm = 0.5*(curv_15 + curv_max_ohm + abs(curv_15 - curv_max_ohm))

* summing-node and output resets at the 0.9 V level
let rx_p = (v(x_p)[16] - v(vcm)[16])/itest
let rx_n = (v(x_n)[16] - v(vcm)[16])/itest
let ro   = (v(out_p)[16] - v(out_n)[16])/itest
let rx_ohm = 0.5*(rx_p + rx_n + abs(rx_p - rx_n))
let rx_ohm = 0.5*(ro + rx_ohm + abs(ro - rx_ohm))

echo "ron_max_ohm = $&ron_max_ohm"
echo "rsw_max_ohm = $&rsw_max_ohm"
echo "curv_03 = $&curv_03"
echo "curv_09 = $&curv_09"
echo "curv_15 = $&curv_15"
echo "curv_max_ohm = $&curv_max_ohm"
echo "rx_ohm = $&rx_ohm"
.endc
.end
