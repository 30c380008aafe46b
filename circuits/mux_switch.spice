* ============================================================================
* mux_switch.spice    bootstrapped T-switch for one side of one channel
* ============================================================================
.subckt mux_switch in out en trk vdd vss

* Both series nfets share one gate, held at the input plus the charge of cb
* while the channel is selected and trk is high, so their conductance no
* longer fades and hands over to a pfet above 1 V. The path has no pfet
* left. trk is the complement of phi2: the gate is released and cb refreshed
* during hold, and opens 4 ns after S_in, so its channel charge and its
* bootstrap's turn-off never reach the plates. The shunt follows en alone,
* so the middle node of a selected channel is never pulled to vss between
* tracks.

* ----------------------------------------------------------------------------
* Enable complement and track gating
* ----------------------------------------------------------------------------
xn_inv   en_b en   vss  vss sky130_fd_pr__nfet_01v8     w=1  l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_inv   en_b en   vdd  vdd sky130_fd_pr__pfet_01v8     w=2  l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_nand1 on_b en   nand vss sky130_fd_pr__nfet_01v8     w=2  l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* The trk inputs and the on inverter are kept small: the clock edge on trk
* and the on_b edge kick on_b and on past the rails through their gate-drain
* overlap, and the 1.8 V devices have only 60 mV of room above 1.89 V.
xn_nand2 nand trk  vss  vss sky130_fd_pr__nfet_01v8     w=1  l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_nand1 on_b en   vdd  vdd sky130_fd_pr__pfet_01v8     w=2  l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_nand2 on_b trk  vdd  vdd sky130_fd_pr__pfet_01v8     w=1  l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the stack node of a deselected channel, which trk would otherwise
* push below vss through the lower gate
xn_nandk nand en_b vss  vss sky130_fd_pr__nfet_01v8     w=1  l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_on    on   on_b vss  vss sky130_fd_pr__nfet_01v8     w=1  l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_on    on   on_b vdd  vdd sky130_fd_pr__pfet_01v8     w=2  l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Series gates and shunt
* ----------------------------------------------------------------------------
* With the boost the path stays under 38.7 Ohm a switch (sampler bench, ss,
* 0 C). Kept small, because their junctions
* to vss are the voltage-dependent part of the path capacitance at low CM.
* Drains face the mux node, which seven off copies load.
xn_in    mid  gate in   vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6
+ ad=4.35 as=5.8 pd=31.74 ps=42.32
xn_out   out  gate mid  vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6
+ ad=4.35 as=5.8 pd=31.74 ps=42.32
* standard Vt, because its gate sees the full supply and its leakage loads the on path at 100 C
xn_sh    mid  en_b vss  vss sky130_fd_pr__nfet_01v8     w=2  l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Bootstrap
* ----------------------------------------------------------------------------
* cb is charged to vdd between tracks (bottom to vss, top to vdd) and then
* placed between the input and the gate. 1 pF (14.14 um square) against
* about 0.2 pF on the gate node leaves a gate drive of about 1.6 V at ff at
* the lowest input, so that the top plate stays close enough to vdd that
* the top-plate pfet, whose gate is the gate node, stays off. With 0.5 pF
* it conducted at ff, 100 C and low inputs, and the track HD3 at 0.3 V CM
* was -86.1 dB (-98.7 dB with 1 pF; track, ff). Every device
* with a terminal on the boosted gate, the top plate or the nodes that they
* kick (pg, dis) is a 5 V device (g5v0d10v5, 5.5 V gate and 11 V drain
* limits): at 1.89 V a 1.8 V device has 60 mV of room, and the edges of a
* bootstrap give more than that. The 5 V pfets on the top plate sit in an
* n-well tied to it.
xn_cbgnd bot  on_b vss  vss sky130_fd_pr__nfet_01v8     w=2  l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* Keeps the bottom plate at vss after on rises, until the gate is above
* about 0.8 V, while the top plate shares its charge with the gate node: a
* floating bottom plate was pulled below vss by that charge, and one joined
* to the input at once pushed the top plate above vdd before the gate
* followed. gdet is the gate node inverted by 5 V devices, so the hold
* needs no timed delay. 8/0.5, because the hold carries the sharing current.
xn_cbdl  bot  gdet vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=8  l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xp_gdet  gdet gate vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=1  l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_gdet  gdet gate vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_cbtop vdd  gate top  top sky130_fd_pr__pfet_g5v0d10v5 w=2  l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* LVT, so the bottom plate reaches the input quickly at the start of track
xn_cbin  bot  gate in   vss sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8/0.5, so the gate follows the top plate with only about 1.3 V of drive at ss
xp_gate  gate pg   top  top sky130_fd_pr__pfet_g5v0d10v5 w=8  l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
* the on-driven nfet starts the pfet gate low, the gate-driven one carries it
* to the input level once the gate is above vdd
xn_pgon  pg   on   bot  vss sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_pgg   pg   gate bot  vss sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_pgoff pg   on   vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=1  l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate discharge through a cascode whose lower node is held at vdd while
* the gate is high
xn_gcas  gate vdd  dis  vss sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_gdis  dis  on_b vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_ghold dis  on_b vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=1  l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* top plate (MIM contact) on the boosted node, bottom plate on the input side
xcb      top  bot  sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
* estimated bottom plate to substrate, 0.035 fF/um2 over 200 um2 plus fringe
cpar_bot bot  vss  10f
.ends mux_switch
