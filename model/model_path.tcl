# ============================================================================
# model_path.tcl    track-path tables of the model from the transistors
# ============================================================================
package provide model_path 1.0

namespace eval model_path {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable frequency 2.2998e6
    variable nodes {in mux plate}
    variable boosts {mux_p mux_n in_p in_n}
    variable period 200e-9
    variable repeats 1
    variable lead 1
    variable read_time 190e-9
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

    # A switch that is off at the level reads a conductance within 1 uS of
    # zero, either sign, and is taken as 1 GOhm; anything more negative is
    # an error.
    set result {}
    foreach g [list [expr {-0.5 * ([lindex $re 0 1] + [lindex $re 1 0])}] \
                    [expr {-0.5 * ([lindex $re 1 2] + [lindex $re 2 1])}]] {
        if {$g < -1e-6} {
            error "model_path: switch conductance $g is negative"
        }
        lappend result [expr {1.0 / max($g, 1e-9)}]
    }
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

# ----------------------------------------------------------------------------
# Bootstrap charge per level
# ----------------------------------------------------------------------------
# Each level holds for REPEATS periods after LEAD periods at the first level,
# and steps 10 ns into the hold that starts its first one, so the input has
# settled long before the track.
proc model_path::level_source {levels period repeats lead} {
    set points {}
    set previous [lindex $levels 0]
    set index 0
    foreach level $levels {
        set start [expr {($lead + $index * $repeats) * $period + 10e-9}]
        lappend points [format "%.4e %s" $start $previous] [format "%.4e %s" [expr {$start + 1e-9}] $level]
        set previous $level
        incr index
    }
    return "vlevel level_src 0 pwl(0 [lindex $levels 0] [join $points { }])"
}

# TEXT is the single-scale wrdata of the boost vectors, one column each in
# the order of the boosts variable after time. Each is read at READ_TIME
# into the last period of its level by linear interpolation and must lie
# within 0.5 to 1 times SUPPLY.
proc model_path::boost_table {text levels period repeats lead read_time supply} {
    variable boosts
    if {![string is double -strict $supply] || $supply <= 0} {
        error "model_path: supply '$supply' is not a voltage"
    }
    set columns [expr {[llength $boosts] + 1}]
    set rows {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != $columns} {
            error "model_path: boost line '$line' does not hold $columns numbers"
        }
        foreach value $line {
            if {![string is double -strict $value] || [catch {expr {abs($value) < 1e30}} finite] || !$finite} {
                error "model_path: unparsed boost value '$value'"
            }
        }
        if {[llength $rows] && [lindex $line 0] <= [lindex $rows end 0]} {
            error "model_path: boost time does not rise at [lindex $line 0]"
        }
        lappend rows $line
    }

    set table [dict create]
    set row 0
    set index 0
    foreach level $levels {
        set time [expr {($lead + ($index + 1) * $repeats - 1) * $period + $read_time}]
        while {$row + 1 < [llength $rows] && [lindex $rows [expr {$row + 1}] 0] < $time} {
            incr row
        }
        if {$row + 1 >= [llength $rows] || [lindex $rows $row 0] > $time} {
            error "model_path: no boost record at [format %.4g $time] s for level $level"
        }
        set before [lindex $rows $row]
        set after [lindex $rows [expr {$row + 1}]]
        set weight [expr {($time - [lindex $before 0]) / ([lindex $after 0] - [lindex $before 0])}]
        set column 1
        foreach name $boosts {
            set value [expr {[lindex $before $column] + $weight * ([lindex $after $column] - [lindex $before $column])}]
            if {$value < 0.5 * $supply || $value > $supply} {
                error "model_path: boost of $name at $level V is $value V, outside 0.5 to 1 times $supply V"
            }
            dict lappend table $name $value
            incr column
        }
        incr index
    }
    return $table
}

