# ============================================================================
# trim.tcl    production offset trim of the whole circuit
# ============================================================================
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts spice_pipe.tcl]

set stimulus [file join $root benches trim_short.spice]
if {[llength $argv] == 2 && [lindex $argv 0] eq "--stimulus"} {
    set stimulus [file normalize [lindex $argv 1]]
} elseif {[llength $argv]} {
    error "usage: trim.tcl ?--stimulus FILE?"
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        error "trim: $name is not set"
    }
}
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $stimulus] {
    if {![file readable $path]} {
        error "trim: no file $path"
    }
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
set deck [file join $env(SIGNOFF_DIR) trim.sp]
set handle [open $deck w]
puts $handle "* trim search on the whole circuit"
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
        [file join $root circuits rinth.spice] [file join $root benches harness.spice] \
        [file join $root benches clocks.spice] [file join $root benches static.spice] $stimulus] {
    puts $handle ".include \"$path\""
}
puts $handle ".save v(out_p) v(out_n)"
puts $handle ".end"
close $handle

# ----------------------------------------------------------------------------
# Held offset at one code and common mode
# ----------------------------------------------------------------------------
# Every step stays in one session, so that it sees the same mismatch draw.
# The first held sample after reset is at 395 ns. Its output divided by the
# gain of 2 is the input-referred offset.
set session [spice_pipe::open_session $deck [file join $env(SIGNOFF_DIR) trim.log]]

proc offset_mv {session code common_mode} {
    spice_pipe::command $session "alterparam code = $code"
    spice_pipe::command $session "alterparam vcmin = $common_mode"
    spice_pipe::command $session "reset"
    spice_pipe::command $session "tran 0.2n 400n"
    spice_pipe::command $session "let vout = v(out_p) - v(out_n)"
    set reply [spice_pipe::command $session "meas tran held find vout at=395n"]
    set held [spice_pipe::value $reply held]
    return [expr {1000.0 * $held / 2.0}]
}

# ----------------------------------------------------------------------------
# Production procedure
# ----------------------------------------------------------------------------
set middle 32
set offset_middle [offset_mv $session $middle 0.9]
set end [expr {$offset_middle > 0 ? 63 : 0}]
set offset_end [offset_mv $session $end 0.9]
set code [measure::trim_code $middle $offset_middle $end $offset_end]
set step [expr {abs($offset_end - $offset_middle) / abs($end - $middle)}]

set offsets {}
foreach common_mode {0.3 0.9 1.5} {
    set offset [offset_mv $session $code $common_mode]
    puts [format "trimmed offset at %.1f V: %.4f mV" $common_mode $offset]
    lappend offsets $offset
}
spice_pipe::close_session $session

puts [format "untrimmed_mv = %.4f" $offset_middle]
puts [format "code = %d" $code]
puts [format "step_mv = %.4f" $step]
puts [format "range_mv = %.3f" [expr {31.5 * $step}]]
puts [format "offset_mv = %.4f" [measure::worst $offsets]]
