# ============================================================================
# model_hold.tcl    hold-side parameters of the model at one corner
# ============================================================================
package provide model_hold 1.0

namespace eval model_hold {
    variable scripts [file join [file dirname [file dirname [file normalize [info script]]]] scripts]
    variable swing   0.9
    variable spacing 0.025
    variable window  2e-9
    variable kick    10e-15
    variable step    0.8
    variable ramp    10e-6
}
source [file join $model_hold::scripts measure.tcl]
source [file join $model_hold::scripts loop.tcl]
source [file join $model_hold::scripts hold_bench.tcl]

# ----------------------------------------------------------------------------
# Sampler capacitors in the netlist
# ----------------------------------------------------------------------------
# Returns the ngspice names of the capacitors of Cs and Cf on each side, as
# instances of xsampler in the hold-state core. A kit MIM capacitor is read
# through its inner element c1, which already carries any m.
proc model_hold::sampler_capacitors {netlist} {
    set text [regsub -all {\n\+} [hold_bench::netlist_text $netlist] " "]
    set pairs {
        cs_p {x_p bot_p} cs_n {x_n bot_n}
        cf_p {x_p out_p} cf_n {x_n out_n}
    }
    set found [dict create cs_p {} cs_n {} cf_p {} cf_n {}]
    set inside 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt" && [lindex $words 1] eq "sampler"} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            break
        }
        if {[llength $words] < 3} {
            continue
        }
        set nodes [lsort [lrange $words 1 2]]
        switch -glob -- $first {
            c* {
                set name "c.xsampler.$first"
            }
            x* {
                if {![regexp {^sky130_fd_pr__cap_mim_m3_[12]$} [lindex $words 3]]} {
                    continue
                }
                set name "c.xsampler.$first.c1"
            }
            default {
                continue
            }
        }
        dict for {key pair} $pairs {
            if {$nodes eq [lsort $pair]} {
                dict lappend found $key $name
            }
        }
    }
    dict for {key names} $found {
        if {[llength $names] == 0} {
            error "model_hold: no $key capacitor in .subckt sampler of $netlist"
        }
    }
    return $found
}

# Control lines that print the four capacitances as "capacitors 0:" in the
# order cs_p cs_n cf_p cf_n.
proc model_hold::capacitor_lines {found} {
    set lines {}
    set names {}
    foreach key {cs_p cs_n cf_p cf_n} {
        set terms {}
        foreach name [dict get $found $key] {
            lappend terms "@$name\[capacitance\]"
        }
        lappend lines "let $key = [join $terms { + }]"
        lappend names "\$&$key"
    }
    lappend lines "echo \"capacitors 0: [join $names { }]\""
    return $lines
}

# ----------------------------------------------------------------------------
# Gain curve
# ----------------------------------------------------------------------------
# Rows of three numbers (time, vout, vx) from wrdata. Returns the {vout vx}
# pairs from start to stop in rising vout. Over that window the output must
# move steadily one way and span the swing.
proc model_hold::ramp_pairs {text start stop swing} {
    set pairs {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 3} {
            error "model_hold: unparsed ramp line '$line'"
        }
        foreach word $line {
            if {![string is double -strict $word] || [string match -nocase "*nan*" $word]} {
                error "model_hold: unparsed ramp line '$line'"
            }
        }
        lassign $line time vout vx
        if {$time >= $start && $time <= $stop} {
            lappend pairs [list $vout $vx]
        }
    }
    if {[llength $pairs] < 3} {
        error "model_hold: ramp has [llength $pairs] points from $start to $stop s"
    }
    if {[lindex $pairs end 0] < [lindex $pairs 0 0]} {
        set pairs [lreverse $pairs]
    }
    set previous {}
    foreach pair $pairs {
        if {$previous ne {} && [lindex $pair 0] <= $previous} {
            error "model_hold: output turns back at [lindex $pair 0] V during the ramp"
        }
        set previous [lindex $pair 0]
    }
    if {[lindex $pairs 0 0] > -$swing || [lindex $pairs end 0] < $swing} {
        error "model_hold: ramp covers [lindex $pairs 0 0] to [lindex $pairs end 0] V, not +-$swing V"
    }
    return $pairs
}

