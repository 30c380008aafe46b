* ============================================================================
* device_cells_garbled.spice    a MOS line with three nodes
* ============================================================================
.subckt mux_switch in out en vdd vss
xn_in mid en sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends mux_switch
