#!/usr/bin/env tclsh
# ============================================================================
# merge_fingers.tcl    extracted fingers merged into schematic devices
# ============================================================================
# Usage (from the repository root):
#   tclsh scripts/merge_fingers.tcl SCHEMATIC EXTRACTED MERGED
#
# EXTRACTED must carry the schematic's net names, as `signoff extract`
# writes them.

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc read_text {path} {
    if {[catch {measure::read_file $path} text]} {
        fail "cannot read $path"
    }
    return $text
}

proc number {value} {
    return [format %.6g $value]
}

# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------
# Lines with continuations joined, comments dropped, each with its line
# number for the messages.
proc card_lines {path} {
    set cards {}
    set number 0
    foreach line [split [read_text $path] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                fail "$path:$number: continuation with nothing before it"
            }
            lassign [lindex $cards end] first text
            lset cards end [list $first "$text [string range $line 1 end]"]
            continue
        }
        lappend cards [list $number $line]
    }
    return $cards
}

# The subcircuits of a file as a dict of name to {ports cards}
proc subcircuits {path} {
    set found [dict create]
    set current ""
    foreach card [card_lines $path] {
        lassign $card number text
        set words [regexp -all -inline {\S+} $text]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$current ne ""} {
                fail "$path:$number: .subckt inside $current"
            }
            set current [lindex $words 1]
            if {$current eq ""} {
                fail "$path:$number: .subckt without a name"
            }
            dict set found $current [list [lrange $words 2 end] {}]
        } elseif {$keyword eq ".ends"} {
            if {$current eq ""} {
                fail "$path:$number: .ends outside a subcircuit"
            }
            set current ""
        } elseif {$current ne ""} {
            lassign [dict get $found $current] ports cards
            lappend cards $card
            dict set found $current [list $ports $cards]
        } elseif {$keyword ni {.end}} {
            fail "$path:$number: unexpected line outside a subcircuit: $text"
        }
    }
    if {$current ne ""} {
        fail "$path: subcircuit $current has no .ends"
    }
    return $found
}

# An X card split into name, nets, model and parameters, or an error
proc split_instance {where text} {
    set words [regexp -all -inline {\S+} $text]
    set first [lsearch -glob $words *=*]
    if {$first < 0} {
        set first [llength $words]
    }
    set terminals [lrange $words 1 $first-1]
    if {[llength $terminals] < 2} {
        fail "$where: no nets and model in: $text"
    }
    set parameters [dict create]
    foreach word [lrange $words $first end] {
        if {![regexp {^([A-Za-z_]\w*)=(.+)$} $word -> key value] || ![string is double -strict $value]} {
            fail "$where: unreadable parameter '$word' in: $text"
        }
        dict set parameters [string tolower $key] $value
    }
    return [list [lindex $words 0] [lrange $terminals 0 end-1] [lindex $terminals end] $parameters]
}

proc is_transistor {nets model} {
    return [expr {[llength $nets] == 4 && [string match -nocase *fet* $model]}]
}

proc parameter {where parameters key default} {
    if {[dict exists $parameters $key]} {
        return [dict get $parameters $key]
    }
    if {$default eq ""} {
        fail "$where: no $key"
    }
    return $default
}

# Devices with the same group key are in parallel
proc group_key {model length gate bulk drain source} {
    return [list [string tolower $model] [number $length] $gate $bulk [lsort [list $drain $source]]]
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
if {$argc != 3} {
    fail "usage: tclsh scripts/merge_fingers.tcl SCHEMATIC EXTRACTED MERGED"
}
lassign $argv schematic_file extracted_file merged_file

set extracted_cells [subcircuits $extracted_file]
if {[dict size $extracted_cells] != 1} {
    fail "$extracted_file: expected one subcircuit, found [dict size $extracted_cells]"
}
set cell [lindex [dict keys $extracted_cells] 0]
lassign [dict get $extracted_cells $cell] extracted_ports extracted_cards

set schematic_cells [subcircuits $schematic_file]
if {![dict exists $schematic_cells $cell]} {
    fail "$schematic_file: no subcircuit $cell"
}
lassign [dict get $schematic_cells $cell] ports schematic_cards
if {$extracted_ports ne $ports} {
    fail "ports of $cell differ: extracted '$extracted_ports', schematic '$ports'"
}

# ----------------------------------------------------------------------------
# Schematic devices
# ----------------------------------------------------------------------------
set groups [dict create]
set names {}
foreach card $schematic_cards {
    lassign $card number text
    set where "$schematic_file:$number"
    if {[string tolower [string index $text 0]] ne "x"} {
        fail "$where: only kit devices are expected in $cell: $text"
    }
    lassign [split_instance $where $text] name nets model parameters
    if {![is_transistor $nets $model]} {
        continue
    }
    lassign $nets drain gate source bulk
    set device [dict create name $name drain $drain gate $gate source $source bulk $bulk model $model \
        w [parameter $where $parameters w ""] l [parameter $where $parameters l ""] \
        nf [parameter $where $parameters nf 1] m [parameter $where $parameters m 1] \
        mult [parameter $where $parameters mult 1]]
    dict lappend groups [group_key $model [dict get $device l] $gate $bulk $drain $source] $device
    lappend names [string tolower $name]
}

# ----------------------------------------------------------------------------
# Extracted fingers and kept elements
# ----------------------------------------------------------------------------
set fingers [dict create]
set kept {}
set finger_count 0
set capacitor_count 0
set other_count 0
foreach card $extracted_cards {
    lassign $card number text
    set where "$extracted_file:$number"
    set letter [string tolower [string index $text 0]]
    if {$letter eq "c"} {
        set words [regexp -all -inline {\S+} $text]
        if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
            fail "$where: unreadable capacitor: $text"
        }
        lappend kept $text
        incr capacitor_count
        continue
    }
    if {$letter ne "x"} {
        fail "$where: unexpected element in a capacitance-only extraction: $text"
    }
    lassign [split_instance $where $text] name nets model parameters
    if {![is_transistor $nets $model]} {
        if {[llength $nets] != 2 || ![string match -nocase *cap* $model] || ![dict size $parameters]} {
            fail "$where: neither a transistor nor a capacitor: $text"
        }
        lappend kept $text
        lappend names [string tolower $name]
        incr other_count
        continue
    }
    lassign $nets drain gate source bulk
    set finger [dict create name $name text $text drain $drain source $source nets $nets \
        w [parameter $where $parameters w ""] nf [parameter $where $parameters nf 1]]
    foreach key {l ad as pd ps} {
        dict set finger $key [parameter $where $parameters $key ""]
    }
    dict lappend fingers [group_key $model [dict get $finger l] $gate $bulk $drain $source] $finger
    incr finger_count
}

