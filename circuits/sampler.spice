* ============================================================================
* sampler.spice    bottom-plate sampling network with common-mode cancellation
* ============================================================================
.subckt sampler mux_p mux_n x_p x_n out_p out_n vcm phi1 phi1_b phi1e phi1e_b
+ phi2 phi2_b vdd vss

* ----------------------------------------------------------------------------
* Input switches S_in
* ----------------------------------------------------------------------------
* Bootstrapped LVT nfets, on while phi1 is high, with cb refreshed in phi2.
* The largest switch of the path is 38.7 Ohm from 0.1 to 1.7 V (sampler bench,
* ss, 0 C). Drains face the mux node. The bootstrap of
* each side is that of the mux switch (circuits/mux_switch.spice), with cb
* bottom on the mux node. The width is kept at 40, because the falling gate
* (input plus about 1.6 V) and the channel push charge onto the plate when S_in
* opens, and the joined plates carry it into the OTA input CM. cb bottom is
* grounded by phi2 rather than phi1_b, so it is never pulled down while
* cbin still joins it to the mux node and S_in to the plate. As in the mux
* switch, every device on the boosted nodes is a 5 V device, and cbdl with
* cbp1 keeps cb bottom at vss after phi1 rises until the gate is above about
* 0.8 V (gdet is the gate inverted), so the top plate's charge sharing with
* the gate node neither pulls the bottom plate below vss nor lifts the top
* plate above vdd. cbdl, which is off while S_in tracks, faces cb bottom:
* with cbp1 there instead, its channel turned on and off with the level
* near 0.9 V and gave an HD3 of -89 dB with HD5 and HD7 (track, tt).
xn_in_p   mux_p     gate_in_p bot_p     vss       sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
xn_cbgnd_p cbb_in_p phi2      vss       vss       sky130_fd_pr__nfet_01v8     w=1  l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_cbdl_p cbb_in_p gdet_p    cbs_in_p  vss       sky130_fd_pr__nfet_g5v0d10v5 w=8  l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xn_cbp1_p cbs_in_p phi1      vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=8  l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xp_cbtop_p vdd      gate_in_p cbt_in_p  cbt_in_p  sky130_fd_pr__pfet_g5v0d10v5 w=2  l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_cbin_p  cbb_in_p gate_in_p mux_p     vss       sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_gate_p  gate_in_p pg_in_p  cbt_in_p  cbt_in_p  sky130_fd_pr__pfet_g5v0d10v5 w=8  l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xn_pgon_p  pg_in_p  phi1      cbb_in_p  vss       sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_pgg_p   pg_in_p  gate_in_p cbb_in_p  vss       sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_pgoff_p pg_in_p  phi1      vdd       vdd       sky130_fd_pr__pfet_g5v0d10v5 w=1  l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_gcas_p  gate_in_p vdd      dis_in_p  vss       sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_gdis_p  dis_in_p phi1_b    vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_ghold_p dis_in_p phi1_b    vdd       vdd       sky130_fd_pr__pfet_g5v0d10v5 w=1  l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_gdet_p  gdet_p    gate_in_p vdd       vdd       sky130_fd_pr__pfet_g5v0d10v5 w=1  l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_gdet_p  gdet_p    gate_in_p vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb_in_p   cbt_in_p cbb_in_p  sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
cpar_cb_in_p cbb_in_p vss 10f

xn_in_n   mux_n     gate_in_n bot_n     vss       sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
xn_cbgnd_n cbb_in_n phi2      vss       vss       sky130_fd_pr__nfet_01v8     w=1  l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_cbdl_n cbb_in_n gdet_n    cbs_in_n  vss       sky130_fd_pr__nfet_g5v0d10v5 w=8  l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xn_cbp1_n cbs_in_n phi1      vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=8  l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xp_cbtop_n vdd      gate_in_n cbt_in_n  cbt_in_n  sky130_fd_pr__pfet_g5v0d10v5 w=2  l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_cbin_n  cbb_in_n gate_in_n mux_n     vss       sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_gate_n  gate_in_n pg_in_n  cbt_in_n  cbt_in_n  sky130_fd_pr__pfet_g5v0d10v5 w=8  l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xn_pgon_n  pg_in_n  phi1      cbb_in_n  vss       sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_pgg_n   pg_in_n  gate_in_n cbb_in_n  vss       sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_pgoff_n pg_in_n  phi1      vdd       vdd       sky130_fd_pr__pfet_g5v0d10v5 w=1  l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_gcas_n  gate_in_n vdd      dis_in_n  vss       sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_gdis_n  dis_in_n phi1_b    vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_ghold_n dis_in_n phi1_b    vdd       vdd       sky130_fd_pr__pfet_g5v0d10v5 w=1  l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_gdet_n  gdet_n    gate_in_n vdd       vdd       sky130_fd_pr__pfet_g5v0d10v5 w=1  l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_gdet_n  gdet_n    gate_in_n vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb_in_n   cbt_in_n cbb_in_n  sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
cpar_cb_in_n cbb_in_n vss 10f

