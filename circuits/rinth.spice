* ============================================================================
* rinth.spice    top level of the Rinth multiplexer and track-and-hold
* ============================================================================

.subckt rinth in_p0 in_p1 in_p2 in_p3 in_p4 in_p5 in_p6 in_p7
+ in_n0 in_n1 in_n2 in_n3 in_n4 in_n5 in_n6 in_n7 out_p out_n vcm phi1 phi1e phi2
+ sel0 sel1 sel2 trim0 trim1 trim2 trim3 trim4 trim5 rst_n vdd vss

* ----------------------------------------------------------------------------
* Clocks and control
* ----------------------------------------------------------------------------
xclock phi1 phi1e phi2 p1 p1_b p1e p1e_b p2 p2_b vdd vss clock_driver
xcontrol phi2 rst_n sel0 sel1 sel2 trim0 trim1 trim2 trim3 trim4 trim5
+ en0 en1 en2 en3 en4 en5 en6 en7 code0 code1 code2 code3 code4 code5 reset vdd vss control

* ----------------------------------------------------------------------------
* Multiplexer
* ----------------------------------------------------------------------------
xmux_p0 in_p0 mux_p en0 vdd vss mux_switch
xmux_p1 in_p1 mux_p en1 vdd vss mux_switch
xmux_p2 in_p2 mux_p en2 vdd vss mux_switch
xmux_p3 in_p3 mux_p en3 vdd vss mux_switch
xmux_p4 in_p4 mux_p en4 vdd vss mux_switch
xmux_p5 in_p5 mux_p en5 vdd vss mux_switch
xmux_p6 in_p6 mux_p en6 vdd vss mux_switch
xmux_p7 in_p7 mux_p en7 vdd vss mux_switch
xmux_n0 in_n0 mux_n en0 vdd vss mux_switch
xmux_n1 in_n1 mux_n en1 vdd vss mux_switch
xmux_n2 in_n2 mux_n en2 vdd vss mux_switch
xmux_n3 in_n3 mux_n en3 vdd vss mux_switch
xmux_n4 in_n4 mux_n en4 vdd vss mux_switch
xmux_n5 in_n5 mux_n en5 vdd vss mux_switch
xmux_n6 in_n6 mux_n en6 vdd vss mux_switch
xmux_n7 in_n7 mux_n en7 vdd vss mux_switch

* ----------------------------------------------------------------------------
* Track-and-hold core
* ----------------------------------------------------------------------------
* The OTA inverts from in_n to out_p, so x_p goes to in_n for negative feedback through Cf.
xsampler mux_p mux_n x_p x_n out_p out_n vcm p1 p1_b p1e p1e_b p2 p2_b vdd vss sampler
xota x_n x_p out_p out_n cmc trim_p trim_n vbp vbpc vbnc vbn vbtail vdd vss ota
xcmfb out_p out_n vcm vbcm cmc reset p1 p1_b p2 p2_b vdd vss cmfb
xbias vbp vbpc vbnc vbn vbtail vbcm vbdac vdd vss bias
xtrim code0 code1 code2 code3 code4 code5 vbdac vcm trim_p trim_n vdd vss trim_dac

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* mux node runs past eight channel cells, about 300 um of metal2
cwire_mux_p mux_p vss 45f
cwire_mux_n mux_n vss 45f
* outputs to the macro edge, about 150 um
cwire_out_p out_p vss 25f
cwire_out_n out_n vss 25f
* vcm runs to the sampler, the CMFB and the trim replica
cwire_vcm   vcm   vss 60f
.ends rinth
