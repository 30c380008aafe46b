* ============================================================================
* mux_switch.spice    T-switch for one side of one channel
* ============================================================================
.subckt mux_switch in out en vdd vss

* ----------------------------------------------------------------------------
* Input gate
* ----------------------------------------------------------------------------
* The LVT nfet carries everything up to about 1 V at ss and 0 C, so the pfet
* only has to close the gap above it. Above about 1 V the track delay rises
* with the falling nfet conductance and then falls again as the pfet takes
* over, and that bump sets the track HD5 at ss and 0.9 V CM. A smaller nfet
* softens the fall. Every pfet channel on the path switches on near 0.4 V at
* ff and 100 C and sets the track HD3 at 0.3 V CM there, so the pfets are
* traded between those two. Each gate keeps 200 Ohm at ss, 0 C.
* smaller than the output nfet, so its conductance fades more gently
xn_in  mid en   in vss sky130_fd_pr__nfet_01v8_lvt w=90  l=0.15 nf=18
+ ad=13.05 as=14.5 pd=95.22 ps=105.8
* wider at minimum length, the cheapest pfet conductance of the mux
xp_in  mid en_b in vdd sky130_fd_pr__pfet_01v8_lvt w=85  l=0.35 nf=8
+ ad=12.325 as=15.40625 pd=87.32 ps=109.15

* ----------------------------------------------------------------------------
* Shunt
* ----------------------------------------------------------------------------
* standard Vt, because its gate sees the full supply and its leakage loads the on path at 100 C
xn_sh  mid en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Output gate
* ----------------------------------------------------------------------------
* Wider than the input nfet, because a smaller one lifts the path curvature
* at ss towards its 30 Ohm limit. Drains (fewer diffusion strips) face the
* mux node, which seven off copies load.
xn_out out en   mid vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24
+ ad=17.4 as=18.85 pd=126.96 ps=137.54
* L = 0.45 because seven off pfets leak from a mux node at 1.7 V at ff and
* 100 C into the 1 kOhm source, and that leakage rises steeply with the level
* (track HD3 at 1.5 V CM, ff: -74 dB at 0.45, about -67 dB at 0.4). Any
* longer L adds channel area, which costs HD3 at 0.3 V CM, ff. W sets
* 200 Ohm at 1.0 V, ss, 0 C.
xp_out out en_b mid vdd sky130_fd_pr__pfet_01v8_lvt w=90  l=0.45 nf=9
+ ad=14.5 as=14.5 pd=102.9 ps=102.9

* ----------------------------------------------------------------------------
* Enable complement
* ----------------------------------------------------------------------------
* drives about 0.6 pF of pfet gate, so edges of a few ns are expected
xn_inv en_b en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_inv en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends mux_switch
