# ============================================================================
# model_path.tcl    track-path tables of the model from the transistors
# ============================================================================
package provide model_path 1.0

namespace eval model_path {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable frequency 2.2998e6
    variable nodes {in mux plate}
}

# ----------------------------------------------------------------------------
# Admittance to resistances and capacitances
# ----------------------------------------------------------------------------
# COLUMNS holds, for a drive on each node in turn (in, mux, plate), the
# complex current into each node {re im re im re im}. The switch between two
# nodes is the negated real part of their transfer admittance, and a node's
# capacitance to ground is the imaginary part of its row sum over omega.
proc model_path::node_values {columns frequency} {
    if {[llength $columns] != 3} {
        error "model_path: [llength $columns] drives, expected 3"
    }
    foreach column $columns {
        if {[llength $column] != 6} {
            error "model_path: column '$column' does not hold three complex currents"
        }
        foreach value $column {
            if {![string is double -strict $value]} {
                error "model_path: unparsed current '$value'"
            }
        }
    }
    set omega [expr {2.0 * acos(-1) * $frequency}]

    # entry (row, drive)
    set re {}
    set im {}
    for {set row 0} {$row < 3} {incr row} {
        set re_row {}
        set im_row {}
        for {set drive 0} {$drive < 3} {incr drive} {
            lappend re_row [lindex $columns $drive [expr {2 * $row}]]
            lappend im_row [lindex $columns $drive [expr {2 * $row + 1}]]
        }
        lappend re $re_row
        lappend im $im_row
    }

    set g_mux   [expr {-0.5 * ([lindex $re 0 1] + [lindex $re 1 0])}]
    set g_plate [expr {-0.5 * ([lindex $re 1 2] + [lindex $re 2 1])}]
    if {$g_mux <= 0 || $g_plate <= 0} {
        error "model_path: switch conductance $g_mux, $g_plate is not positive"
    }
    set result [list [expr {1.0 / $g_mux}] [expr {1.0 / $g_plate}]]
    for {set row 0} {$row < 3} {incr row} {
        set sum 0.0
        foreach value [lindex $im $row] {
            set sum [expr {$sum + $value}]
        }
        set capacitance [expr {$sum / $omega}]
        if {$capacitance <= 0} {
            error "model_path: capacitance of node $row is $capacitance"
        }
        lappend result $capacitance
    }
    return $result
}

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
# One interactive session: at each level an operating point for the leakage
# into each held node, then one .ac for a drive on each node kind, both
# sides at once.
proc model_path::levels {} {
    set result {}
    for {set index 0} {$index <= 36} {incr index} {
        lappend result [format %.2f [expr {0.05 * $index}]]
    }
    return $result
}

proc model_path::currents {session side} {
    set names {}
    foreach node {in mux plate} {
        lappend names "vhold_${node}_$side"
    }
    return $names
}

proc model_path::run {} {
    variable root
    variable frequency
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "model_path: $name is not set"
        }
    }
    set deck [file join $env(SIGNOFF_DIR) model_path.sp]
    set handle [open $deck w]
    puts $handle "* track path of channel 0 with held nodes"
    foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join $root benches model_path.spice]] {
        if {![file readable $path]} {
            error "model_path: no file $path"
        }
        puts $handle ".include \"$path\""
    }
    puts $handle ".end"
    close $handle

    set session [spice_pipe::open_session $deck [file join $env(SIGNOFF_DIR) model_path.log]]
    set tables [dict create p {} n {}]
    foreach level [levels] {
        foreach side {p n} {
            foreach node {in mux plate} {
                spice_pipe::command $session "alter @vhold_${node}_$side\[dc\] = $level"
            }
        }

        # leakage into each node at this level
        spice_pipe::command $session "op"
        set leakage [dict create p {} n {}]
        foreach side {p n} {
            foreach node {in mux plate} {
                spice_pipe::command $session "let leak = -i(vhold_${node}_$side)"
                dict lappend leakage $side [spice_pipe::value [spice_pipe::command $session "print leak"] leak]
            }
        }

        # one drive at a time
        set columns [dict create p {} n {}]
        foreach drive {in mux plate} {
            foreach side {p n} {
                spice_pipe::command $session "alter @vhold_${drive}_$side\[acmag\] = 1"
            }
            spice_pipe::command $session "ac lin 1 $frequency $frequency"
            foreach side {p n} {
                set column {}
                foreach node {in mux plate} {
                    set current "i(vhold_${node}_$side)"
                    spice_pipe::command $session "let yre = -real($current)\nlet yim = -imag($current)"
                    lappend column [spice_pipe::value [spice_pipe::command $session "print yre"] yre] \
                        [spice_pipe::value [spice_pipe::command $session "print yim"] yim]
                }
                dict lappend columns $side $column
            }
            foreach side {p n} {
                spice_pipe::command $session "alter @vhold_${drive}_$side\[acmag\] = 0"
            }
            spice_pipe::command $session "destroy all"
        }

        foreach side {p n} {
            set row [concat $level [node_values [dict get $columns $side] $frequency] [dict get $leakage $side]]
            dict lappend tables $side $row
        }
    }
    spice_pipe::close_session $session
    return $tables
}
