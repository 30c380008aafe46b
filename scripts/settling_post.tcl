# ============================================================================
# settling_post.tcl    settling time of the two full-scale holds
# ============================================================================
source [file join [file dirname [info script]] measure.tcl]

set band 0.5e-3
lassign [measure::waveform [measure::read_file [file join $env(SIGNOFF_DIR) settling.txt]]] times values

# ----------------------------------------------------------------------------
# One hold at a time
# ----------------------------------------------------------------------------
# Each hold starts at the 50 percent point of the phi2 edge and ends 1 ns
# before phi2 falls, where the value counts as final.
proc hold_window {times values start stop} {
    set window_times {}
    set window_values {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            lappend window_times $time
            lappend window_values $value
        }
    }
    if {[llength $window_times] < 100} {
        error "settling: hold from $start s has [llength $window_times] points"
    }
    return [list $window_times $window_values]
}

set figures {}
foreach {name start stop sign} {positive 300e-9 2295e-9 1 negative 2400e-9 4395e-9 -1} {
    lassign [hold_window $times $values $start $stop] window_times window_values
    if {$sign * [lindex $window_values end] < 0.5} {
        error "settling: the $name hold ends at [lindex $window_values end] V, not near full scale"
    }
    set time_ns [expr {1e9 * [measure::settling_time $window_times $window_values $start $band]}]
    puts [format "time_%s_ns = %.4g" $name $time_ns]
    lappend figures $time_ns
}
puts [format "time_ns = %.4g" [tcl::mathfunc::max {*}$figures]]
