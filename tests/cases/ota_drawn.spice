* ============================================================================
* ota_drawn.spice    extracted-style OTA with dummy fingers, for tests
* ============================================================================
.subckt ota in_p in_n out_p out_n cmc trim_p trim_n vbp vbpc vbnc vbn vbtail vdd vss
X0 tail vbtail vss vss sky130_fd_pr__nfet_01v8 w=24 l=4
X1 trim_n in_p tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
X2 tail tail tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
X3 trim_p in_n tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
X4 trim_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1
X5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1
X6 out_p vbpc trim_p vdd sky130_fd_pr__pfet_01v8 w=10 l=1
X7 out_p vbnc sink_p vss sky130_fd_pr__nfet_01v8 w=5 l=1
X8 sink_p vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
X9 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
X10 sink_p cmc
+ vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
.ends ota
