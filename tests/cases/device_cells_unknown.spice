* ============================================================================
* device_cells_unknown.spice    an instance of a model that is nowhere
* ============================================================================
.subckt mux_switch in out en vdd vss
xn_in mid en in vss nokit_switch w=1 l=0.15
.ends mux_switch
