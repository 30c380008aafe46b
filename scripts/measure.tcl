# ============================================================================
# measure.tcl    figures computed from simulated samples
# ============================================================================
package provide measure 1.0

namespace eval measure {}

# ----------------------------------------------------------------------------
# Input readers
# ----------------------------------------------------------------------------
proc measure::read_file {path} {
    if {![file readable $path]} {
        error "measure: no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Lines "TAG k: NUMBER NUMBER ..." of an ngspice log, in order of k. Any
# such line that does not parse is an error, and so is an empty result.
proc measure::tagged_rows {text tag} {
    set rows {}
    foreach line [split $text "\n"] {
        if {![string match "$tag *" [string trim $line]]} {
            continue
        }
        set fields [split [regsub -all {[ \t:]+} [string trim $line] " "] " "]
        set numbers [lrange $fields 1 end]
        if {[llength $numbers] < 2} {
            error "measure: short line '$line'"
        }
        foreach value $numbers {
            if {![string is double -strict $value] || [string match -nocase "*nan*" $value]} {
                error "measure: unparsed line '$line'"
            }
        }
        lappend rows $numbers
    }
    if {[llength $rows] == 0} {
        error "measure: no '$tag' lines"
    }
    set rows [lsort -real -index 0 $rows]
    set index 0
    foreach row $rows {
        if {[lindex $row 0] != $index} {
            error "measure: '$tag' line $index missing or repeated"
        }
        incr index
    }
    return $rows
}

# Two columns (time value) as written by ngspice's wrdata.
proc measure::waveform {text} {
    set times {}
    set values {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 2} {
            error "measure: unparsed waveform line '$line'"
        }
        lassign $line time value
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "measure: unparsed waveform line '$line'"
        }
        if {[llength $times] && $time < [lindex $times end]} {
            error "measure: time runs backwards at $time"
        }
        lappend times $time
        lappend values $value
    }
    if {[llength $times] < 2} {
        error "measure: waveform has fewer than two points"
    }
    return [list $times $values]
}

# ----------------------------------------------------------------------------
# End-point linearity
# ----------------------------------------------------------------------------
# Signed distance of each (x, y) from the line through the first and last
# points.
proc measure::endpoint_deviation {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 3} {
        error "measure: end-point fit needs three or more pairs"
    }
    set x0 [lindex $xs 0]
    set y0 [lindex $ys 0]
    set x1 [lindex $xs end]
    set y1 [lindex $ys end]
    if {$x1 == $x0} {
        error "measure: end points share one input level"
    }
    set slope [expr {($y1 - $y0) / ($x1 - $x0)}]
    return [lmap x $xs y $ys {expr {$y - $y0 - $slope * ($x - $x0)}}]
}

# Largest distance from that line, as a percentage of span.
proc measure::endpoint_error {xs ys span} {
    if {$span <= 0} {
        error "measure: span must be positive"
    }
    set worst 0.0
    foreach deviation [endpoint_deviation $xs $ys] {
        set worst [expr {max($worst, abs($deviation))}]
    }
    return [expr {100.0 * $worst / $span}]
}

# ----------------------------------------------------------------------------
# Settling time
# ----------------------------------------------------------------------------
# Time from start until the waveform last leaves the band around its final
# value, interpolated at the band edge. A waveform that never settles inside
# its window is an error, not a figure.
proc measure::settling_time {times values start band} {
    set final [lindex $values end]
    set count [llength $times]
    set last_out -1
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $times $i] < $start} {
            continue
        }
        if {abs([lindex $values $i] - $final) > $band} {
            set last_out $i
        }
    }
    if {$last_out < 0} {
        return 0.0
    }
    if {$last_out >= $count - 2} {
        error "measure: waveform still outside the band at its end"
    }
    set t0 [lindex $times $last_out]
    set t1 [lindex $times [expr {$last_out + 1}]]
    set e0 [expr {abs([lindex $values $last_out] - $final)}]
    set e1 [expr {abs([lindex $values [expr {$last_out + 1}]] - $final)}]
    set crossing $t1
    if {$e0 != $e1} {
        set crossing [expr {$t0 + ($t1 - $t0) * ($e0 - $band) / ($e0 - $e1)}]
    }
    return [expr {$crossing - $start}]
}

# ----------------------------------------------------------------------------
# Alternating amplitude of held samples
# ----------------------------------------------------------------------------
# An input at half the sample rate appears as (-1)^k times a constant. The
# mean of (-1)^k s[k] over an even count removes the offset.
proc measure::alternating_amplitude {samples} {
    set count [llength $samples]
    if {$count < 2 || $count % 2} {
        error "measure: alternating amplitude needs an even count of samples"
    }
    set sum 0.0
    set sign 1.0
    foreach sample $samples {
        set sum [expr {$sum + $sign * $sample}]
        set sign [expr {-$sign}]
    }
    return [expr {abs($sum / $count)}]
}

# Level in dB of two quadrature amplitudes against a reference.
proc measure::quadrature_db {in_phase quadrature reference} {
    set amplitude [expr {hypot($in_phase, $quadrature)}]
    if {$amplitude <= 0 || $reference <= 0} {
        error "measure: no amplitude to take in dB"
    }
    return [expr {20.0 * log10($amplitude / $reference)}]
}

# ----------------------------------------------------------------------------
# Trim code choice and worst case
# ----------------------------------------------------------------------------
# Offsets measured at two codes give the step, and the code that cancels the
# offset is rounded and clipped to the DAC's range.
proc measure::trim_code {code_a offset_a code_b offset_b {lowest 0} {highest 63}} {
    if {$code_a == $code_b} {
        error "measure: trim search needs two different codes"
    }
    set step [expr {double($offset_b - $offset_a) / ($code_b - $code_a)}]
    if {$step == 0} {
        error "measure: the trim code does not move the offset"
    }
    set code [expr {int(round($code_a - $offset_a / $step))}]
    return [expr {min($highest, max($lowest, $code))}]
}

# The value farthest from zero, with its sign.
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "measure: no values"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "measure: '$value' is not a number"
        }
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}
