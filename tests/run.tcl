# ============================================================================
# run.tcl    runs every test script and adds up the cases
# ============================================================================
set here [file dirname [file normalize [info script]]]
set scripts {measure_test.tcl loop_test.tcl railed_test.tcl trim_test.tcl hold_bench_test.tcl spectrum_test.tcl
    model_test.tcl model_hold_test.tcl flow_test.tcl logic_test.tcl plots_test.tcl merge_fingers_test.tcl
    device_voltage_test.tcl}
if {[llength $argv]} {
    set scripts $argv
}

# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------
# A script named in tests/misses may fail without failing the run. Its
# misses are still printed.
set listed {}
set path [file join $here misses]
if {[file exists $path]} {
    set handle [open $path r]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^(\S+\.tcl):\s*(.+)$} $line -> name reason]} {
            dict set listed $name $reason
        }
    }
    close $handle
}

set passed 0
set failed 0
set gating 0
foreach script $scripts {
    set status [catch {exec tclsh [file join $here $script] 2>@1} text]
    puts $text
    set counts [regexp -all -inline -line {^\S+: (\d+) passed, (\d+) failed$} $text]
    if {[llength $counts]} {
        lassign [lrange $counts end-2 end] - good bad
    } else {
        puts "$script: no summary line, counted as one failure"
        set good 0
        set bad 1
    }
    incr passed $good
    incr failed $bad
    if {$bad > 0 || $status != 0} {
        if {[dict exists $listed $script]} {
            puts "$script: listed miss ([dict get $listed $script])"
        } else {
            incr gating
        }
    }
}
puts "$passed passed, $failed failed"
exit [expr {$gating > 0}]
