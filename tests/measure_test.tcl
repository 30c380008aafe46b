# ============================================================================
# measure_test.tcl    known-answer tests of the measurement procedures
# ============================================================================
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $here .. scripts measure.tcl]

proc case {name} {
    global here
    return [measure::read_file [file join $here cases $name]]
}

# ----------------------------------------------------------------------------
# End-point linearity
# ----------------------------------------------------------------------------
set xs {}
set ys {}
for {set i 0} {$i < 17} {incr i} {
    set x [expr {-0.4 + 0.05 * $i}]
    lappend xs $x
    lappend ys [expr {2.0 * $x + 0.003}]
}
near "straight line" [measure::endpoint_error $xs $ys 1.6] 0.0 1e-9

set bumped [lreplace $ys 8 8 [expr {[lindex $ys 8] + 0.004}]]
near "bump up" [measure::endpoint_error $xs $bumped 1.6] 0.25 1e-6
set dipped [lreplace $ys 5 5 [expr {[lindex $ys 5] - 0.002}]]
near "dip down" [measure::endpoint_error $xs $dipped 1.6] 0.125 1e-6
set both [lreplace $bumped 5 5 [expr {[lindex $ys 5] - 0.002}]]
near "larger of two" [measure::endpoint_error $xs $both 1.6] 0.25 1e-6

set bowed {}
foreach x $xs {
    lappend bowed [expr {2.0 * $x + 0.01 * (1.0 - ($x / 0.4) ** 2)}]
}
near "bow" [measure::endpoint_error $xs $bowed 1.6] 0.625 1e-6
fails "one pair" {measure::endpoint_error {0.1} {0.2} 1.6}
fails "zero span" {measure::endpoint_error $xs $ys 0}

set rows [measure::tagged_rows [case levels_log.txt] level]
near "rows sorted" [lindex $rows 0 1] -0.4 0
near "row value" [lindex $rows 1 2] 0.0016 0
near "log endpoint" [measure::endpoint_error [lmap r $rows {lindex $r 1}] [lmap r $rows {lindex $r 2}] 1.6] 0.1 1e-9
fails "garbled log" {measure::tagged_rows [case levels_garbled.txt] level}
fails "gap in log" {measure::tagged_rows [case levels_gap.txt] level}
fails "no tag" {measure::tagged_rows [case levels_log.txt] sample}
fails "missing file" {case no_such_file.txt}

# ----------------------------------------------------------------------------
# Settling time
# ----------------------------------------------------------------------------
proc exponential {sign tau} {
    set times {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 0.1e-9}]
        lappend times $t
        lappend values [expr {$sign * (1.0 - exp(-$t / $tau))}]
    }
    return [list $times $values]
}
lassign [exponential 1 10e-9] times values
near "rising exponential" [measure::settling_time $times $values 0 1e-3] [expr {10e-9 * log(1000)}] 0.05e-9
lassign [exponential -1 20e-9] times values
near "falling exponential" [measure::settling_time $times $values 0 1e-3] [expr {20e-9 * log(1000)}] 0.05e-9
near "late start" [measure::settling_time $times $values 50e-9 1e-3] [expr {20e-9 * log(1000) - 50e-9}] 0.05e-9

set ringing {}
foreach t $times {
    lappend ringing [expr {1.0 - exp(-$t / 10e-9) + ($t > 100e-9 && $t < 120e-9 ? 0.01 : 0.0)}]
}
near "late excursion" [measure::settling_time $times $ringing 0 1e-3] 120e-9 0.15e-9
near "already settled" [measure::settling_time $times [lrepeat [llength $times] 0.5] 0 1e-3] 0.0 0
fails "never settles" {measure::settling_time $times [lmap t $times {expr {$t}}] 0 1e-12}
fails "garbled waveform" {measure::waveform [case waveform_garbled.txt]}
fails "empty waveform" {measure::waveform ""}

# ----------------------------------------------------------------------------
# Alternating amplitude
# ----------------------------------------------------------------------------
set samples {}
for {set k 0} {$k < 16} {incr k} {
    lappend samples [expr {0.1 + 0.002 * (($k % 2) ? -1 : 1)}]
}
near "alternating" [measure::alternating_amplitude $samples] 0.002 1e-12
near "alternating, other phase" [measure::alternating_amplitude [lrange $samples 1 end-1]] 0.002 1e-12
near "no alternation" [measure::alternating_amplitude [lrepeat 8 0.3]] 0.0 1e-12
fails "odd count" {measure::alternating_amplitude [lrange $samples 0 4]}
near "quadrature" [measure::quadrature_db 0.0006 0.0008 0.8] [expr {20 * log10(0.00125)}] 1e-9
near "quadrature, swapped" [measure::quadrature_db 0.0008 0.0006 0.8] [expr {20 * log10(0.00125)}] 1e-9
fails "no amplitude" {measure::quadrature_db 0 0 0.8}

# ----------------------------------------------------------------------------
# Trim code and worst case
# ----------------------------------------------------------------------------
near "positive offset" [measure::trim_code 32 5.0 63 -12.05] 41 0
near "negative offset" [measure::trim_code 32 -5.0 63 -22.05] 23 0
near "codes swapped" [measure::trim_code 63 -12.05 32 5.0] 41 0
near "other end code" [measure::trim_code 32 5.0 0 22.6] 41 0
near "clipped high" [measure::trim_code 32 30.0 63 12.95] 63 0
near "clipped low" [measure::trim_code 32 -30.0 63 -47.05] 0 0
fails "same code" {measure::trim_code 32 1.0 32 2.0}
fails "dead DAC" {measure::trim_code 32 1.0 63 1.0}

near "worst last" [measure::worst {0.2 -0.1 -0.7}] -0.7 0
near "worst first" [measure::worst {-0.7 -0.1 0.2}] -0.7 0
near "worst positive" [measure::worst {0.3 -0.2}] 0.3 0
fails "worst of nothing" {measure::worst {}}
fails "worst of text" {measure::worst {0.1 abc}}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------
summary measure
