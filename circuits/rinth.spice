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
xmux_p0 in_p0 mux_p en0 p2_b vdd vss mux_switch
xmux_p1 in_p1 mux_p en1 p2_b vdd vss mux_switch
xmux_p2 in_p2 mux_p en2 p2_b vdd vss mux_switch
xmux_p3 in_p3 mux_p en3 p2_b vdd vss mux_switch
xmux_p4 in_p4 mux_p en4 p2_b vdd vss mux_switch
xmux_p5 in_p5 mux_p en5 p2_b vdd vss mux_switch
xmux_p6 in_p6 mux_p en6 p2_b vdd vss mux_switch
xmux_p7 in_p7 mux_p en7 p2_b vdd vss mux_switch
xmux_n0 in_n0 mux_n en0 p2_b vdd vss mux_switch
xmux_n1 in_n1 mux_n en1 p2_b vdd vss mux_switch
xmux_n2 in_n2 mux_n en2 p2_b vdd vss mux_switch
xmux_n3 in_n3 mux_n en3 p2_b vdd vss mux_switch
xmux_n4 in_n4 mux_n en4 p2_b vdd vss mux_switch
xmux_n5 in_n5 mux_n en5 p2_b vdd vss mux_switch
xmux_n6 in_n6 mux_n en6 p2_b vdd vss mux_switch
xmux_n7 in_n7 mux_n en7 p2_b vdd vss mux_switch

* ----------------------------------------------------------------------------
* Track-and-hold core
* ----------------------------------------------------------------------------
* The OTA inverts from in_n to out_p, so x_p goes to in_n for negative feedback through Cf.
xsampler mux_p mux_n x_p x_n out_p out_n vcm p1 p1_b p1e p1e_b p2 p2_b vdd vss sampler
xota x_n x_p out_p out_n cmc trim_p trim_n vbp vbpc vbnc vbtail vdd vss ota
xcmfb out_p out_n vcm vbcm cmc reset p1 p1_b p2 p2_b vdd vss cmfb
xbias vbp vbpc vbnc vbtail vbcm vbdac vdd vss bias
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
* The estimates below take about 0.15 fF/um of metal2, as the mux node does.
* phases from the clock driver across the sampler to the CMFB, about 200 um
cwire_p1    p1    vss 30f
cwire_p1_b  p1_b  vss 30f
cwire_p1e   p1e   vss 30f
cwire_p1e_b p1e_b vss 30f
cwire_p2    p2    vss 30f
cwire_p2_b  p2_b  vss 30f
* enables from the control cells to both mux cells of a channel, up to 200 um
cwire_en0   en0   vss 30f
cwire_en1   en1   vss 30f
cwire_en2   en2   vss 30f
cwire_en3   en3   vss 30f
cwire_en4   en4   vss 30f
cwire_en5   en5   vss 30f
cwire_en6   en6   vss 30f
cwire_en7   en7   vss 30f
* code bits to the trim DAC and reset to the CMFB, about 100 um
cwire_code0 code0 vss 15f
cwire_code1 code1 vss 15f
cwire_code2 code2 vss 15f
cwire_code3 code3 vss 15f
cwire_code4 code4 vss 15f
cwire_code5 code5 vss 15f
cwire_reset reset vss 15f
* bias lines from the bias block to the OTA, the CMFB and the DAC, about 100 um
cwire_vbp    vbp    vss 15f
cwire_vbpc   vbpc   vss 15f
cwire_vbnc   vbnc   vss 15f
cwire_vbtail vbtail vss 15f
cwire_vbcm   vbcm   vss 15f
cwire_vbdac  vbdac  vss 15f
* short links between abutting blocks, about 50 um: the DAC outputs to the
* OTA folding nodes and cmc from the CMFB to the OTA
cwire_trim_p trim_p vss 8f
cwire_trim_n trim_n vss 8f
cwire_cmc    cmc    vss 8f

