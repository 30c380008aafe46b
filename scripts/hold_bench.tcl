# ============================================================================
# hold_bench.tcl    decks around the static track and hold states
# ============================================================================
package provide hold_bench 1.0

namespace eval hold_bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc hold_bench::environment {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "hold_bench: $name is not set"
        }
    }
    foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] {
        if {![file readable $path]} {
            error "hold_bench: no file $path"
        }
    }
    return [list $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
}

# ----------------------------------------------------------------------------
# OTA transistors
# ----------------------------------------------------------------------------
# Every kit MOS instance inside .subckt ota, as the ngspice name of its
# inner device, so that a new or renamed transistor is never left unchecked.
proc hold_bench::netlist_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set whole $text
    foreach {- name} [regexp -all -inline -line {^\s*\.include\s+"?([^"\s]+)"?} $text] {
        if {[regexp {/libs\.(ref|tech)/} $name]} {
            continue
        }
        if {[file pathtype $name] ne "absolute"} {
            set name [file join [file dirname $path] $name]
        }
        append whole "\n" [netlist_text $name]
    }
    return $whole
}

proc hold_bench::ota_devices {netlist} {
    set text [netlist_text $netlist]
    set text [regsub -all {\n\+} $text " "]
    set inside 0
    set devices {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0} {
            continue
        }
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "ota"} {
            set inside 1
            continue
        }
        if {$inside && [lindex $words 0] eq ".ends"} {
            break
        }
        if {$inside && [string index [lindex $words 0] 0] eq "x"} {
            lassign [lrange $words 1 3] drain gate source
            foreach word [lrange $words 1 end] {
                if {![regexp {^sky130_fd_pr__[np]fet_\w+$} $word]} {
                    continue
                }
                # A dummy finger of the drawn OTA has drain, gate and
                # source on one net. It carries no signal and has no
                # saturation to check.
                if {$drain eq $gate && $gate eq $source} {
                    continue
                }
                lappend devices "m.xota.[lindex $words 0].m$word"
            }
        }
    }
    if {[llength $devices] < 8} {
        error "hold_bench: found [llength $devices] transistors in .subckt ota of $netlist"
    }
    return $devices
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# Writes NAME.sp with the given parameters, netlist lines and control lines. The control
# block starts with the operating point: the two output offsets from vcm as
# "operating k:" lines and each OTA device's |vds| - |vdsat| as "saturation
# k:" lines. STATE names another copy of the static core.
proc hold_bench::write_deck {name parameters control {lines {}} {state {}}} {
    variable root
    lassign [environment] folder header netlist
    set devices [ota_devices $netlist]
    if {$state eq {}} {
        set state [file join $root benches hold_state.spice]
    }
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "* $name on the static core"
    foreach path [list $header $netlist $state] {
        puts $handle ".include \"$path\""
    }
    foreach {key value} $parameters {
        puts $handle ".param $key = $value"
    }
    foreach line $lines {
        puts $handle $line
    }
    puts $handle ".control"
    puts $handle "set wr_singlescale"
    puts $handle "op"
    puts $handle "let offset_p = v(out_p) - v(vcm)"
    puts $handle "let offset_n = v(out_n) - v(vcm)"
    puts $handle "echo \"operating 0: \$&offset_p\""
    puts $handle "echo \"operating 1: \$&offset_n\""
    set index 0
    foreach device $devices {
        puts $handle "let headroom = abs(@$device\[vds\]) - abs(@$device\[vdsat\])"
        puts $handle "echo \"saturation $index: \$&headroom\""
        puts $handle "echo \"device $index is $device\""
        incr index
    }
    puts $handle $control
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    return $deck
}

proc hold_bench::run {deck} {
    set log [file rootname $deck].log
    set messages [file rootname $deck].err
    # Notes on stderr would land inside printed lines if both streams
    # shared one file, so they are kept apart and both are scanned.
    if {[catch {exec ngspice -b $deck > $log 2> $messages} message]} {
        error "hold_bench: ngspice failed on $deck: $message"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set handle [open $messages r]
    set errors [read $handle]
    close $handle
    foreach line [split "$text\n$errors" "\n"] {
        if {[regexp -nocase {^\s*error|simulation interrupted|no such vector|singular matrix} $line]} {
            error "hold_bench: $deck: $line"
        }
    }
    return $text
}

# ----------------------------------------------------------------------------
# Operating-point check
# ----------------------------------------------------------------------------
# Returns an empty list when both outputs are within 5 mV of vcm and every
# OTA device is saturated, else the reasons.
proc hold_bench::railed {text} {
    set reasons {}
    foreach row [measure::tagged_rows $text operating] {
        lassign $row index offset
        if {abs($offset) > 5e-3} {
            lappend reasons [format "output %d is %.1f mV from vcm" $index [expr {1e3 * $offset}]]
        }
    }
    foreach row [measure::tagged_rows $text saturation] {
        lassign $row index headroom
        if {$headroom < 0} {
            lappend reasons [format "OTA device %d is out of saturation by %.0f mV" $index [expr {-1e3 * $headroom}]]
        }
    }
    return $reasons
}

# Prints the reasons and returns 1 when the operating point is railed, so
# that the caller gives no figure.
proc hold_bench::report_railed {text figure} {
    set reasons [railed $text]
    foreach reason $reasons {
        puts "operating point railed: $reason"
    }
    if {[llength $reasons]} {
        puts "no $figure is given for a railed operating point"
        return 1
    }
    return 0
}

# ----------------------------------------------------------------------------
# Output-branch headroom
# ----------------------------------------------------------------------------
# The smallest |vds| - |vdsat| of the devices that carry the output current
# (folding sources, both cascodes and the sinks), from the "saturation k:"
# and "device k is NAME" lines of a deck's log, as {margin name}. Every side
# must show a source, a PMOS cascode and an NMOS cascode.
proc hold_bench::branch_margin {text} {
    set names {}
    foreach {- index name} [regexp -all -inline -line {^device (\d+) is (\S+)\s*$} $text] {
        dict set names $index $name
    }
    set worst {}
    set found {}
    foreach row [measure::tagged_rows $text saturation] {
        lassign $row index headroom
        set index [expr {int($index)}]
        if {![dict exists $names $index]} {
            error "hold_bench: saturation line $index names no device"
        }
        set name [dict get $names $index]
        if {![regexp {^m\.xota\.(xsrc|xpc|xnc|xsn|xsc)_?([pn])} $name -> group side]} {
            continue
        }
        dict set found $group$side 1
        if {$worst eq {} || $headroom < [lindex $worst 0]} {
            set worst [list $headroom $name]
        }
    }
    foreach group {xsrc xpc xnc} {
        foreach side {p n} {
            if {![dict exists $found $group$side]} {
                error "hold_bench: no $group device of side $side among the saturation lines"
            }
        }
    }
    return $worst
}
