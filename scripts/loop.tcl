# ============================================================================
# loop.tcl    loop gain by double injection, and its phase margin
# ============================================================================
package provide loop 1.0

namespace eval loop {}

# ----------------------------------------------------------------------------
# Complex arithmetic on {re im} pairs
# ----------------------------------------------------------------------------
proc loop::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc loop::sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc loop::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc loop::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set scale [expr {$br * $br + $bi * $bi}]
    if {$scale == 0} {
        error "loop: division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $scale}] [expr {($ai * $br - $ar * $bi) / $scale}]
}

proc loop::magnitude {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
# Rows of ngspice's wrdata with complex vectors under wr_singlescale: the
# frequency, then re im of each vector.
proc loop::read_complex {path count} {
    if {![file readable $path]} {
        error "loop: no file $path"
    }
    set handle [open $path r]
    set rows {}
    while {[gets $handle line] >= 0} {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 2 * $count + 1} {
            close $handle
            error "loop: unparsed line '$line' in $path"
        }
        foreach word $line {
            if {![string is double -strict $word]} {
                close $handle
                error "loop: unparsed line '$line' in $path"
            }
        }
        set row [list [lindex $line 0]]
        for {set i 0} {$i < $count} {incr i} {
            lappend row [lrange $line [expr {2 * $i + 1}] [expr {2 * $i + 2}]]
        }
        lappend rows $row
    }
    close $handle
    if {[llength $rows] < 10} {
        error "loop: $path has [llength $rows] frequencies"
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Double injection
# ----------------------------------------------------------------------------
# Voltage ratio tv = -v(return)/v(forward) and current ratio ti give the loop
# gain T = (tv ti - 1)/(tv + ti + 2), exact for any loading at the break.
proc loop::middlebrook {tv ti} {
    set numerator [sub [mul $tv $ti] {1 0}]
    set denominator [add [add $tv $ti] {2 0}]
    div $numerator $denominator
}

# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------
# Returns {unity_frequency margin_degrees}. The loop must be negative
# feedback at the lowest frequency and cross unity gain once going down.
proc loop::margin {frequencies gains} {
    set pi [expr {acos(-1)}]
    set first [lindex $gains 0]
    if {[magnitude $first] <= 1} {
        error "loop: gain is below unity at the lowest frequency"
    }
    if {[lindex $first 0] <= 0} {
        error "loop: loop gain is not negative feedback at the lowest frequency"
    }
    set phases {}
    set previous 0.0
    foreach gain $gains {
        set phase [expr {atan2([lindex $gain 1], [lindex $gain 0]) * 180.0 / $pi}]
        while {$phase - $previous > 180} {
            set phase [expr {$phase - 360}]
        }
        while {$phase - $previous < -180} {
            set phase [expr {$phase + 360}]
        }
        lappend phases $phase
        set previous $phase
    }
    set count [llength $frequencies]
    for {set i 1} {$i < $count} {incr i} {
        set m0 [magnitude [lindex $gains [expr {$i - 1}]]]
        set m1 [magnitude [lindex $gains $i]]
        if {$m0 > 1 && $m1 <= 1} {
            set f0 [lindex $frequencies [expr {$i - 1}]]
            set f1 [lindex $frequencies $i]
            set share [expr {log($m0) / (log($m0) - log($m1))}]
            set unity [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
            set p0 [lindex $phases [expr {$i - 1}]]
            set p1 [lindex $phases $i]
            set phase [expr {$p0 + $share * ($p1 - $p0)}]
            return [list $unity [expr {180.0 + $phase}]]
        }
    }
    error "loop: loop gain never falls to unity"
}

# Loop gain over frequency from the voltage run (return, forward) and the
# current run (through the series source, into the forward side).
proc loop::from_runs {voltage current} {
    if {[llength $voltage] != [llength $current]} {
        error "loop: the two injection runs differ in length"
    }
    set frequencies {}
    set gains {}
    foreach vrow $voltage irow $current {
        lassign $vrow frequency return forward
        lassign $irow - through into
        set tv [div [sub {0 0} $return] $forward]
        set ti [div $through $into]
        lappend frequencies $frequency
        lappend gains [middlebrook $tv $ti]
    }
    return [list $frequencies $gains]
}
