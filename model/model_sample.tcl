# ============================================================================
# model_sample.tcl    charge that S_x leaves on the summing-node islands
# ============================================================================
package provide model_sample 1.0

namespace eval model_sample {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable level 0.4
    # the sampler's own wire estimate on each summing node, which the
    # amplifier capacitance of the hold side already holds
    variable wire 15e-15
}

# ----------------------------------------------------------------------------
# Sampling gain
# ----------------------------------------------------------------------------
# ROWS are, for each DC level, {plate_p plate_n x_p x_n bot_p bot_n}: the
# plates just before phi1e falls, then the summing nodes and plates once
# the islands float and before S_in opens. Read later, the plates that S_in
# drags would move the islands by tens of mV, and the island charge would
# then hang on the exact island capacitance. CAPACITANCES is a dict with cs_p cs_n cf_p cf_n cp_p
# cp_n. The island difference referred to Cs is the level that the hold
# stage sees, and its slope against the plate difference, less one, is the
# gain error of sampling.
proc model_sample::island_level {row capacitances reference} {
    lassign $row plate_p plate_n x_p x_n bot_p bot_n
    set charge_p [expr {[dict get $capacitances cs_p] * ($x_p - $bot_p)
        + [dict get $capacitances cp_p] * $x_p + [dict get $capacitances cf_p] * ($x_p - $reference)}]
    set charge_n [expr {[dict get $capacitances cs_n] * ($x_n - $bot_n)
        + [dict get $capacitances cp_n] * $x_n + [dict get $capacitances cf_n] * ($x_n - $reference)}]
    set cs [expr {0.5 * ([dict get $capacitances cs_p] + [dict get $capacitances cs_n])}]
    return [expr {-($charge_p - $charge_n) / $cs}]
}

proc model_sample::gain_error {rows capacitances reference} {
    if {[llength $rows] != 2} {
        error "model_sample: two levels needed, got [llength $rows]"
    }
    foreach row $rows {
        if {[llength $row] != 6} {
            error "model_sample: row '$row' does not hold six levels"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "model_sample: unparsed level '$value'"
            }
        }
    }
    lassign $rows low high
    set plates [expr {([lindex $high 0] - [lindex $high 1]) - ([lindex $low 0] - [lindex $low 1])}]
    if {$plates <= 0} {
        error "model_sample: plate difference does not rise with the level"
    }
    set islands [expr {[island_level $high $capacitances $reference] - [island_level $low $capacitances $reference]}]
    return [expr {$islands / $plates - 1.0}]
}

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
# One session, one period at each level. HOLD is the dict of model_hold.
proc model_sample::run {hold} {
    variable root
    variable level
    variable wire
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "model_sample: $name is not set"
        }
    }
    set folder [file join $env(SIGNOFF_DIR) sample]
    file mkdir $folder
    set deck [file join $folder model_sample.sp]
    set handle [open $deck w]
    puts $handle "* channel 0 sampled at a DC level"
    foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] {
        puts $handle ".include \"$path\""
    }
    set text [measure::read_file [file join $root benches model_sample.spice]]
    set text [string map [list ".include clocks.spice" ".include \"[file join $root benches clocks.spice]\""] $text]
    puts $handle $text
    foreach side {p n} {
        set load [expr {[dict get $hold cp_$side] - $wire}]
        if {$load <= 0} {
            error "model_sample: summing node capacitance [dict get $hold cp_$side] is below the wire estimate"
        }
        puts $handle ".param cx_$side = $load"
    }
    puts $handle ".end"
    close $handle

    set session [spice_pipe::open_session $deck [file join $folder model_sample.log]]
    set rows {}
    foreach value [list [expr {-$level}] $level] {
        spice_pipe::command $session "alterparam vlevel = $value"
        spice_pipe::command $session "reset"
        spice_pipe::command $session "tran 0.05n 295.5n"
        set row {}
        foreach {node time} {xsampler.bot_p 293.5n xsampler.bot_n 293.5n x_p 295.2n x_n 295.2n xsampler.bot_p 295.2n xsampler.bot_n 295.2n} {
            set reply [spice_pipe::command $session "meas tran level find v($node) at=$time"]
            lappend row [spice_pipe::value $reply level]
        }
        lappend rows $row
    }
    spice_pipe::close_session $session
    return [gain_error $rows $hold 0.9]
}
