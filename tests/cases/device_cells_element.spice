* ============================================================================
* device_cells_element.spice    a bare M element in place of a kit instance
* ============================================================================
.subckt mux_switch in out en vdd vss
mn_in mid en in vss sky130_fd_pr__nfet_01v8__model w=1 l=0.15
.ends mux_switch
