* ============================================================================
* merge_schematic.spice    schematic of the finger merge test
* ============================================================================
.subckt pair out tail g1 g2 vbn vss
xm1  out  g1  tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1 as=1 pd=5 ps=5
xm2  out  g2  tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xm3  out  g1  tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1 as=1 pd=5 ps=5
xm4  tail vbn vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=1 as=1 pd=5 ps=5 mult=3 m=3
xcap out vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
.ends pair