# Linear interpolation of y at x in {x y} pairs of rising x.
proc model_hold::interpolate {pairs x} {
    set count [llength $pairs]
    if {$x < [lindex $pairs 0 0] || $x > [lindex $pairs end 0]} {
        error "model_hold: $x is outside the curve"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $pairs $middle 0] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $pairs $low] x0 y0
    lassign [lindex $pairs $high] x1 y1
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# The curve on an even grid from -swing to +swing, as the mean of the
# rising and the falling ramp, with its value at vout = 0 subtracted. The
# current that charges the load during a ramp shifts vx by I/gm, about
# 0.15 mV at tt, with opposite signs on the two ramps.
proc model_hold::gain_curve {rising falling swing spacing} {
    set offset [expr {([interpolate $rising 0.0] + [interpolate $falling 0.0]) / 2.0}]
    set count [expr {int(round(2.0 * $swing / $spacing))}]
    set curve {}
    for {set k 0} {$k <= $count} {incr k} {
        set vout [expr {-$swing + $k * $spacing}]
        if {abs($vout) < 1e-12} {
            set vout 0.0
        }
        set vx [expr {([interpolate $rising $vout] + [interpolate $falling $vout]) / 2.0 - $offset}]
        lappend curve [list $vout $vx]
    }
    return $curve
}

# ----------------------------------------------------------------------------
# Summing-node and load capacitance
# ----------------------------------------------------------------------------
# With an antiphase current into the outputs, Kirchhoff at a summing node
# gives Cs (x - bot) + Cf (x - out) + Cp x = 0, so Cp follows from the
# phasors of x, bot and out. The load current into out, less the current
# through Cf, gives the load. Phasors are {re im}, omega in rad/s. The
# series voltage run is no use here: it drives the OTA output far from the
# loop's own level, and the folding nodes then couple into x enough to move
# Cp by 60 fF at 1 MHz.
proc model_hold::summing_capacitance {x bot out cs cf} {
    set charge [loop::add [loop::mul [list $cs 0] $bot] [loop::mul [list $cf 0] $out]]
    return [expr {[lindex [loop::div $charge $x] 0] - $cs - $cf}]
}

proc model_hold::load_capacitance {x out current cf omega} {
    set feedback [loop::mul [list 0 [expr {$omega * $cf}]] [loop::sub $out $x]]
    set admittance [loop::div [loop::sub $current $feedback] $out]
    return [expr {[lindex $admittance 1] / $omega}]
}

# The row of an AC sweep nearest to a frequency, on a log scale.
proc model_hold::probe_row {rows frequency} {
    set best {}
    foreach row $rows {
        set distance [expr {abs(log([lindex $row 0] / $frequency))}]
        if {$best eq {} || $distance < $nearest} {
            set best $row
            set nearest $distance
        }
    }
    if {$nearest > log(1.2)} {
        error "model_hold: no AC row near $frequency Hz"
    }
    return $best
}

# The OTA gain with its hold-state load is the loop gain by double
# injection divided by the feedback factor x/out of the same run. Rows are
# those of the voltage run (x_p x_n bot_p bot_n out_p out_n i_p i_n ota_p
# ota_n) and of the current run (through_p through_n into_p into_n).
proc model_hold::amplifier_unity {voltage current} {
    set returns {}
    set currents {}
    set factors {}
    foreach vrow $voltage irow $current {
        lassign $vrow frequency x_p x_n - - out_p out_n - - ota_p ota_n
        lassign $irow - through_p through_n into_p into_n
        set forward [loop::sub $out_p $out_n]
        lappend returns [list $frequency [loop::sub $ota_p $ota_n] $forward]
        lappend currents [list $frequency [loop::sub $through_p $through_n] [loop::sub $into_p $into_n]]
        lappend factors [loop::div [loop::sub $x_p $x_n] $forward]
    }
    lassign [loop::from_runs $returns $currents] frequencies loops
    set gains {}
    foreach loop $loops factor $factors {
        lappend gains [loop::div $loop $factor]
    }
    return [lindex [loop::margin $frequencies $gains] 0]
}

