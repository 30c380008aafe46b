* ============================================================================
* hold_state.spice    analog core with static phases for .op, .ac, .noise
* ============================================================================
* The phases are static levels (phase1, phase1e, phase2), so the same file
* holds the track state and the hold state. The loop breaks are 0 V sources
* and zero current sources, which leave the operating point alone.

.param vcmref = 0.9
.param rdrive = 100
.param cadc   = 2p
.param phase1 = 0
.param phase1e = 0
.param phase2 = {vdd}
.param code   = 32
.param boost  = 0.87
.param split  = 0

* ----------------------------------------------------------------------------
* Supplies, reference and phases
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vground vss 0 0
vcmsrc  vcm_src 0 {vcmref}
rcm     vcm_src vcm {rdrive}
vphi1   phi1_src  0 {phase1}
vphi1e  phi1e_src 0 {phase1e}
vphi2   phi2_src  0 {phase2}
rphi1   phi1_src  phi1  {rdrive}
rphi1e  phi1e_src phi1e {rdrive}
rphi2   phi2_src  phi2  {rdrive}
xclock phi1 phi1e phi2 p1 p1_b p1e p1e_b p2 p2_b vdd vss clock_driver

* ----------------------------------------------------------------------------
* Channel 0 on at the input CM, seven channels off
* ----------------------------------------------------------------------------
vinput  in_src 0 dc {vcmref} ac 0
vlogic1 logic1 0 {vdd}
vlogic0 logic0 0 0
rin_p0 in_src in_p0 1k
rin_n0 in_src in_n0 1k
rin_off in_src in_off 1k
xmux_p0 in_p0  mux_p logic1 p2_b vdd vss mux_switch
xmux_p1 in_off mux_p logic0 p2_b vdd vss mux_switch
xmux_p2 in_off mux_p logic0 p2_b vdd vss mux_switch
xmux_p3 in_off mux_p logic0 p2_b vdd vss mux_switch
xmux_p4 in_off mux_p logic0 p2_b vdd vss mux_switch
xmux_p5 in_off mux_p logic0 p2_b vdd vss mux_switch
xmux_p6 in_off mux_p logic0 p2_b vdd vss mux_switch
xmux_p7 in_off mux_p logic0 p2_b vdd vss mux_switch
xmux_n0 in_n0  mux_n logic1 p2_b vdd vss mux_switch
xmux_n1 in_off mux_n logic0 p2_b vdd vss mux_switch
xmux_n2 in_off mux_n logic0 p2_b vdd vss mux_switch
xmux_n3 in_off mux_n logic0 p2_b vdd vss mux_switch
xmux_n4 in_off mux_n logic0 p2_b vdd vss mux_switch
xmux_n5 in_off mux_n logic0 p2_b vdd vss mux_switch
xmux_n6 in_off mux_n logic0 p2_b vdd vss mux_switch
xmux_n7 in_off mux_n logic0 p2_b vdd vss mux_switch
cwire_mux_p mux_p vss 45f
cwire_mux_n mux_n vss 45f

* ----------------------------------------------------------------------------
* Trim code pins
* ----------------------------------------------------------------------------
vcode0 code0_src 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 code1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
vcode5 code5_src 0 {vdd*(floor(code/32)-2*floor(code/64))}
rcode0 code0_src code0 {rdrive}
rcode1 code1_src code1 {rdrive}
rcode2 code2_src code2 {rdrive}
rcode3 code3_src code3 {rdrive}
rcode4 code4_src code4 {rdrive}
rcode5 code5_src code5 {rdrive}

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
xsampler mux_p mux_n x_p x_n out_p out_n vcm p1 p1_b p1e p1e_b p2 p2_b vdd vss sampler
xota x_n x_p ota_out_p ota_out_n cmc_ota trim_p trim_n vbp vbpc vbnc vbtail vdd vss ota
xcmfb out_p out_n vcm vbcm cmc logic0 p1 p1_b p2 p2_b vdd vss cmfb
xbias vbp vbpc vbnc vbtail vbcm vbdac vdd vss bias
xtrim code0 code1 code2 code3 code4 code5 vbdac vcm trim_p trim_n vdd vss trim_dac
cwire_out_p out_p vss 25f
cwire_out_n out_n vss 25f
cadc_p out_p 0 {cadc}
cadc_n out_n 0 {cadc}

