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
# KLU, as in the whole-circuit decks (doc/cpu_time.rst)
puts $handle ".option klu"
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
        [file join $root circuits rinth.spice] [file join $root benches harness.spice] \
        [file join $root benches clocks.spice] [file join $root benches static.spice] $stimulus] {
    puts $handle ".include \"$path\""
}
puts $handle ".save v(out_p) v(out_n)"
puts $handle ".end"
close $handle

# ----------------------------------------------------------------------------
# Held offsets at one code
# ----------------------------------------------------------------------------
# Every step stays in one session, so that it sees the same mismatch draw.
# The stimulus steps the shorted input from vcm_a to vcm_b at 397 ns and to
# vcm_c at 597 ns, just after the holds that end at 396 and 596 ns, so one
# run holds one sample at each of up to three common modes: the first held
# sample after reset at 395 ns, then 595 and 795 ns. Each held output divided
# by the gain of 2 is the input-referred offset. The time step is capped at
# 1 ns (doc/cpu_time.rst).
set session [spice_pipe::open_session $deck [file join $env(SIGNOFF_DIR) trim.log]]

proc offsets_mv {session code common_modes} {
    if {[llength $common_modes] < 1 || [llength $common_modes] > 3} {
        error "trim: one to three common modes a run, not [llength $common_modes]"
    }
    spice_pipe::command $session "alterparam code = $code"
    set padded $common_modes
    while {[llength $padded] < 3} {
        lappend padded [lindex $padded end]
    }
    foreach name {vcm_a vcm_b vcm_c} common_mode $padded {
        spice_pipe::command $session "alterparam $name = $common_mode"
    }
    spice_pipe::command $session "reset"
    set stop [expr {200 * [llength $common_modes] + 200}]
    spice_pipe::command $session "tran 0.2n ${stop}n 0 1n"
    spice_pipe::command $session "let vout = v(out_p) - v(out_n)"
    set offsets {}
    set index 0
    foreach common_mode $common_modes {
        set at [expr {395 + 200 * $index}]
        set reply [spice_pipe::command $session "meas tran held$index find vout at=${at}n"]
        lappend offsets [expr {1000.0 * [spice_pipe::value $reply held$index] / 2.0}]
        incr index
    }
    return $offsets
}

# ----------------------------------------------------------------------------
# Production procedure
# ----------------------------------------------------------------------------
set middle 32
set offset_middle [lindex [offsets_mv $session $middle 0.9] 0]
set end [expr {$offset_middle > 0 ? 63 : 0}]
set offset_end [lindex [offsets_mv $session $end 0.9] 0]
set code [measure::trim_code $middle $offset_middle $end $offset_end]
set step [expr {abs($offset_end - $offset_middle) / abs($end - $middle)}]

set common_modes {0.3 0.9 1.5}
set offsets [offsets_mv $session $code $common_modes]
foreach common_mode $common_modes offset $offsets {
    puts [format "trimmed offset at %.1f V: %.4f mV" $common_mode $offset]
}
spice_pipe::close_session $session

puts [format "untrimmed_mv = %.4f" $offset_middle]
puts [format "code = %d" $code]
puts [format "step_mv = %.4f" $step]
puts [format "range_mv = %.3f" [expr {31.5 * $step}]]
puts [format "offset_mv = %.4f" [measure::worst $offsets]]
