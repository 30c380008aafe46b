* ============================================================================
* device_cells_nolimit.spice    a kit MOS model with no limits entry
* ============================================================================
.subckt mux_switch in out en vdd vss
xn_in mid en in vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
.ends mux_switch