* ----------------------------------------------------------------------------
* Estimated coupling of the input routes
* ----------------------------------------------------------------------------
* The 16 input routes run side by side on metal2 from the macro edge to
* their mux cells, in the order in_p0 in_n0 in_p1 ... in_n7, about 150 um at
* 1 um spacing. The kit's metal2 sidewall coupling (50 aF/um over a spacing
* plus 0.3 um) gives about 0.04 fF/um, so 6 fF between neighbours (ccr).
* Each route ends beside its own mux bus for about 20 um at 1 um spacing,
* 0.8 fF, and crosses the other bus on metal3, 0.3 fF of overlap and fringe
* (ccm). The mux row ends at the sampler, and every route passes the input
* edge of the metal3 bottom plates at 5 um or more. Fringe of about 0.005
* fF/um over 20 um gives 0.1 fF to the plate of its own side and half that
* to the other (ccb). The plates are inner nodes of xsampler and are reached
* by name, as the sampler bench does.
* begin of the section typed out by scripts/route_coupling.tcl
ccr_in_p0_in_n0 in_p0  in_n0  6f
ccr_in_n0_in_p1 in_n0  in_p1  6f
ccr_in_p1_in_n1 in_p1  in_n1  6f
ccr_in_n1_in_p2 in_n1  in_p2  6f
ccr_in_p2_in_n2 in_p2  in_n2  6f
ccr_in_n2_in_p3 in_n2  in_p3  6f
ccr_in_p3_in_n3 in_p3  in_n3  6f
ccr_in_n3_in_p4 in_n3  in_p4  6f
ccr_in_p4_in_n4 in_p4  in_n4  6f
ccr_in_n4_in_p5 in_n4  in_p5  6f
ccr_in_p5_in_n5 in_p5  in_n5  6f
ccr_in_n5_in_p6 in_n5  in_p6  6f
ccr_in_p6_in_n6 in_p6  in_n6  6f
ccr_in_n6_in_p7 in_n6  in_p7  6f
ccr_in_p7_in_n7 in_p7  in_n7  6f
ccm_p0 in_p0 mux_p 0.8f
ccm_pn0 in_p0 mux_n 0.3f
ccm_n0 in_n0 mux_n 0.8f
ccm_np0 in_n0 mux_p 0.3f
ccm_p1 in_p1 mux_p 0.8f
ccm_pn1 in_p1 mux_n 0.3f
ccm_n1 in_n1 mux_n 0.8f
ccm_np1 in_n1 mux_p 0.3f
ccm_p2 in_p2 mux_p 0.8f
ccm_pn2 in_p2 mux_n 0.3f
ccm_n2 in_n2 mux_n 0.8f
ccm_np2 in_n2 mux_p 0.3f
ccm_p3 in_p3 mux_p 0.8f
ccm_pn3 in_p3 mux_n 0.3f
ccm_n3 in_n3 mux_n 0.8f
ccm_np3 in_n3 mux_p 0.3f
ccm_p4 in_p4 mux_p 0.8f
ccm_pn4 in_p4 mux_n 0.3f
ccm_n4 in_n4 mux_n 0.8f
ccm_np4 in_n4 mux_p 0.3f
ccm_p5 in_p5 mux_p 0.8f
ccm_pn5 in_p5 mux_n 0.3f
ccm_n5 in_n5 mux_n 0.8f
ccm_np5 in_n5 mux_p 0.3f
ccm_p6 in_p6 mux_p 0.8f
ccm_pn6 in_p6 mux_n 0.3f
ccm_n6 in_n6 mux_n 0.8f
ccm_np6 in_n6 mux_p 0.3f
ccm_p7 in_p7 mux_p 0.8f
ccm_pn7 in_p7 mux_n 0.3f
ccm_n7 in_n7 mux_n 0.8f
ccm_np7 in_n7 mux_p 0.3f
ccb_p0 in_p0 xsampler.bot_p 0.1f
ccb_pn0 in_p0 xsampler.bot_n 0.05f
ccb_n0 in_n0 xsampler.bot_n 0.1f
ccb_np0 in_n0 xsampler.bot_p 0.05f
ccb_p1 in_p1 xsampler.bot_p 0.1f
ccb_pn1 in_p1 xsampler.bot_n 0.05f
ccb_n1 in_n1 xsampler.bot_n 0.1f
ccb_np1 in_n1 xsampler.bot_p 0.05f
ccb_p2 in_p2 xsampler.bot_p 0.1f
ccb_pn2 in_p2 xsampler.bot_n 0.05f
ccb_n2 in_n2 xsampler.bot_n 0.1f
ccb_np2 in_n2 xsampler.bot_p 0.05f
ccb_p3 in_p3 xsampler.bot_p 0.1f
ccb_pn3 in_p3 xsampler.bot_n 0.05f
ccb_n3 in_n3 xsampler.bot_n 0.1f
ccb_np3 in_n3 xsampler.bot_p 0.05f
ccb_p4 in_p4 xsampler.bot_p 0.1f
ccb_pn4 in_p4 xsampler.bot_n 0.05f
ccb_n4 in_n4 xsampler.bot_n 0.1f
ccb_np4 in_n4 xsampler.bot_p 0.05f
ccb_p5 in_p5 xsampler.bot_p 0.1f
ccb_pn5 in_p5 xsampler.bot_n 0.05f
ccb_n5 in_n5 xsampler.bot_n 0.1f
ccb_np5 in_n5 xsampler.bot_p 0.05f
ccb_p6 in_p6 xsampler.bot_p 0.1f
ccb_pn6 in_p6 xsampler.bot_n 0.05f
ccb_n6 in_n6 xsampler.bot_n 0.1f
ccb_np6 in_n6 xsampler.bot_p 0.05f
ccb_p7 in_p7 xsampler.bot_p 0.1f
ccb_pn7 in_p7 xsampler.bot_n 0.05f
ccb_n7 in_n7 xsampler.bot_n 0.1f
ccb_np7 in_n7 xsampler.bot_p 0.05f
* end of the section typed out by scripts/route_coupling.tcl
.ends rinth