proc model_path::write_deck {name title files {lines {}}} {
    global env
    set deck [file join $env(SIGNOFF_DIR) $name.sp]
    set handle [open $deck w]
    puts $handle "* $title"
    puts $handle "* written by model/model_path.tcl"
    foreach path $files {
        if {![file readable $path]} {
            error "model_path: no file $path"
        }
        puts $handle ".include \"$path\""
    }
    foreach line $lines {
        puts $handle $line
    }
    puts $handle ".end"
    close $handle
    return $deck
}

# One clocked transient of the same path, the capacitor voltages written out
# and read back per level. The charge left on a capacitor after turn-on
# depends on the level of the period before (up to 80 mV on S_in after a
# step of 1.75 V at tt). The levels rise in steps of 0.05 V, one period
# each after one lead period at 0 V: read in the first period of each level,
# the boosts were within 1 mV of those read in a second one (ss, levels 0.2
# to 1.8 V, a two-period boost run on the copy with the positive S_in
# unboosted for the planted fault, all four boosts), which halves the run.
proc model_path::boost_run {files} {
    variable boosts
    variable period
    variable repeats
    variable lead
    variable read_time
    global env
    set levels [levels]
    set deck [write_deck model_boost "bootstrap charge of channel 0 per level" \
        [concat $files [list [file join $model_path::root benches model_boost.spice]]] \
        [list [level_source $levels $period $repeats $lead]]]
    set record [file join $env(SIGNOFF_DIR) model_boost.txt]
    file delete $record

    set session [spice_pipe::open_session $deck [file join $env(SIGNOFF_DIR) model_boost.log]]
    set stop [expr {($lead + [llength $levels] * $repeats) * $period}]
    spice_pipe::command $session "tran 1n $stop 0 2n"
    spice_pipe::command $session "let boost_mux_p = v(xmux_p0.top) - v(xmux_p0.bot)"
    spice_pipe::command $session "let boost_mux_n = v(xmux_n0.top) - v(xmux_n0.bot)"
    spice_pipe::command $session "let boost_in_p = v(xsampler.cbt_in_p) - v(xsampler.cbb_in_p)"
    spice_pipe::command $session "let boost_in_n = v(xsampler.cbt_in_n) - v(xsampler.cbb_in_n)"
    spice_pipe::command $session "let supply = v(vdd)\[0\]"
    set supply [spice_pipe::value [spice_pipe::command $session "print supply"] supply]
    spice_pipe::command $session "set wr_singlescale"
    spice_pipe::command $session "wrdata $record [join [lmap name $boosts {string cat boost_ $name}] { }]"
    spice_pipe::close_session $session

    if {![file readable $record]} {
        error "model_path: the boost run wrote no $record"
    }
    set table [boost_table [measure::read_file $record] $levels $period $repeats $lead $read_time $supply]
    set index 0
    foreach level $levels {
        puts [format "path boost at %s V: %s" $level \
            [join [lmap name $boosts {format "%s %.4f V" $name [lindex [dict get $table $name] $index]}] ", "]]
        incr index
    }
    return $table
}

# ----------------------------------------------------------------------------
# Held path
# ----------------------------------------------------------------------------
# The gate of an on switch must sit at its bottom plate plus the boost once
# the bench paths hold it. Anything else means that the gate network did
# not turn on in the operating point.
proc model_path::check_gate {name level drive boost} {
    foreach value [list $drive $boost] {
        if {![string is double -strict $value] || [catch {expr {abs($value) < 1e30}} finite] || !$finite} {
            error "model_path: gate of $name at $level V reads '$value'"
        }
    }
    if {abs($drive - $boost) > 5e-3} {
        error "model_path: gate of $name at $level V is [format %.4f $drive] V above its bottom plate, set to [format %.4f $boost] V"
    }
    return $drive
}

# The admittance between the held nodes of each side, one drive at a time,
# as the columns that node_values takes.
proc model_path::drives {session frequency} {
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
    return $columns
}

