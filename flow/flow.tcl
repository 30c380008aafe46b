# ============================================================================
# flow.tcl    stock OpenROAD flow and timing of the control logic
# ============================================================================
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow flow_reports.tcl]

foreach name {SIGNOFF_DIR FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "flow: $name is not set"
        exit 1
    }
}
set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
file delete -force $work
file mkdir $work

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
set log [file join $work make.log]
set start [clock milliseconds]
set status [catch {
    exec -ignorestderr make -C $work -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
        RINTH_ROOT=$root >$log 2>@1
} message]
if {$status} {
    puts [exec tail -n 30 $log]
    puts stderr "flow: make failed ($message)"
    exit 1
}
puts [format "flow: %.0f s wall" [expr {([clock milliseconds] - $start) / 1000.0}]]

set results [file join $work results sky130hd control base]
set reports [file join $work reports sky130hd control base]
set logs    [file join $work logs sky130hd control base]

# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------
if {[catch {
    set drc [flow_reports::drc_count [file join $reports 5_route_drc.rpt] \
        [file join $logs 5_2_route.log]]
    set antennas [flow_reports::antenna_count [file join $reports drt_antennas.log] \
        [file join $logs 5_2_route.log]]
} message]} {
    puts stderr "flow: $message"
    exit 1
}
puts "routing DRC $drc, antenna nets $antennas"
puts "violations = [expr {$drc + $antennas}]"

# ----------------------------------------------------------------------------
# Slack, one corner loaded at a time
# ----------------------------------------------------------------------------
# The routed netlist with the flow's extracted parasitics and the committed
# constraints, derate included.
set libraries [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set corners {
    slow sky130_fd_sc_hd__ss_100C_1v60.lib
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib
}
foreach {corner liberty} $corners {
    set env(LIBERTY) [file join $libraries $liberty]
    set env(NETLIST) [file join $results 6_final.v]
    set env(SPEF)    [file join $results 6_final.spef]
    set env(SDC)     [file join $root flow constraint.sdc]
    set output [file join $work sta_$corner.log]
    set status [catch {
        exec sta -no_init -exit [file join $root flow flow_sta.tcl] >$output 2>@1
    } message]
    set text [flow_reports::text $output]
    if {$status || [catch {flow_reports::worst_slack $text} slack]} {
        puts [exec tail -n 20 $output]
        puts stderr "flow: timing at the $corner corner failed"
        exit 1
    }
    puts "slack_${corner}_ns = $slack"
}