# ----------------------------------------------------------------------------
# Slew rate
# ----------------------------------------------------------------------------
# Steepest slope over a sliding window between start and stop, in the
# direction in which the waveform moves between them. Slopes of the other
# sign, such as the feedthrough of the kick, do not count.
proc model_hold::slew_rate {times values start stop window} {
    set pairs {}
    foreach time $times value $values {
        lappend pairs [list $time $value]
    }
    if {$start < [lindex $times 0] || $stop + $window > [lindex $times end] || $stop <= $start} {
        error "model_hold: slew window $start to $stop is outside the waveform"
    }
    set sign [expr {[interpolate $pairs $stop] >= [interpolate $pairs $start] ? 1.0 : -1.0}]
    set steepest 0.0
    foreach time $times {
        if {$time < $start || $time > $stop} {
            continue
        }
        set slope [expr {$sign * ([interpolate $pairs [expr {$time + $window}]] - [interpolate $pairs $time]) / $window}]
        if {$slope > $steepest} {
            set steepest $slope
        }
    }
    if {$steepest <= 0} {
        error "model_hold: no slope between $start and $stop"
    }
    return $steepest
}

# The smaller of two slew rates, since the model takes one.
proc model_hold::slowest {rates} {
    if {[llength $rates] == 0} {
        error "model_hold: no slew rates"
    }
    set slowest [lindex $rates 0]
    foreach rate $rates {
        if {$rate < $slowest} {
            set slowest $rate
        }
    }
    return $slowest
}

