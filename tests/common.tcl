# ============================================================================
# common.tcl    counters and the by-hand sign-off environment
# ============================================================================
set root [file normalize [file join [file dirname [info script]] ..]]
set passed 0
set failed 0
set misses {}

proc near {name value expected tolerance} {
    global passed failed misses
    if {[string is double -strict $value] && abs($value - $expected) <= $tolerance} {
        incr passed
    } else {
        incr failed
        lappend misses "$name: got $value, expected $expected"
    }
}

proc fails {name script} {
    global passed failed misses
    if {[catch {uplevel 1 $script}]} {
        incr passed
    } else {
        incr failed
        lappend misses "$name: no error"
    }
}

proc truth {name condition detail} {
    global passed failed misses
    if {$condition} {
        incr passed
    } else {
        incr failed
        lappend misses "$name: $detail"
    }
}

proc summary {label} {
    global passed failed misses
    foreach miss $misses {
        puts "MISS $miss"
    }
    puts "$label: $passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

# An empty folder under build/tests for a script's own cases, and a file
# written there.
proc scratch_folder {name} {
    global root scratch
    set scratch [file join $root build tests $name]
    file delete -force $scratch
    file mkdir $scratch
    return $scratch
}

proc write_case {name content} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $content
    close $handle
    return $path
}

# A folder set up as the sign-off tool sets up a command bench at the
# typical corner, with the leaf schematics as the netlist and the kit's
# standard cells for the control logic.
proc signoff_folder {name} {
    global root env
    set folder [file join $root build tests $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder header.spice] w]
    puts $handle "* typical corner for tests"
    puts $handle ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
    puts $handle ".include $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    puts $handle ".option seed=1 reltol=1e-4"
    puts $handle ".temp 27"
    puts $handle ".param vdd=1.8"
    close $handle
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_HEADER) [file join $folder header.spice]
    set env(SIGNOFF_NETLIST) [file join $root circuits leaves.spice]
    set env(SPICE_USERINIT_DIR) [file join $root spice]
    return $folder
}

# The figures "name = number" that a command printed.
proc figures {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}
