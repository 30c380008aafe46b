* ============================================================================
* sampler.spice    bottom-plate sampling network with common-mode cancellation
* ============================================================================
.subckt sampler mux_p mux_n x_p x_n out_p out_n vcm phi1 phi1_b phi1e phi1e_b
+ phi2 phi2_b vdd vss

* ----------------------------------------------------------------------------
* Input switches S_in
* ----------------------------------------------------------------------------
* The LVT nfet covers up to about 1 V at ss. It is wider than the mux nfets
* because S_in drives only the plate, so its share of the resistance bump near
* 1 V costs less delay, and the wider nfet holds the path curvature at ss
* under 30 Ohm. The pfet stays small, because its channel charge and that of
* the S_sh dummies switch on near 0.4 V at ff and 100 C and set the track HD3
* at 0.3 V CM. Drains face the mux node.
xn_in_p  mux_p phi1   bot_p vss sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 nf=30
+ ad=21.75 as=23.2 pd=158.7 ps=169.28
xp_in_p  mux_p phi1_b bot_p vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=0.35 nf=6
+ ad=8.7 as=11.6 pd=61.74 ps=82.32
xn_in_n  mux_n phi1   bot_n vss sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 nf=30
+ ad=21.75 as=23.2 pd=158.7 ps=169.28
xp_in_n  mux_n phi1_b bot_n vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=0.35 nf=6
+ ad=8.7 as=11.6 pd=61.74 ps=82.32

* ----------------------------------------------------------------------------
* Shunting switch S_sh
* ----------------------------------------------------------------------------
* The plates meet anywhere from 0.3 to 1.5 V. The nfet matches S_in, so their
* channel charges cancel on the plates (11.25 um2 a plate each), and it carries
* the levels up to about 1 V, so the pfet only covers the rest (200 Ohm at
* 1.0 V, ss, 0 C). Pfet L = 0.5, because in track the off pfet leaks from the
* higher plate to the lower one at ff and 100 C, and that differential
* current compresses the sample at 1.5 V CM.
xn_sh    bot_p phi2   bot_n vss sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 nf=30
+ ad=21.75 as=23.2 pd=158.7 ps=169.28
xp_sh    bot_p phi2_b bot_n vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10
+ ad=14.5 as=17.4 pd=102.9 ps=123.48

* Dummies of S_sh on each plate, drain and source joined, driven by phi2.
* When S_sh closes, its pfet channel draws its charge from the floating
* plates, while S_in, opening just before, has left half of its pfet channel
* charge on each plate. Without dummies the net pulled the plates 150 mV down
* at 1.5 V CM, and the OTA input CM 76 mV down with them (function bench, tt,
* schematic, earlier sizes). Each dummy returns the difference,
* 100 x 0.5 / 2 - 60 x 0.35 / 2 = 14.5 um2 of channel a plate, at the
* plate's own level. The dummies are on in track, so they are kept no larger,
* because their channel charge adds to the track HD3 at low CM. The plates
* only set the common mode in hold, so the dummies cannot move the held
* difference.
xp_shd_p bot_p phi2   bot_p vdd sky130_fd_pr__pfet_01v8_lvt w=29  l=0.5 nf=4
+ ad=4.205 as=6.3075 pd=30.16 ps=45.24
xp_shd_n bot_n phi2   bot_n vdd sky130_fd_pr__pfet_01v8_lvt w=29  l=0.5 nf=4
+ ad=4.205 as=6.3075 pd=30.16 ps=45.24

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
