# ============================================================================
# model_hold_test.tcl    known answers of the hold-side parameter readers
# ============================================================================
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root model model_hold.tcl]

set pi [expr {acos(-1)}]

# ----------------------------------------------------------------------------
# Ramp readers
# ----------------------------------------------------------------------------
# A static curve vx = -vout/5000 - 2e-5 vout^3, shifted by +-30 uV on the two
# ramps as the load current does
proc static_vx {vout} {
    expr {-$vout / 5000.0 - 2e-5 * $vout ** 3}
}

proc ramp_text {shift first last} {
    set text ""
    for {set i 0} {$i <= 400} {incr i} {
        set time [expr {1e-6 + 1e-8 * $i}]
        set vout [expr {$first + ($last - $first) * $i / 400.0}]
        append text [format "%.10e %.10e %.10e\n" $time $vout [expr {[static_vx $vout] + 1e-4 + $shift}]]
    }
    return $text
}

set rising [model_hold::ramp_pairs [ramp_text 3e-5 -0.96 0.96] 1e-6 5e-6 0.9]
set falling [model_hold::ramp_pairs [ramp_text -3e-5 0.96 -0.96] 1e-6 5e-6 0.9]
near "rising pairs" [llength $rising] 401 0
near "falling pairs in rising order" [lindex $falling 0 0] -0.96 1e-9
set curve [model_hold::gain_curve $rising $falling 0.9 0.025]
near "grid points" [llength $curve] 73 0
near "grid start" [lindex $curve 0 0] -0.9 1e-12
near "grid end" [lindex $curve end 0] 0.9 1e-12
near "zero at mid" [lindex $curve 36 1] 0.0 1e-12
near "known vx at +0.7" [lindex $curve 64 1] [static_vx 0.7] 2e-9
near "known vx at -0.9" [lindex $curve 0 1] [static_vx -0.9] 2e-9

set window [model_hold::ramp_pairs [ramp_text 0 -0.96 0.96] 2e-6 4e-6 0.4]
near "window start" [lindex $window 0 0] -0.48 1e-6
fails "window short of the swing" {model_hold::ramp_pairs [ramp_text 0 -0.96 0.96] 2e-6 4e-6 0.9}
fails "garbled ramp" {model_hold::ramp_pairs "1e-6 0.1 2e-5\n2e-6 0.2 abc\n" 0 1 0.1}
fails "short ramp row" {model_hold::ramp_pairs "1e-6 0.1\n2e-6 0.2\n3e-6 0.3\n" 0 1 0.1}
fails "empty ramp" {model_hold::ramp_pairs "" 0 1 0.1}
fails "missing ramp file" {measure::read_file [file join $root build tests no_ramp.txt]}
set turning "[ramp_text 0 -0.96 0.96][ramp_text 0 0.96 0.5]"
fails "ramp turns back" {model_hold::ramp_pairs $turning 0 1 0.9}

# ----------------------------------------------------------------------------
# Summing-node and load capacitance
# ----------------------------------------------------------------------------
set cs 2e-12
set cf 1e-12
set cp 0.25e-12
set out {0.3 -0.1}
set bot {0.01 0.002}
set total [expr {$cs + $cf + $cp}]
set x [loop::div [loop::add [loop::mul [list $cs 0] $bot] [loop::mul [list $cf 0] $out]] [list $total 0]]
near "known Cp" [model_hold::summing_capacitance $x $bot $out $cs $cf] $cp 1e-18
set x_still [loop::div [loop::mul [list $cf 0] $out] [list [expr {$cf + $cs + $cp}] 0]]
near "Cp with plates still" [model_hold::summing_capacitance $x_still {0 0} $out $cs $cf] $cp 1e-18

set omega [expr {2 * $pi * 1e6}]
set cload 2.4e-12
set current [loop::mul [list 0 $omega] [loop::add [loop::mul [list $cload 0] $out] \
    [loop::mul [list $cf 0] [loop::sub $out $x]]]]
near "known load" [model_hold::load_capacitance $x $out $current $cf $omega] $cload 1e-18

set rows {}
foreach frequency {1e5 3e5 1.1e6 3e6} {
    lappend rows [list $frequency {1 0}]
}
near "row nearest 1 MHz" [lindex [model_hold::probe_row $rows 1e6] 0] 1.1e6 0
fails "no row near 10 MHz" {model_hold::probe_row $rows 1e7}

