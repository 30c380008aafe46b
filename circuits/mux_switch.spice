* ============================================================================
* mux_switch.spice    T-switch for one side of one channel
* ============================================================================
.subckt mux_switch in out en vdd vss

* ----------------------------------------------------------------------------
* Input gate
* ----------------------------------------------------------------------------
* The LVT nfet carries everything up to about 1 V at ss and 0 C, so the pfet
* only has to close the gap above it. Pfet gate area is kept small because its
* channel charge turns on inside the signal range and, through the 1 kOhm
* source, sets the track HD3.
xn_in  mid en   in vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24
+ ad=17.4 as=18.85 pd=126.96 ps=137.54
* smallest pfet for 200 Ohm at 1.0 V, ss, 0 C
xp_in  mid en_b in vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=0.35 nf=6
+ ad=8.7 as=11.6 pd=61.74 ps=82.32

* ----------------------------------------------------------------------------
* Shunt
* ----------------------------------------------------------------------------
* standard Vt, because its gate sees the full supply and its leakage loads the on path at 100 C
xn_sh  mid en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Output gate
* ----------------------------------------------------------------------------
* same nfet as the input gate, drains (fewer diffusion strips) face the mux node
xn_out out en   mid vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24
+ ad=17.4 as=18.85 pd=126.96 ps=137.54
* L = 0.5 because seven off pfets leak from a mux node at 1.7 V at ff and
* 100 C into the 1 kOhm source, and that leakage rises steeply with the
* level: at L = 0.35 the track HD3 at 1.5 V CM, ff, reads -58 dB. W sets
* 200 Ohm at 1.0 V, ss, 0 C.
xp_out out en_b mid vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10
+ ad=14.5 as=17.4 pd=102.9 ps=123.48

* ----------------------------------------------------------------------------
* Enable complement
* ----------------------------------------------------------------------------
* drives about 0.6 pF of pfet gate, so edges of a few ns are expected
xn_inv en_b en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_inv en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends mux_switch
