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
* drains (fewer diffusion strips) face the mux node
xn_out out en   mid vss sky130_fd_pr__nfet_01v8_lvt w=12  l=0.15 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
* L = 0.5 because seven off pfets leak from a mux node at 1.7 V at ff and
* 100 C, 450 nA each at L = 0.35, into the 1 kOhm source; 72 nA at 0.5 um
xp_out out en_b mid vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=0.5 nf=30
+ ad=43.5 as=46.4 pd=308.7 ps=329.28

* ----------------------------------------------------------------------------
* Enable complement
* ----------------------------------------------------------------------------
* drives about 1.3 pF of pfet gate, so edges of a few ns are expected
xn_inv en_b en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_inv en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends mux_switch
