* ============================================================================
* mux_switch.spice    T-switch for one side of one channel
* ============================================================================
.subckt mux_switch in out en vdd vss

* ----------------------------------------------------------------------------
* Input gate
* ----------------------------------------------------------------------------
* pfet 25x the nfet width flattens R(V) where the nfet runs out of overdrive near 1 V
xn_in  mid en   in vss sky130_fd_pr__nfet_01v8_lvt w=12  l=0.15 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
xp_in  mid en_b in vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=30
+ ad=43.5 as=46.4 pd=308.7 ps=329.28

* ----------------------------------------------------------------------------
* Shunt
* ----------------------------------------------------------------------------
* standard Vt, because its gate sees the full supply and its leakage loads the on path at 100 C
xn_sh  mid en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Output gate
* ----------------------------------------------------------------------------
* smaller than the input gate, because eight of them load the mux node
* drains (fewer diffusion strips) face the mux node
xn_out out en   mid vss sky130_fd_pr__nfet_01v8_lvt w=12  l=0.15 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
xp_out out en_b mid vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12
+ ad=17.4 as=20.3 pd=123.48 ps=144.06

* ----------------------------------------------------------------------------
* Enable complement
* ----------------------------------------------------------------------------
* drives about 1.3 pF of pfet gate, so edges of a few ns are expected
xn_inv en_b en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_inv en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends mux_switch