* ----------------------------------------------------------------------------
* Loop breaks
* ----------------------------------------------------------------------------
* The differential loop is broken at the OTA outputs, where the OTA side
* keeps its own output capacitance and the load side keeps Cf, the CMFB, the
* switches and the ADC. Broken at the OTA gates, the summing node lost the
* gate capacitance, which overstated the feedback factor. Each break has a
* series injection (vinj), a probe of the current into the load side (vfwd)
* and a shunt injection (iinj).
vinj_p break_p ota_out_p dc 0 ac 0
vfwd_p break_p out_p     0
iinj_p 0 break_p         ac 0
vinj_n break_n ota_out_n dc 0 ac 0
vfwd_n break_n out_n     0
iinj_n 0 break_n         ac 0
vinj_c break_c cmc       dc 0 ac 0
vfwd_c break_c cmc_ota   0
iinj_c 0 break_c         ac 0

* ----------------------------------------------------------------------------
* Bench-only DC paths
* ----------------------------------------------------------------------------
* The summing nodes and cmc touch only capacitors and gates in hold. A 1 TH
* inductor across each Cf and one from cmc to its settled level (cmc - Vocm
* = vbcm - vcm, which the refresh capacitors enforce) fix the operating point
* and are open at every analysed frequency. Resistors of 10 Gohm are not
* enough, because a few pA of switch leakage at cmc then moves the output
* common mode by tens of mV, which the refresh removes in the real circuit.
* A nonzero split holds the outputs apart at DC: the loop keeps x_p at x_n,
* so out_p - out_n = split.
vsplit_p x_p hold_p dc {-split/2}
ldc_p hold_p out_p 1T
vsplit_n x_n hold_n dc {split/2}
ldc_n hold_n out_n 1T
ecmc cmc_settled 0 vol='v(vbcm) + 0.5*(v(out_p) + v(out_n)) - v(vcm)'
ldc_c cmc_settled cmc 1T

* ----------------------------------------------------------------------------
* Starting guess
* ----------------------------------------------------------------------------
* Gmin stepping alone fails at tt and 0 C. During source stepping the
* phases ramp with the supply, the refresh switches of the CMFB open, and the
* matrix goes singular at a refresh plate (xcmfb.rb_p at tt and 0 C,
* xcmfb.ra_n at ss and 0 C). A 10 Tohm shunt on every node, which is not a
* noise source and is open beside every capacitor here above 10 kHz, and a
* guess near the solution let the stepping through. The shunt moves the
* outputs by 0.3 mV at tt and 100 C, where the point converges without it.
.option rshunt=1e13
.nodeset v(out_p)={0.9+split/2} v(out_n)={0.9-split/2} v(x_p)=0.9 v(x_n)=0.9 v(cmc)=0.68
.nodeset v(ota_out_p)={0.9+split/2} v(ota_out_n)={0.9-split/2}
.nodeset v(xcmfb.ra_p)=0.9 v(xcmfb.ra_n)=0.9 v(xcmfb.rb_p)=0.68 v(xcmfb.rb_n)=0.68

* A bootstrap capacitor is open at DC, so a switch that is on would float
* its gate in .op. A 1 TH inductor from each top plate to its bottom plate
* plus the capacitor's charge holds it, open at every analysed frequency.
* The charge is vdd while the bootstrap refreshes and boost times vdd while
* its switch is on, the level that a clocked transient leaves after charge
* sharing with the gate node (0.85 to 0.88 vdd, track deck at tt, ss, ff).
.param boost_trk = {phase1 > 0.5*vdd ? boost*vdd : vdd}
.param boost_hld = {phase2 > 0.5*vdd ? boost*vdd : vdd}
eboost_mp boost_mp 0 vol='v(xmux_p0.bot) + boost_trk'
lboost_mp boost_mp xmux_p0.top 1T
eboost_mn boost_mn 0 vol='v(xmux_n0.bot) + boost_trk'
lboost_mn boost_mn xmux_n0.top 1T
eboost_ip boost_ip 0 vol='v(xsampler.cbb_in_p) + boost_trk'
lboost_ip boost_ip xsampler.cbt_in_p 1T
eboost_in boost_in 0 vol='v(xsampler.cbb_in_n) + boost_trk'
lboost_in boost_in xsampler.cbt_in_n 1T
eboost_sh boost_sh 0 vol='v(xsampler.cbb_sh) + boost_hld'
lboost_sh boost_sh xsampler.cbt_sh 1T
