* ============================================================================
* clock_driver.spice    switch gate drivers with matched complements
* ============================================================================
.subckt clock_driver phi1_in phi1e_in phi2_in phi1 phi1_b phi1e phi1e_b phi2
+ phi2_b vdd vss

* Every phase has the same chain. The true output takes two inversions and the
* complement three, so where the true output has only a light nfet gate load
* its inverter is kept weak to match the complement delay, and a
* cross-coupled pair ties the two edges together.

* ----------------------------------------------------------------------------
* phi1 (S_in, S_o, CMFB refresh)
* ----------------------------------------------------------------------------
* input stage, small so the 100 Ohm source sees little load
xn_phi1_in  phi1_a  phi1_in vss vss sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xp_phi1_in  phi1_a  phi1_in vdd vdd sky130_fd_pr__pfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
* true output, about 0.1 pF of nfet gates, weak to match the complement delay
xn_phi1_t   phi1    phi1_a  vss vss sky130_fd_pr__nfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xp_phi1_t   phi1    phi1_a  vdd vdd sky130_fd_pr__pfet_01v8 w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
* complement predriver, fanout of four
xn_phi1_c1  phi1_c  phi1_a  vss vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xp_phi1_c1  phi1_c  phi1_a  vdd vdd sky130_fd_pr__pfet_01v8 w=8  l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* complement output, about 1.5 pF of pfet gates
xn_phi1_c2  phi1_b  phi1_c  vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xp_phi1_c2  phi1_b  phi1_c  vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8  pd=34.32 ps=42.9
* cross-coupled pair, weak enough that the outputs still switch cleanly
xn_phi1_kt  phi1    phi1_b  vss vss sky130_fd_pr__nfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xp_phi1_kt  phi1    phi1_b  vdd vdd sky130_fd_pr__pfet_01v8 w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xn_phi1_kc  phi1_b  phi1    vss vss sky130_fd_pr__nfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xp_phi1_kc  phi1_b  phi1    vdd vdd sky130_fd_pr__pfet_01v8 w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* phi1e (S_x)
* ----------------------------------------------------------------------------
* same sizes as phi1, so the 2 ns lead of phi1e is kept
xn_phi1e_in phi1e_a phi1e_in vss vss sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xp_phi1e_in phi1e_a phi1e_in vdd vdd sky130_fd_pr__pfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xn_phi1e_t  phi1e   phi1e_a  vss vss sky130_fd_pr__nfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xp_phi1e_t  phi1e   phi1e_a  vdd vdd sky130_fd_pr__pfet_01v8 w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xn_phi1e_c1 phi1e_c phi1e_a  vss vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xp_phi1e_c1 phi1e_c phi1e_a  vdd vdd sky130_fd_pr__pfet_01v8 w=8  l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_phi1e_c2 phi1e_b phi1e_c  vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xp_phi1e_c2 phi1e_b phi1e_c  vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8  pd=34.32 ps=42.9
xn_phi1e_kt phi1e   phi1e_b  vss vss sky130_fd_pr__nfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xp_phi1e_kt phi1e   phi1e_b  vdd vdd sky130_fd_pr__pfet_01v8 w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xn_phi1e_kc phi1e_b phi1e    vss vss sky130_fd_pr__nfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xp_phi1e_kc phi1e_b phi1e    vdd vdd sky130_fd_pr__pfet_01v8 w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* phi2 (S_sh, its dummies, CMFB)
* ----------------------------------------------------------------------------
* phi2 drives the pfet dummies of S_sh, about 0.6 pF, and phi2_b the pfet of
* S_sh, about 1 pF, so both outputs are full size. The input stage is twice
* the phi1 one to drive the true output directly.
xn_phi2_in  phi2_a  phi2_in vss vss sky130_fd_pr__nfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xp_phi2_in  phi2_a  phi2_in vdd vdd sky130_fd_pr__pfet_01v8 w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xn_phi2_t   phi2    phi2_a  vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xp_phi2_t   phi2    phi2_a  vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8  pd=34.32 ps=42.9
xn_phi2_c1  phi2_c  phi2_a  vss vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xp_phi2_c1  phi2_c  phi2_a  vdd vdd sky130_fd_pr__pfet_01v8 w=8  l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_phi2_c2  phi2_b  phi2_c  vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xp_phi2_c2  phi2_b  phi2_c  vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8  pd=34.32 ps=42.9
xn_phi2_kt  phi2    phi2_b  vss vss sky130_fd_pr__nfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xp_phi2_kt  phi2    phi2_b  vdd vdd sky130_fd_pr__pfet_01v8 w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xn_phi2_kc  phi2_b  phi2    vss vss sky130_fd_pr__nfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xp_phi2_kc  phi2_b  phi2    vdd vdd sky130_fd_pr__pfet_01v8 w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
.ends clock_driver
