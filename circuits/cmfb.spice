* ============================================================================
* cmfb.spice    switched-capacitor common-mode feedback
* ============================================================================
.subckt cmfb out_p out_n vcm vbcm cmc reset phi1 phi1_b phi2 phi2_b vdd vss

* ----------------------------------------------------------------------------
* Sense capacitors, 4 x 50 fF per side, top plate on cmc
* ----------------------------------------------------------------------------
xcc_p1 cmc out_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcc_p2 cmc out_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcc_p3 cmc out_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcc_p4 cmc out_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcc_n1 cmc out_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcc_n2 cmc out_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcc_n3 cmc out_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcc_n4 cmc out_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* ----------------------------------------------------------------------------
* Refresh capacitors, 4 x 50 fF per side
* ----------------------------------------------------------------------------
* The charge that the refresh switches inject, and its spread under mismatch,
* settles on the sense capacitors as that charge over Cr, which is the held
* output CM error. Two units a side left 9.6 mV under mismatch against 6.1 mV
* with four; four cost about 5 ns of settling at ss against two.
xcr_p1 rb_p ra_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcr_p2 rb_p ra_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcr_p3 rb_p ra_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcr_p4 rb_p ra_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcr_n1 rb_n ra_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcr_n2 rb_n ra_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcr_n3 rb_n ra_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcr_n4 rb_n ra_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* ----------------------------------------------------------------------------
* Refresh switches, phi1 to vcm and vbcm, phi2 across the sense capacitors
* ----------------------------------------------------------------------------
* LVT transmission gates because every switch sits between 0.5 and 1.3 V
xs1a_pn ra_p phi1   vcm   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1a_pp ra_p phi1_b vcm   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1b_pn rb_p phi1   vbcm  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1b_pp rb_p phi1_b vbcm  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2a_pn ra_p phi2   out_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2a_pp ra_p phi2_b out_p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2b_pn rb_p phi2   cmc   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2b_pp rb_p phi2_b cmc   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xs1a_nn ra_n phi1   vcm   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1a_np ra_n phi1_b vcm   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1b_nn rb_n phi1   vbcm  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1b_np rb_n phi1_b vbcm  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2a_nn ra_n phi2   out_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2a_np ra_n phi2_b out_n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2b_nn rb_n phi2   cmc   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2b_np rb_n phi2_b cmc   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Reset switches
* ----------------------------------------------------------------------------
xrst_i  reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst_ip reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs to vcm, wide enough to override the OTA's 100 uA of slew current
xro_pn out_p reset   vcm  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xro_pp out_p reset_b vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xro_nn out_n reset   vcm  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xro_np out_n reset_b vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrc_n   cmc   reset   vbcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc_p   cmc   reset_b vbcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cmfb