# ----------------------------------------------------------------------------
# Merge
# ----------------------------------------------------------------------------
# A device written with m shares the group's junctions by its width and
# carries them for one of its copies, since m multiplies them again.
set merged {}
dict for {key devices} $groups {
    set device_names [lmap device $devices {dict get $device name}]
    if {![dict exists $fingers $key]} {
        fail "schematic device [join $device_names {, }] of $cell has no finger in the layout"
    }
    set parts [dict get $fingers $key]
    dict unset fingers $key

    set layout_width 0.0
    set layout_fingers 0
    foreach finger $parts {
        set layout_width [expr {$layout_width + [dict get $finger w]}]
        incr layout_fingers [expr {round([dict get $finger nf])}]
    }
    set schematic_width 0.0
    set schematic_fingers 0
    foreach device $devices {
        set copies [dict get $device m]
        set schematic_width [expr {$schematic_width + [dict get $device w] * $copies}]
        incr schematic_fingers [expr {round([dict get $device nf] * $copies)}]
    }
    if {abs($layout_width - $schematic_width) > 0.01 * $schematic_width} {
        fail "[join $device_names {, }] of $cell: [number $layout_width] um drawn against [number $schematic_width] um"
    }
    if {$layout_fingers != $schematic_fingers} {
        fail "[join $device_names {, }] of $cell: $layout_fingers fingers drawn against $schematic_fingers"
    }

    foreach device $devices {
        set drain [dict get $device drain]
        set source [dict get $device source]
        set copies [dict get $device m]
        set share [expr {[dict get $device w] * $copies / $schematic_width}]
        set sums [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]
        foreach finger $parts {
            if {[dict get $finger drain] eq $drain} {
                set pair {ad as pd ps}
            } else {
                set pair {as ad ps pd}
            }
            foreach key {ad as pd ps} from $pair {
                dict set sums $key [expr {[dict get $sums $key] + [dict get $finger $from]}]
            }
        }
        set line [format "%-8s %s %s %s %s %s w=%s l=%s nf=%s" [dict get $device name] \
            $drain [dict get $device gate] $source [dict get $device bulk] [dict get $device model] \
            [number [expr {$layout_width * $share / $copies}]] [number [dict get $device l]] \
            [number [dict get $device nf]]]
        foreach key {ad as pd ps} {
            append line " $key=[number [expr {[dict get $sums $key] * $share / $copies}]]"
        }
        if {[dict get $device mult] != 1} {
            append line " mult=[number [dict get $device mult]]"
        }
        if {$copies != 1} {
            append line " m=[number $copies]"
        }
        lappend merged $line
    }
}

# A shorted dummy (drain, gate and source on one net) is kept as extracted,
# because Magic can give it the diffusion area of the whole net. Any other
# leftover is a mismatch.
set dummy_count 0
dict for {key parts} $fingers {
    foreach finger $parts {
        if {[llength [lsort -unique [lrange [dict get $finger nets] 0 2]]] == 1} {
            lappend kept [dict get $finger text]
            lappend names [string tolower [dict get $finger name]]
            incr dummy_count
        } else {
            fail "layout device [dict get $finger name] ([dict get $finger nets]) of $cell matches no schematic device"
        }
    }
}
if {[llength [lsort -unique $names]] != [llength $names]} {
    fail "instance names of the schematic and the kept elements clash"
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
set text "* $cell, fingers merged by scripts/merge_fingers.tcl (generated, do not edit)\n"
append text "* from $extracted_file and $schematic_file\n"
append text ".subckt $cell $ports\n"
append text [join $merged "\n"] "\n"
append text [join $kept "\n"] "\n"
append text ".ends $cell\n"

file mkdir [file dirname $merged_file]
set channel [open $merged_file.part w]
puts -nonewline $channel $text
close $channel
file rename -force $merged_file.part $merged_file

puts "merge_fingers: $cell: $finger_count fingers into [llength $merged] devices,\
    $dummy_count shorted dummies, $capacitor_count wire capacitances and $other_count capacitor devices kept"
