# ============================================================================
# flow_sta.tcl    OpenSTA timing of the routed control at one corner
# ============================================================================
# Run as: sta -no_init -exit flow/flow_sta.tcl, with LIBERTY, NETLIST,
# SPEF and SDC set in the environment.
foreach name {LIBERTY NETLIST SPEF SDC} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts "flow_sta: $name is not a readable file"
        exit 1
    }
}

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design control
read_spef $::env(SPEF)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# Recovery and removal of the asynchronous reset count as setup and hold.
set sta_recovery_removal_checks_enabled 1

report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "setup_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