# ----------------------------------------------------------------------------
# OTA unity-gain frequency
# ----------------------------------------------------------------------------
# A = 1e4/(1 + jf/1e4) and beta = 0.3 give the loop T = A beta. Runs with
# tv = ti = 2T + 1 make the double-injection loop gain exactly T.
set voltage {}
set current {}
for {set i 0} {$i <= 200} {incr i} {
    set frequency [expr {1e4 * 10 ** ($i / 40.0)}]
    set gain [loop::div {1e4 0} [list 1 [expr {$frequency / 1e4}]]]
    set loop [loop::mul $gain {0.3 0}]
    set ratio [loop::add [loop::mul {2 0} $loop] {1 0}]
    set forward {0.5 0.1}
    set return [loop::sub {0 0} [loop::mul $ratio $forward]]
    set x [loop::mul {0.3 0} $forward]
    lappend voltage [list $frequency $x {0 0} {0 0} {0 0} $forward {0 0} {0 0} {0 0} $return {0 0}]
    lappend current [list $frequency $ratio {0 0} {1 0} {0 0}]
}
near "unity of a single pole" [expr {[model_hold::amplifier_unity $voltage $current] / 1e8}] 1.0 0.002

# ----------------------------------------------------------------------------
# Slew rate
# ----------------------------------------------------------------------------
# A 0.8 V step that slews at 60 V/us to 0.6 V, then settles with 5 ns, after
# a feedthrough dip of 80 mV the other way; the step back slews at 40 V/us.
proc step_wave {sign rate} {
    set times {}
    set values {}
    set ramp_end [expr {0.6 / $rate}]
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 0.05e-9}]
        if {$t < 0.5e-9} {
            set v [expr {-0.08 * $t / 0.5e-9}]
        } elseif {$t < 0.5e-9 + $ramp_end} {
            set v [expr {-0.08 + ($rate * ($t - 0.5e-9) * 0.68 / 0.6)}]
        } else {
            set v [expr {0.8 - 0.2 * exp(-($t - 0.5e-9 - $ramp_end) / 5e-9)}]
        }
        lappend times $t
        lappend values [expr {$sign * $v}]
    }
    return [list $times $values]
}
lassign [step_wave 1 60e6] times values
near "rising slew" [expr {[model_hold::slew_rate $times $values 0 90e-9 2e-9] / 68e6}] 1.0 0.01
lassign [step_wave -1 40e6] times values
near "falling slew" [expr {[model_hold::slew_rate $times $values 0 90e-9 2e-9] / (40e6 * 0.68 / 0.6)}] 1.0 0.01
fails "window past the end" {model_hold::slew_rate $times $values 0 99.5e-9 2e-9}
fails "flat waveform" {model_hold::slew_rate {0 1e-9 2e-9 3e-9} {0 0 0 0} 0 1e-9 1e-9}
near "slower first" [model_hold::slowest {40e6 60e6}] 40e6 0
near "slower second" [model_hold::slowest {60e6 40e6}] 40e6 0
fails "no rates" {model_hold::slowest {}}

# ----------------------------------------------------------------------------
# Gain error from the hold equation
# ----------------------------------------------------------------------------
# A constant gain A = -vout/vx gives vout = (Cs/Cf) vin / (1 + K/A).
proc linear_parameters {gain} {
    set curve {}
    for {set k 0} {$k <= 72} {incr k} {
        set vout [expr {-0.9 + 0.025 * $k}]
        lappend curve [list $vout [expr {-$vout / $gain}]]
    }
    dict create cs_p 2e-12 cs_n 2e-12 cf_p 1e-12 cf_n 1e-12 cp_p 0.25e-12 cp_n 0.25e-12 gain_curve $curve
}
foreach gain {1000.0 10000.0} {
    set expected [expr {100.0 * (1.0 / (1.0 + 3.25 / $gain) - 1.0)}]
    near "gain error at A = $gain" [model_hold::gain_error_pct [linear_parameters $gain] 0.35] $expected 1e-6
}
set parameters [linear_parameters 10000.0]
dict set parameters cf_p 0.5e-12
dict set parameters cf_n 0.5e-12
near "ratio enters the gain" [model_hold::gain_error_pct $parameters 0.2] \
    [expr {100.0 * (2.0 / (1.0 + 5.5 / 10000.0) - 1.0)}] 1e-6