# ----------------------------------------------------------------------------
# Gain error from the parameters
# ----------------------------------------------------------------------------
# Solves vout - K vx(vout) = (Cs/Cf) vin, which is the hold equation with
# A = -vout/vx, by bisection over the curve, and returns the error of the
# slope between -level and +level against 2, in percent.
proc model_hold::held_output {parameters vin} {
    set cs [expr {([dict get $parameters cs_p] + [dict get $parameters cs_n]) / 2.0}]
    set cf [expr {([dict get $parameters cf_p] + [dict get $parameters cf_n]) / 2.0}]
    set cp [expr {([dict get $parameters cp_p] + [dict get $parameters cp_n]) / 2.0}]
    set curve [dict get $parameters gain_curve]
    set noise_gain [expr {($cs + $cf + $cp) / $cf}]
    set target [expr {$cs / $cf * $vin}]
    set low [lindex $curve 0 0]
    set high [lindex $curve end 0]
    foreach {end sign} [list $low -1 $high 1] {
        if {$sign * ($end - $noise_gain * [interpolate $curve $end] - $target) <= 0} {
            error "model_hold: the held output for $vin V lies outside the gain curve"
        }
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        set residue [expr {$middle - $noise_gain * [interpolate $curve $middle] - $target}]
        if {$residue > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

proc model_hold::gain_error_pct {parameters level} {
    set high [held_output $parameters $level]
    set low [held_output $parameters [expr {-$level}]]
    return [expr {100.0 * (($high - $low) / (2.0 * $level) / 2.0 - 1.0)}]
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# The static hold state at mid code: capacitors, and the AC runs of the loop
# broken at the OTA outputs (series voltage, then shunt current).
proc model_hold::static_deck {found} {
    set sweep "ac dec 20 10k 2g"
    set control [capacitor_lines $found]
    lappend control \
        "let trim_out = v(out_p) - v(out_n)" "let trim_x = v(x_p) - v(x_n)" \
        "echo \"trim 0: 32 \$&trim_out \$&trim_x\"" \
        "alter @vinj_p\[acmag\] = 0.5" "alter @vinj_n\[acmag\] = 0.5" "alter @vinj_n\[acphase\] = 180" $sweep \
        "wrdata hold_voltage.txt v(x_p) v(x_n) v(xsampler.bot_p) v(xsampler.bot_n) v(out_p) v(out_n) i(vfwd_p) i(vfwd_n) v(ota_out_p) v(ota_out_n)" \
        "alter @vinj_p\[acmag\] = 0" "alter @vinj_n\[acmag\] = 0" \
        "alter @iinj_p\[acmag\] = 0.5" "alter @iinj_n\[acmag\] = 0.5" "alter @iinj_n\[acphase\] = 180" $sweep \
        "wrdata hold_current.txt i(vinj_p) i(vinj_n) i(vfwd_p) i(vfwd_n) v(x_p) v(x_n) v(xsampler.bot_p) v(xsampler.bot_n) v(out_p) v(out_n)"
    return [hold_bench::write_deck model_hold_static {} [join $control "\n"]]
}

# The operating points at codes 31 and 33, moved to in turn with alter after
# the one at code 32.
proc model_hold::trim_sequence_deck {} {
    set control [list "set vhigh = \"\$&v(vdd)\""]
    set index 0
    foreach code {31 33} {
        for {set bit 0} {$bit < 6} {incr bit} {
            set level [expr {($code >> $bit) & 1 ? "\$vhigh" : 0}]
            lappend control "alter vcode$bit dc = $level"
        }
        lappend control "op" \
            "let trim_out = v(out_p) - v(out_n)" "let trim_x = v(x_p) - v(x_n)" \
            "echo \"trim $index: $code \$&trim_out \$&trim_x\""
        incr index
    }
    return [hold_bench::write_deck model_hold_trim [list] [join $control "\n"]]
}

# The operating point at one code, in a deck of its own with the code as a
# parameter.
proc model_hold::trim_deck {code} {
    set control [list \
        "let trim_out = v(out_p) - v(out_n)" "let trim_x = v(x_p) - v(x_n)" \
        "echo \"trim 0: $code \$&trim_out \$&trim_x\""]
    return [hold_bench::write_deck model_hold_trim_$code [list code $code] [join $control "\n"]]
}

# The "trim" rows of TEXT that are converged points at one of CODES: the
# summing nodes and the outputs are joined by the bench's DC paths, so a
# point whose differential output and summing-node voltages differ by more
# than 1 uV is one that ngspice left unconverged (its transient fallback).
# Returns a dict code -> {trim_out trim_x}.
proc model_hold::trim_points {text codes} {
    set points [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^\s*trim\s+\d+:\s+(\d+)\s+(\S+)\s+(\S+)\s*$} $line -> code out x]} {
            continue
        }
        if {[lsearch -exact $codes $code] < 0} {
            continue
        }
        if {![string is double -strict $out] || ![string is double -strict $x]
                || [string match -nocase "*n*" "$out$x"] || abs($out - $x) > 1e-6} {
            continue
        }
        dict set points $code [list $out $x]
    }
    return $points
}

# Operating points at codes 31 and 33. Two ways run side by side: one deck
# that moves from code 32 to each code in turn with alter, and a deck of its
# own for each code. At ss and 0 C each way failed on one circuit and passed
# on the other: the alter sequence on the sampler with the positive S_in
# unboosted (gmin and source stepping failed, then a singular matrix at code
# 33, after 5 minutes), the deck of its own on the sampler as drawn (no
# convergence at code 33 in 5 minutes). Where both ways converge they give
# the same point (161.484 uV at code 31, ss). The first converged point
# of each code is kept; once both codes have one, the decks still running
# are ended. A code that no deck gives is an error.
proc model_hold::trim_operating_points {} {
    set codes {31 33}
    set decks [list [trim_sequence_deck]]
    foreach code $codes {
        lappend decks [trim_deck $code]
    }
    variable trim_jobs [dict create]
    variable trim_pids [dict create]
    foreach deck $decks {
        set base [file rootname $deck]
        # the shell prints the process id of ngspice and holds the pipe
        # open until it ends
        set pipe [open |[list sh -c {ngspice -b "$1" > "$2" 2> "$3" & echo $!; wait $!} \
            sh $deck $base.log $base.err] r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list model_hold::trim_job_event $pipe]
        dict set trim_jobs $pipe $base
        dict set trim_pids $pipe {}
    }
    set points [dict create]
    while {[dict size $trim_jobs] > 0 && [dict size $points] < [llength $codes]} {
        variable trim_done
        vwait model_hold::trim_done
        set base [dict get $trim_jobs $trim_done]
        dict unset trim_jobs $trim_done
        catch {close $trim_done}
        set text [measure::read_file $base.log]
        dict for {code pair} [trim_points $text $codes] {
            if {![dict exists $points $code]} {
                puts "model_hold: code $code from [file tail $base].sp"
                dict set points $code $pair
            }
        }
    }
    dict for {pipe base} $trim_jobs {
        # a deck whose process id has not been read yet gives it now; the
        # shell prints it before anything else
        if {[llength [dict get $trim_pids $pipe]] == 0} {
            fconfigure $pipe -blocking 1
            if {[gets $pipe line] >= 0 && [string is integer -strict [string trim $line]]} {
                dict set trim_pids $pipe [string trim $line]
            }
        }
        foreach process [dict get $trim_pids $pipe] {
            catch {exec kill $process}
        }
        catch {close $pipe}
        puts "model_hold: [file tail $base].sp ended, its codes already converged"
    }
    foreach code $codes {
        if {![dict exists $points $code]} {
            error "model_hold: no converged operating point at code $code"
        }
    }
    return $points
}

proc model_hold::trim_job_event {pipe} {
    variable trim_done
    variable trim_pids
    if {[catch {read $pipe} text]} {
        set text {}
    }
    foreach word $text {
        if {[string is integer -strict $word]} {
            dict lappend trim_pids $pipe $word
        }
    }
    if {[eof $pipe]} {
        fileevent $pipe readable {}
        set trim_done $pipe
    }
}

# A copy of the static core for transients. With the 1 TH inductors of the
# DC paths, ngspice's HSPICE mode (ngbehavior=hsa) failed the first time
# step, and a DC sweep fell back on gmin stepping at every point (0.6 s a
# point). The copy replaces them with paths that act on the common mode
# only: 10 Mohm from the settled level to cmc, and a 1 uS servo that pulls
# the summing nodes' common mode to that of the outputs. Each summing node
# keeps 10 Gohm to its output for the differential operating point, which
# draws 45 pA at full swing, 0.03 uV at the OTA input. With 10 Gohm to cmc
# as well, leakage left the output common mode 95 mV high at ff and 100 C.
# The bootstrap capacitors' DC paths become 10 Mohm resistors for the same
# reason.
proc model_hold::open_core {folder} {
    set text [measure::read_file [file join $hold_bench::root benches hold_state.spice]]
    set count 0
    foreach {name value} {p 10G n 10G c 10Meg} {
        incr count [regsub -line "^ldc_$name\\s+(\\S+)\\s+(\\S+)\\s+1T\\s*\$" $text "rdc_$name \\1 \\2 $value" text]
    }
    if {$count != 3} {
        error "model_hold: found $count of the three DC-path inductors in hold_state.spice"
    }

    # the bootstrap charges are held through 10 Mohm instead, open above 1 MHz
    set boosts [regsub -all -line {^l(boost_\w+)([ \t]+\S+[ \t]+\S+[ \t]+)1T[ \t]*$} $text {r\1\210Meg} text]
    if {$boosts != 5} {
        error "model_hold: found $boosts of the five bootstrap DC paths in hold_state.spice"
    }
    append text "bcm_p 0 x_p i = '1u*(0.5*(v(out_p) + v(out_n)) - 0.5*(v(x_p) + v(x_n)))'\n"
    append text "bcm_n 0 x_n i = '1u*(0.5*(v(out_p) + v(out_n)) - 0.5*(v(x_p) + v(x_n)))'\n"
    set path [file join $folder hold_state_open.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Charge moved onto the summing nodes through small kick capacitors sets the
# differential output: a kick of -v Cf / 2 Ck on x_p and +v Cf / 2 Ck on x_n
# moves out_p - out_n by v. The first run steps the output by 0.8 V at 1 ns
# and back at 61 ns for the slew rate. The second run then ramps it slowly
# from -swing to +swing and back, each way in the time ramp, starting at
# 1 us + ramp/2, for the transfer of the loop.
proc model_hold::transient_deck {folder cf swing} {
    variable kick
    variable step
    variable ramp
    set level [format %.6g [expr {$cf / (2.0 * $kick)}]]
    set reach [format %.3f [expr {$swing + 0.06}]]
    set low [format %.4g [expr {1e-6 + 0.5 * $ramp}]]
    set high [format %.4g [expr {1e-6 + 1.5 * $ramp}]]
    set end [format %.4g [expr {1e-6 + 2.5 * $ramp}]]
    set lines [list \
        "vkick_step kick kick_ramp pwl(0 0 1n 0 1.5n $step 61n $step 61.5n 0)" \
        "vkick_ramp kick_ramp 0 pwl(0 0 1u 0 $low -$reach $high $reach $end -$reach)" \
        "ekick_p kick_p 0 kick 0 -$level" \
        "ekick_n kick_n 0 kick 0 $level" \
        "ckick_p x_p kick_p $kick" \
        "ckick_n x_n kick_n $kick"]
    set control [list \
        "tran 0.05n 120n 0 0.2n" "let vout = v(out_p) - v(out_n)" "linearize vout" "wrdata hold_step.txt vout" \
        "tran 1n $end 0 40n" "let vout = v(out_p) - v(out_n)" "let vx = v(x_p) - v(x_n)" \
        "wrdata hold_ramp.txt vout vx"]
    return [hold_bench::write_deck model_hold_transient {} [join $control "\n"] $lines [open_core $folder]]
}

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
proc model_hold::parameters {} {
    variable swing
    variable spacing
    variable window
    variable ramp
    lassign [hold_bench::environment] folder header netlist
    set found [sampler_capacitors $netlist]
    set start [pwd]
    cd $folder
    set status [catch {
        set text [hold_bench::run [static_deck $found]]
        set reasons [hold_bench::railed $text]
        if {[llength $reasons]} {
            error "model_hold: hold operating point railed: [join $reasons {; }]"
        }

        # capacitors
        set row [lindex [measure::tagged_rows $text capacitors] 0]
        if {[llength $row] != 5} {
            error "model_hold: capacitor line holds [expr {[llength $row] - 1}] of 4 values"
        }
        lassign $row - cs_p cs_n cf_p cf_n
        foreach value [list $cs_p $cs_n $cf_p $cf_n] {
            if {$value <= 0} {
                error "model_hold: capacitor of $value F"
            }
        }
        set cs [expr {($cs_p + $cs_n) / 2.0}]
        set cf [expr {($cf_p + $cf_n) / 2.0}]

        # summing node, load and bandwidth
        set voltage [loop::read_complex [file join $folder hold_voltage.txt] 10]
        set current [loop::read_complex [file join $folder hold_current.txt] 10]
        lassign [probe_row $current 1e6] frequency - - current_p current_n x_p x_n bot_p bot_n out_p out_n
        set omega [expr {2.0 * acos(-1) * $frequency}]
        set cp_p [summing_capacitance $x_p $bot_p $out_p $cs_p $cf_p]
        set cp_n [summing_capacitance $x_n $bot_n $out_n $cs_n $cf_n]
        set cp [expr {($cp_p + $cp_n) / 2.0}]
        set cload [expr {([load_capacitance $x_p $out_p $current_p $cf_p $omega] \
            + [load_capacitance $x_n $out_n $current_n $cf_n $omega]) / 2.0}]
        set gbw [amplifier_unity $voltage $current]

        # slew rate and gain curve
        set reasons [hold_bench::railed [hold_bench::run [transient_deck $folder $cf $swing]]]
        if {[llength $reasons]} {
            error "model_hold: operating point of the open core railed: [join $reasons {; }]"
        }
        lassign [measure::waveform [measure::read_file [file join $folder hold_step.txt]]] times values
        set slew [slowest [list \
            [slew_rate $times $values 1e-9 55e-9 $window] \
            [slew_rate $times $values 61e-9 115e-9 $window]]]
        set samples [measure::read_file [file join $folder hold_ramp.txt]]
        set margin [expr {0.01 * $ramp}]
        set turn [expr {1e-6 + 0.5 * $ramp}]
        set curve [gain_curve \
            [ramp_pairs $samples [expr {$turn + $margin}] [expr {$turn + $ramp - $margin}] $swing] \
            [ramp_pairs $samples [expr {$turn + $ramp + $margin}] [expr {$turn + 2 * $ramp - $margin}] $swing] \
            $swing $spacing]

        # offset and trim step, referred to the input
        set refer [expr {($cs + $cf + $cp) / $cs}]
        set trims [measure::tagged_rows $text trim]
        if {[llength $trims] != 1 || ![dict exists [trim_points $text 32] 32]} {
            error "model_hold: the static deck gives no converged operating point at code 32"
        }
        set points [trim_operating_points]
        foreach code {31 33} {
            lappend trims [concat [list [llength $trims] $code] [dict get $points $code]]
        }
        set vos [expr {[lindex $trims 0 3] * $refer}]
        set trim_step [expr {-([lindex $trims 2 3] - [lindex $trims 1 3]) / 2.0 * $refer}]
    } message options]
    cd $start
    if {$status} {
        return -options $options $message
    }
    return [dict create \
        cs_p $cs_p cs_n $cs_n cf_p $cf_p cf_n $cf_n cp_p $cp_p cp_n $cp_n \
        cload $cload gbw $gbw slew $slew vos $vos trim_step $trim_step gain_curve $curve]
}