# The two switch conductances of each side from one drive on the mux node:
# the real branch currents of the channel-input and plate sources. With the
# other nodes held, each is the conductance of the switch between that node
# and the mux node alone, the same entries of the admittance that
# node_values averages with their reciprocals. Returns {p {g_mux g_in} n
# {g_mux g_in}}.
proc model_path::mux_drive {session frequency} {
    foreach side {p n} {
        spice_pipe::command $session "alter @vhold_mux_$side\[acmag\] = 1"
    }
    spice_pipe::command $session "ac lin 1 $frequency $frequency"
    set result [dict create]
    foreach side {p n} {
        set pair {}
        foreach node {in plate} {
            spice_pipe::command $session "let yre = real(i(vhold_${node}_$side))"
            lappend pair [spice_pipe::value [spice_pipe::command $session "print yre"] yre]
        }
        dict set result $side [switch_pair $pair]
    }
    foreach side {p n} {
        spice_pipe::command $session "alter @vhold_mux_$side\[acmag\] = 0"
    }
    spice_pipe::command $session "destroy all"
    return $result
}

# PAIR holds the real branch currents of the channel-input and plate
# sources (ngspice's branch current enters a source at its + node) for 1 V
# on the mux node; the switch conductances are their values, since the
# current that a switch drives from the mux node into a held node leaves
# through that node's source. An off switch reads within 1 uS of zero and
# is taken as 1 nS, as in node_values; anything more negative is an error.
proc model_path::switch_pair {pair} {
    if {[llength $pair] != 2} {
        error "model_path: mux drive gave [llength $pair] currents, expected 2"
    }
    set result {}
    foreach g $pair {
        if {![string is double -strict $g]} {
            error "model_path: unparsed current '$g'"
        }
        if {$g < -1e-6} {
            error "model_path: switch conductance $g is negative"
        }
        lappend result [expr {max($g, 1e-9)}]
    }
    return $result
}

# How far each boosted gate follows its side while the channel input, mux
# node and plate move together: the gate sits at its bottom plate plus the
# boost, less follow times the move since the gate was refreshed, because
# the charge of the boosted node is shared with its fixed capacitance.
# Returns follow per boost name, from the real part of the gate's response.
proc model_path::follow {session frequency gates} {
    foreach side {p n} {
        foreach node {in mux plate} {
            spice_pipe::command $session "alter @vhold_${node}_$side\[acmag\] = 1"
        }
    }
    spice_pipe::command $session "ac lin 1 $frequency $frequency"
    set result {}
    foreach {name gate} $gates {
        spice_pipe::command $session "let gre = real(v($gate))"
        set response [spice_pipe::value [spice_pipe::command $session "print gre"] gre]
        set value [expr {1.0 - $response}]
        if {$value < 0 || $value > 0.5} {
            error "model_path: gate of $name follows its side by [format %.4f $response]"
        }
        dict set result $name $value
    }
    foreach side {p n} {
        foreach node {in mux plate} {
            spice_pipe::command $session "alter @vhold_${node}_$side\[acmag\] = 0"
        }
    }
    spice_pipe::command $session "destroy all"
    return $result
}

# Change of a switch conductance per volt of boost, from its resistance at
# the boost and at the boost raised by DELTA. A switch whose gate does not
# take the boost reads zero; a fall of more than 0.1 % of the conductance is
# an error, because a higher boost never lowers a switch conductance.
proc model_path::boost_slope {name level r r_raised delta} {
    foreach value [list $r $r_raised $delta] {
        if {![string is double -strict $value] || $value <= 0} {
            error "model_path: $name switch at $level V: resistance or step '$value'"
        }
    }
    set slope [expr {(1.0 / $r_raised - 1.0 / $r) / $delta}]
    if {$slope < 0} {
        if {-$slope * $delta > 1e-3 / $r} {
            error "model_path: at $level V a higher boost lowers the $name switch conductance ($slope S/V)"
        }
        set slope 0.0
    }
    return $slope
}

