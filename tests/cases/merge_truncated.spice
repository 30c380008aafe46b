* pair with X2 cut after its nets
.subckt pair out tail g1 g2 vbn vss
X0 out g1 tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=4 l=0.5
X1 tail g1 out vss sky130_fd_pr__nfet_01v8 ad=3 pd=30 as=5 ps=50 w=4 l=0.5
X2 out g2 tail vss
X3 tail g1 out vss sky130_fd_pr__nfet_01v8 ad=13 pd=130 as=17 ps=170 w=4 l=1
X4 tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=8 w=2 l=1
X5 vss vbn tail vss sky130_fd_pr__nfet_01v8 ad=3 pd=12 as=0 ps=0 w=2 l=1
X6 tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=2 pd=8 as=1 ps=4
+ w=2 l=1
X7 tail tail tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=40 ps=90 w=2 l=1
X8 out vss sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
Cw0 out tail 1.5e-15
Cw1 g1 vss 2.25e-16
.ends pair
