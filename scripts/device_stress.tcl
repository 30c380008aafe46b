# ============================================================================
# device_stress.tcl    terminal voltages of kit MOS devices against limits
# ============================================================================
package provide device_stress 1.0

namespace eval device_stress {
    # SkyWater SKY130 PDK documentation, Device Details, Operating Voltages
    # where SPICE models are valid. Forward and reverse are body-to-junction
    # voltages in the sense that biases the junction that way, so they read
    # the same for nfets and pfets.
    variable limits {
        sky130_fd_pr__nfet_01v8      {type n class 1v8 vds  1.95 vgs 1.95 forward 0.3 reverse 1.95}
        sky130_fd_pr__nfet_01v8_lvt  {type n class 1v8 vds  1.95 vgs 1.95 forward 0.3 reverse 1.95}
        sky130_fd_pr__pfet_01v8      {type p class 1v8 vds  1.95 vgs 1.95 forward 0.3 reverse 1.95}
        sky130_fd_pr__pfet_01v8_lvt  {type p class 1v8 vds  1.95 vgs 1.95 forward 0.3 reverse 1.95}
        sky130_fd_pr__pfet_01v8_hvt  {type p class 1v8 vds  1.95 vgs 1.95 forward 0.3 reverse 1.95}
        sky130_fd_pr__nfet_g5v0d10v5 {type n class 5v0 vds 11.0  vgs 5.5  forward 0.0 reverse 5.5}
        sky130_fd_pr__pfet_g5v0d10v5 {type p class 5v0 vds 11.0  vgs 5.5  forward 0.0 reverse 5.5}
    }

    # kit passives, which carry no MOS limit
    variable passives {sky130_fd_pr__cap_mim_m3_* sky130_fd_pr__res_*}

    variable checks {gs gd ds bs_forward bs_reverse bd_forward bd_reverse}
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
# Every .subckt of the text as name -> {ports body}, with continuation lines
# joined, comments dropped and everything in lower case, as ngspice names
# its nodes.
proc device_stress::subcircuits {text} {
    set text [string tolower [regsub -all {\n[ \t]*\+} $text " "]]
    set found {}
    set name {}
    foreach line [split $text "\n"] {
        set line [regsub {[ \t]+[$;].*$} $line ""]
        set line [string trim [regsub -all {[ \t]*=[ \t]*} $line "="]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$name ne {}} {
                error "device_stress: .subckt [lindex $words 1] inside .subckt $name"
            }
            set name [lindex $words 1]
            set ports [lsearch -all -inline -not [lrange $words 2 end] *=*]
            set body {}
        } elseif {$first eq ".ends"} {
            if {$name eq {}} {
                error "device_stress: .ends outside a subcircuit"
            }
            dict set found $name [list $ports $body]
            set name {}
        } elseif {$name ne {}} {
            lappend body $line
        }
    }
    if {$name ne {}} {
        error "device_stress: .subckt $name has no .ends"
    }
    return $found
}

# Every kit MOS device under instance PREFIX of subcircuit CELL, as dicts of
# name, model and the top-level nets of d g s b. CONNECTIONS maps the ports of
# CELL to top-level nets. Instances of other subcircuits of the netlist are
# followed. An unknown element, an unknown model, a MOS device with no limits
# or with other than four nodes is an error.
proc device_stress::devices {cells cell prefix connections} {
    variable limits
    variable passives
    if {![dict exists $cells $cell]} {
        error "device_stress: no .subckt $cell in the netlist"
    }
    lassign [dict get $cells $cell] ports body
    foreach port $ports {
        if {![dict exists $connections $port]} {
            error "device_stress: port $port of $prefix ($cell) is not connected"
        }
    }
    set found {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        set element [lindex $words 0]
        set positional [lsearch -all -inline -not $words *=*]
        switch -glob -- $element {
            .param* {
                continue
            }
            x* {
            }
            c* - r* - l* {
                if {[llength $positional] < 4} {
                    error "device_stress: unparsed line '$line' in $cell"
                }
                continue
            }
            default {
                error "device_stress: unparsed line '$line' in $cell"
            }
        }
        if {[llength $positional] < 3} {
            error "device_stress: unparsed line '$line' in $cell"
        }
        set model [lindex $positional end]
        set nodes {}
        foreach node [lrange $positional 1 end-1] {
            if {$node in $ports} {
                lappend nodes [dict get $connections $node]
            } elseif {$node in {0 gnd}} {
                lappend nodes vss
            } else {
                lappend nodes $prefix.$node
            }
        }
        if {[regexp {^sky130_fd_pr__[np]fet_} $model]} {
            if {![dict exists $limits $model]} {
                error "device_stress: no voltage limits for $model ($prefix.$element)"
            }
            if {[llength $nodes] != 4} {
                error "device_stress: $prefix.$element has [llength $nodes] nodes, not d g s b"
            }
            lappend found [dict create name $prefix.$element model $model nodes $nodes]
        } elseif {[dict exists $cells $model]} {
            set inner [lindex [dict get $cells $model] 0]
            if {[llength $inner] != [llength $nodes]} {
                error "device_stress: $prefix.$element gives [llength $nodes] nodes to $model of [llength $inner] ports"
            }
            set map {}
            foreach port $inner node $nodes {
                dict set map $port $node
            }
            lappend found {*}[devices $cells $model $prefix.$element $map]
        } else {
            set known 0
            foreach pattern $passives {
                if {[string match $pattern $model]} {
                    set known 1
                }
            }
            if {!$known} {
                error "device_stress: unknown device model $model ($prefix.$element)"
            }
        }
    }
    return $found
}

