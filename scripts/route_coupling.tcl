# ============================================================================
# route_coupling.tcl    types out the input-route coupling of rinth.spice
# ============================================================================
# Prints the section that circuits/rinth.spice carries between its coupling
# markers. Run it and paste the output when the estimates change.

set routes {}
for {set k 0} {$k < 8} {incr k} {
    lappend routes in_p$k in_n$k
}

# ----------------------------------------------------------------------------
# Neighbouring routes
# ----------------------------------------------------------------------------
puts "* begin of the section typed out by scripts/route_coupling.tcl"
for {set i 0} {$i < 15} {incr i} {
    set a [lindex $routes $i]
    set b [lindex $routes [expr {$i + 1}]]
    puts [format "ccr_%s_%s %-6s %-6s 6f" $a $b $a $b]
}

# ----------------------------------------------------------------------------
# Routes to the mux buses and to the plates
# ----------------------------------------------------------------------------
for {set k 0} {$k < 8} {incr k} {
    puts "ccm_p$k in_p$k mux_p 0.8f"
    puts "ccm_pn$k in_p$k mux_n 0.3f"
    puts "ccm_n$k in_n$k mux_n 0.8f"
    puts "ccm_np$k in_n$k mux_p 0.3f"
}
for {set k 0} {$k < 8} {incr k} {
    puts "ccb_p$k in_p$k xsampler.bot_p 0.1f"
    puts "ccb_pn$k in_p$k xsampler.bot_n 0.05f"
    puts "ccb_n$k in_n$k xsampler.bot_n 0.1f"
    puts "ccb_np$k in_n$k xsampler.bot_p 0.05f"
}
puts "* end of the section typed out by scripts/route_coupling.tcl"