fails "output beyond the curve" {model_hold::gain_error_pct $parameters 0.35}
near "held output sign" [model_hold::held_output [linear_parameters 10000.0] -0.35] \
    [expr {-0.7 / (1.0 + 3.25 / 10000.0)}] 1e-9

# ----------------------------------------------------------------------------
# Sampler capacitors in a netlist
# ----------------------------------------------------------------------------
file mkdir [file join $root build tests]
set netlist [file join $root build tests sampler_caps.spice]
set handle [open $netlist w]
puts $handle ".subckt sampler mux_p mux_n x_p x_n out_p out_n vcm"
puts $handle "XCS_P1 x_p bot_p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21"
puts $handle "xcs_p2 bot_p x_p sky130_fd_pr__cap_mim_m3_1"
puts $handle "+ w=22.21 l=22.21"
puts $handle "xcs_n1 x_n bot_n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=2"
puts $handle "xcf_p x_p out_p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21"
puts $handle "cw_p x_p out_p 0.2f"
puts $handle "xcf_n x_n out_n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21"
puts $handle "cpar_x_p x_p vss 15f"
puts $handle "xn_x_p x_p phi1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15"
puts $handle ".ends sampler"
puts $handle ".subckt other x_p out_p"
puts $handle "xcf_q x_p out_p sky130_fd_pr__cap_mim_m3_1 w=1 l=1"
puts $handle ".ends other"
close $handle
set found [model_hold::sampler_capacitors $netlist]
truth "Cs units of one side" [expr {[dict get $found cs_p] eq {c.xsampler.xcs_p1.c1 c.xsampler.xcs_p2.c1}}] [dict get $found cs_p]
truth "Cf with its wire" [expr {[dict get $found cf_p] eq {c.xsampler.xcf_p.c1 c.xsampler.cw_p}}] [dict get $found cf_p]
truth "other subcircuit left out" [expr {[dict get $found cf_n] eq {c.xsampler.xcf_n.c1}}] [dict get $found cf_n]
set lines [model_hold::capacitor_lines $found]
truth "sum of units" [expr {[lindex $lines 0] eq {let cs_p = @c.xsampler.xcs_p1.c1[capacitance] + @c.xsampler.xcs_p2.c1[capacitance]}}] [lindex $lines 0]

set handle [open $netlist w]
puts $handle ".subckt sampler x_p x_n out_p out_n"
puts $handle "xcs_p1 x_p bot_p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21"
puts $handle "xcs_n1 x_n bot_n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21"
puts $handle "xcf_p x_p out_p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21"
puts $handle ".ends sampler"
close $handle
fails "no Cf on one side" {model_hold::sampler_capacitors $netlist}
fails "missing netlist" {model_hold::sampler_capacitors [file join $root build tests no_netlist.spice]}

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------
unset -nocomplain env(SIGNOFF_DIR)
fails "no run folder" {model_hold::parameters}

# ----------------------------------------------------------------------------
# Trim operating points
# ----------------------------------------------------------------------------
# Codes 31 and 33 with unequal values; a point whose output and summing-node
# differences part by more than 1 uV is unconverged and left out, as are an
# empty line, a nan and a code not asked for.
set text "trim 0: 31 0.000161484 0.000161484
trim 1: 33 -0.000491036 -0.000491036
trim 2: 34 -0.0008 -0.0008"
set points [model_hold::trim_points $text {31 33}]
near "trim, code 31" [lindex [dict get $points 31] 1] 0.000161484 1e-12
near "trim, code 33" [lindex [dict get $points 33] 1] -0.000491036 1e-12
truth "trim, code not asked for" [expr {![dict exists $points 34]}] [dict keys $points]
set points [model_hold::trim_points "trim 0: 31 0.00484952 -0.00078763\ntrim 1: 33  " {31 33}]
truth "trim, unconverged and empty points left out" [expr {[dict size $points] == 0}] $points
set points [model_hold::trim_points "trim 0: 31 nan nan\ntrim 1: 33 0.0001615 0.0001630" {31 33}]
truth "trim, nan and 1.5 uV apart left out" [expr {[dict size $points] == 0}] $points
set points [model_hold::trim_points "trim 0: 33 -0.0004910 -0.0004915" {33}]
truth "trim, 0.5 uV apart kept" [dict exists $points 33] $points

summary model_hold