# Top-level instance line of CELL, its ports connected by name from TABLE.
proc device_stress::instance_line {cells instance cell table} {
    if {![dict exists $cells $cell]} {
        error "device_stress: no .subckt $cell in the netlist"
    }
    set nets {}
    foreach port [lindex [dict get $cells $cell] 0] {
        if {![dict exists $table $port]} {
            error "device_stress: unknown port $port of $cell"
        }
        lappend nets [dict get $table $port]
    }
    return "$instance [join $nets] $cell"
}

# The ports of CELL, each mapped to its net in TABLE.
proc device_stress::connections {cells cell table} {
    set map {}
    foreach port [lindex [dict get $cells $cell] 0] {
        dict set map $port [dict get $table $port]
    }
    return $map
}

# ----------------------------------------------------------------------------
# Ranges of node differences
# ----------------------------------------------------------------------------
# Every node pair that the checks of DEVICES need, once each, as "a b" for
# v(a) - v(b).
proc device_stress::pairs {devices} {
    set found {}
    foreach device $devices {
        lassign [dict get $device nodes] drain gate source body
        foreach {a b} [list $gate $source $gate $drain $drain $source $body $source $body $drain $gate $body] {
            dict set found [list $a $b] {}
        }
    }
    return [dict keys $found]
}

# Control lines that print the largest and smallest of each pair's
# difference over the whole transient as "range k: high low". Every pair
# gets vectors of its own, because a failed let keeps the old value of a
# vector and a reused name would then print the previous pair.
proc device_stress::range_commands {pairs} {
    set lines {}
    set index 0
    foreach pair $pairs {
        lassign $pair a b
        lappend lines "let range_high_$index = vecmax(v($a) - v($b))"
        lappend lines "let range_low_$index = vecmin(v($a) - v($b))"
        lappend lines "echo \"range $index: \$&range_high_$index \$&range_low_$index\""
        incr index
    }
    return $lines
}

# The ranges printed by those lines, as pair -> {high low}. A missing,
# repeated or unparsed line is an error.
proc device_stress::read_ranges {text pairs} {
    set rows [measure::tagged_rows $text range]
    if {[llength $rows] != [llength $pairs]} {
        error "device_stress: [llength $rows] range lines for [llength $pairs] pairs"
    }
    set ranges {}
    foreach row $rows pair $pairs {
        if {[llength $row] != 3} {
            error "device_stress: range line '$row' is not index, high and low"
        }
        lassign $row - high low
        if {$high < $low} {
            error "device_stress: range of $pair runs from $high down to $low"
        }
        dict set ranges $pair [list $high $low]
    }
    return $ranges
}

# The same ranges from sample lists, net -> samples.
proc device_stress::waveform_ranges {waveforms pairs} {
    set ranges {}
    foreach pair $pairs {
        lassign $pair a b
        foreach net [list $a $b] {
            if {![dict exists $waveforms $net]} {
                error "device_stress: no waveform of $net"
            }
        }
        set first [dict get $waveforms $a]
        set second [dict get $waveforms $b]
        if {[llength $first] != [llength $second] || [llength $first] == 0} {
            error "device_stress: waveforms of $a and $b differ in length"
        }
        set high -1e30
        set low 1e30
        foreach x $first y $second {
            set difference [expr {$x - $y}]
            set high [expr {max($high, $difference)}]
            set low [expr {min($low, $difference)}]
        }
        dict set ranges $pair [list $high $low]
    }
    return $ranges
}

# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------
proc device_stress::range_of {ranges a b} {
    if {![dict exists $ranges [list $a $b]]} {
        error "device_stress: no range of v($a) - v($b)"
    }
    return [dict get $ranges [list $a $b]]
}

# Each check of one device as check -> {voltage limit}, plus gb, the largest
# gate-to-body voltage, which has no limit. Gate to drain is held to the
# gate-to-source limit and the body is judged against both junctions, because
# drain and source are interchangeable.
proc device_stress::device_checks {device ranges} {
    variable limits
    set model [dict get $device model]
    if {![dict exists $limits $model]} {
        error "device_stress: no voltage limits for $model"
    }
    set limit [dict get $limits $model]
    lassign [dict get $device nodes] drain gate source body
    set nfet [expr {[dict get $limit type] eq "n"}]

    # largest magnitudes
    set result {}
    foreach {check a b key} [list gs $gate $source vgs gd $gate $drain vgs ds $drain $source vds] {
        lassign [range_of $ranges $a $b] high low
        dict set result $check [list [expr {max($high, -$low)}] [dict get $limit $key]]
    }

    # body junctions, forward when the body of an nfet is above the junction
    foreach {check junction} [list bs $source bd $drain] {
        lassign [range_of $ranges $body $junction] high low
        if {$nfet} {
            set forward $high
            set reverse [expr {-$low}]
        } else {
            set forward [expr {-$low}]
            set reverse $high
        }
        dict set result ${check}_forward [list $forward [dict get $limit forward]]
        dict set result ${check}_reverse [list $reverse [dict get $limit reverse]]
    }

    lassign [range_of $ranges $gate $body] high low
    dict set result gb [list [expr {max($high, -$low)}] {}]
    return $result
}

# Judges every device. Returns a dict of the figures (vmax_v, body_reverse_v
# and body_forward_v over the 1.8 V devices, margin_v over all), the worst
# device and check with its voltage and limit, the largest gate-to-body
# voltage and its device, and the checks of every device in order.
proc device_stress::judge {devices ranges} {
    variable limits
    variable checks
    if {[llength $devices] == 0} {
        error "device_stress: no devices to judge"
    }
    set vmax {}
    set reverse {}
    set forward {}
    set margin {}
    set body_margin {}
    set gate_body {}
    set rows {}
    foreach device $devices {
        set name [dict get $device name]
        set result [device_checks $device $ranges]
        lappend rows $name $result
        set low_voltage [expr {[dict get $limits [dict get $device model] class] eq "1v8"}]
        foreach check $checks {
            lassign [dict get $result $check] voltage limit
            # The terminal pairs make the row. The junctions are kept apart,
            # because the kit states them as a range of model validity.
            set left [expr {$limit - $voltage}]
            set slot [expr {[string match b* $check] ? "body_margin" : "margin"}]
            if {[set $slot] eq {} || $left < [lindex [set $slot] 0]} {
                set $slot [list $left $name $check $voltage $limit]
            }
            if {!$low_voltage} {
                continue
            }
            switch -glob -- $check {
                *_forward {set slot forward}
                *_reverse {set slot reverse}
                default   {set slot vmax}
            }
            if {[set $slot] eq {} || $voltage > [lindex [set $slot] 0]} {
                set $slot [list $voltage $name $check]
            }
        }
        set voltage [lindex [dict get $result gb] 0]
        if {$gate_body eq {} || $voltage > [lindex $gate_body 0]} {
            set gate_body [list $voltage $name]
        }
    }
    if {$vmax eq {}} {
        error "device_stress: no 1.8 V device among the devices"
    }
    return [dict create \
        vmax_v         [lindex $vmax 0] \
        body_reverse_v [lindex $reverse 0] \
        body_forward_v [lindex $forward 0] \
        margin_v       [lindex $margin 0] \
        body_margin_v  [lindex $body_margin 0] \
        body_worst     [lrange $body_margin 1 end] \
        vmax           $vmax \
        body_reverse   $reverse \
        body_forward   $forward \
        worst          [lrange $margin 1 end] \
        gate_body      $gate_body \
        rows           $rows]
}