proc model_path::run {} {
    variable root
    variable frequency
    variable boosts
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "model_path: $name is not set"
        }
    }
    set files [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join $root benches model_track_path.spice]]
    set boost [boost_run $files]
    set deck [write_deck model_path "track path of channel 0 with held nodes" \
        [concat $files [list [file join $root benches model_path.spice]]]]

    set session [spice_pipe::open_session $deck [file join $env(SIGNOFF_DIR) model_path.log]]
    set tables [dict create p {} n {}]
    set gate_nodes {mux_p xmux_p0.gate mux_n xmux_n0.gate in_p xsampler.gate_in_p in_n xsampler.gate_in_n}
    # boost step for the conductance change, small against the 0.5 V or
    # more of overdrive
    set delta 0.02
    set index 0
    foreach level [levels] {
        foreach side {p n} {
            foreach node {in mux plate} {
                spice_pipe::command $session "alter @vhold_${node}_$side\[dc\] = $level"
            }
        }
        foreach name $boosts {
            spice_pipe::command $session "alter @vboost_$name\[dc\] = [lindex [dict get $boost $name] $index]"
        }

        # leakage into each node at this level
        spice_pipe::command $session "op"
        foreach name $boosts {gate bottom} {
            xmux_p0.gate      xmux_p0.bot
            xmux_n0.gate      xmux_n0.bot
            xsampler.gate_in_p xsampler.cbb_in_p
            xsampler.gate_in_n xsampler.cbb_in_n
        } {
            spice_pipe::command $session "let drive = v($gate) - v($bottom)"
            check_gate $name $level [spice_pipe::value [spice_pipe::command $session "print drive"] drive] \
                [lindex [dict get $boost $name] $index]
        }
        set leakage [dict create p {} n {}]
        foreach side {p n} {
            foreach node {in mux plate} {
                spice_pipe::command $session "let leak = -i(vhold_${node}_$side)"
                dict lappend leakage $side [spice_pipe::value [spice_pipe::command $session "print leak"] leak]
            }
        }

        set columns [drives $session $frequency]
        # follow of each gate, and the switch conductances with every boost
        # raised by delta, for their change per volt of gate drive
        set follows [follow $session $frequency $gate_nodes]
        foreach name $boosts {
            spice_pipe::command $session "alter @vboost_$name\[dc\] = [expr {[lindex [dict get $boost $name] $index] + $delta}]"
        }
        set raised [mux_drive $session $frequency]
        foreach name $boosts {
            spice_pipe::command $session "alter @vboost_$name\[dc\] = [lindex [dict get $boost $name] $index]"
        }

        foreach side {p n} {
            set values [node_values [dict get $columns $side] $frequency]
            lassign $values r_mux r_in
            # the slope compares the same one-sided entries, the mux drive's
            # column of the first pass against the raised pass
            set column [lindex [dict get $columns $side] 1]
            lassign [lmap g [switch_pair [list [expr {-[lindex $column 0]}] [expr {-[lindex $column 4]}]]] \
                {expr {1.0 / $g}}] r_mux_base r_in_base
            lassign [lmap g [dict get $raised $side] {expr {1.0 / $g}}] r_mux_raised r_in_raised
            set slope_mux [boost_slope mux $level $r_mux_base $r_mux_raised $delta]
            set slope_in  [boost_slope in $level $r_in_base $r_in_raised $delta]
            set row [concat $level $values [dict get $leakage $side] \
                [lindex [dict get $boost mux_$side] $index] [lindex [dict get $boost in_$side] $index] \
                [dict get $follows mux_$side] [dict get $follows in_$side] $slope_mux $slope_in]
            dict lappend tables $side $row
        }
        incr index
    }
    spice_pipe::close_session $session
    return $tables
}