* ----------------------------------------------------------------------------
* Shunting switch S_sh
* ----------------------------------------------------------------------------
* S_sh joins the plates in hold, anywhere from 0.3 to 1.5 V, and is off
* while they track, so it is a plain CMOS switch with no boost. Its junctions
* are kept small, because they load the plates while they track: 10/0.15
* a side (LVT nfet, standard pfet of the same gate area) gives about 150 Ohm at 0.9 V, far below what the hold settling
* notices. A bootstrapped S_sh took the charge for its gate node from the
* plates through its capacitor, and the joined level fell 30 to 100 mV,
* more at high CM (function, tt and ff), which widened the output CM spread
* under mismatch. The nfet and pfet channel charges move the joined level
* in opposite directions as the CM changes, and the plate compensation
* below takes out the rest.
xn_sh    bot_p phi2   bot_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
xp_sh    bot_p phi2_b bot_n vdd sky130_fd_pr__pfet_01v8     w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16

* ----------------------------------------------------------------------------
* Summing-node reset S_x
* ----------------------------------------------------------------------------
* smallest pair under 200 Ohm at 0.9 V, because its drain adds to Cp
xn_x_p   x_p phi1e   vcm vss sky130_fd_pr__nfet_01v8_lvt w=12  l=0.15 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
xp_x_p   x_p phi1e_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12
+ ad=17.4 as=20.3 pd=123.48 ps=144.06
xn_x_n   x_n phi1e   vcm vss sky130_fd_pr__nfet_01v8_lvt w=12  l=0.15 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
xp_x_n   x_n phi1e_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12
+ ad=17.4 as=20.3 pd=123.48 ps=144.06

* ----------------------------------------------------------------------------
* Output reset S_o
* ----------------------------------------------------------------------------
* same pair as S_x, since it also sits at 0.9 V
xn_o     out_p phi1   out_n vss sky130_fd_pr__nfet_01v8_lvt w=12  l=0.15 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
xp_o     out_p phi1_b out_n vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12
+ ad=17.4 as=20.3 pd=123.48 ps=144.06

* ----------------------------------------------------------------------------
* Sampling capacitors Cs
* ----------------------------------------------------------------------------
* 1 pF units (22.21 um square), top plate first and on the summing node
xcs_p1   x_p bot_p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcs_p2   x_p bot_p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcs_n1   x_n bot_n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcs_n2   x_n bot_n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ----------------------------------------------------------------------------
* Feedback capacitors Cf
* ----------------------------------------------------------------------------
xcf_p    x_p out_p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcf_n    x_n out_n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ----------------------------------------------------------------------------
* Plate charge compensation
* ----------------------------------------------------------------------------
* S_in leaves about 45 to 65 mV of negative charge on the plates when it
* opens, more at high CM. phi2 returns about 90 mV through a 4.75 um MIM
* unit on each plate as hold starts, after S_in is open. The surplus lifts
* the amplifier input CM in hold by 10 to 35 mV, which lowers the held
* output CM at ff, where it is highest. phi2 is static while the plates
* track, so the unit is a linear load there.
xck_p    phi2  bot_p sky130_fd_pr__cap_mim_m3_1 w=4.75 l=4.75
xck_n    phi2  bot_n sky130_fd_pr__cap_mim_m3_1 w=4.75 l=4.75

* ----------------------------------------------------------------------------
* Estimated wire and bottom-plate loads
* ----------------------------------------------------------------------------
* The kit models no metal3 bottom plate to substrate. About 0.035 fF/um2 over
* 1040 um2 plus fringe gives 45 fF for Cs, and 5 fF of wire is added.
cpar_bot_p bot_p vss 50f
cpar_bot_n bot_n vss 50f
* top plates to the OTA gates, about 100 um of metal2
cpar_x_p   x_p   vss 15f
cpar_x_n   x_n   vss 15f
* Cf bottom plate, 520 um2 plus fringe
cpar_out_p out_p vss 25f
cpar_out_n out_n vss 25f
.ends sampler
