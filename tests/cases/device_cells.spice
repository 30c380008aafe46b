* ============================================================================
* device_cells.spice    made-up cells for the device voltage tests
* ============================================================================
* A switch with a continued line, inline and full-line comments, passives,
* a kit capacitor and a nested cell.
.SUBCKT mux_switch in out en trk vdd vss
XN_IN mid en in vss sky130_fd_pr__nfet_01v8_lvt
+ w=90 l=0.15 nf=18
* full-line comment
xp_in mid en_b in vdd sky130_fd_pr__pfet_01v8_lvt w = 85 l=0.35 $ inline comment
xboot mid trk boot vss vdd bootstrap
cboot boot vss 10f
rleak mid vss 1g
xcap boot mid sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends mux_switch

.subckt bootstrap a clock top gnd_port supply
xn_boot top clock a gnd_port sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
xp_boot top clock supply supply sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5
.ends bootstrap
