# ============================================================================
# model.tcl    real-number model at one corner against the transistors
# ============================================================================
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach name {measure spectrum spice_pipe hold_bench} {
    source [file join $root scripts $name.tcl]
}
foreach name {model_path model_figures} {
    source [file join $here $name.tcl]
}

set common_modes {0.3 0.9 1.5}
set samples      1024
set cycles       471
# 1 ns steps in the sampled runs read the SFDR within 0.1 dB of 0.5 ns steps
# at ss and ff, 0.3 and 0.9 V CM
set step_ns      1.0

lassign [hold_bench::environment] folder header netlist
if {![info exists env(SIGNOFF_TEMP)]} {
    error "model: SIGNOFF_TEMP is not set"
}

# ----------------------------------------------------------------------------
# Transistor decks at the same corner
# ----------------------------------------------------------------------------
# A copy of a bench deck with the header, this corner's netlist in place of
# the deck's own cell files, and its other files by absolute path. The
# corner's parameters and SETTINGS are stated again at the end, because the
# last definition of a parameter wins and the deck sets its own vdd.
proc deck_copy {bench name settings} {
    global root folder header netlist
    set lines [split [measure::read_file [file join $root benches $bench]] "\n"]
    set run [file join $folder $name]
    file delete -force $run
    file mkdir $run
    set deck [file join $run $name.sp]
    set handle [open $deck w]
    puts $handle [lindex $lines 0]
    puts $handle ".include \"$header\""
    puts $handle ".include \"$netlist\""
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\s*\.include\s+"?([^"\s]+)"?} $line -> file]} {
            set file [file normalize [file join $root benches $file]]
            if {[file tail [file dirname $file]] eq "circuits" && [file tail $file] ne "rinth.spice"} {
                continue
            }
            puts $handle ".include \"$file\""
        } elseif {[regexp -nocase {^\s*\.end\s*$} $line]} {
            break
        } else {
            puts $handle $line
        }
    }
    foreach line [split [measure::read_file $header] "\n"] {
        if {[regexp -nocase {^\s*\.param\s} $line]} {
            puts $handle $line
        }
    }
    foreach {key value} $settings {
        puts $handle ".param $key = $value"
    }
    puts $handle ".end"
    close $handle
    return $deck
}

# Starts a deck in its own folder. check_deck fails the bench on any error
# line of ngspice once it has ended.
proc start_deck {deck} {
    return [model_figures::start [file dirname $deck] run.log run.err [list ngspice -b $deck]]
}

proc check_deck {deck} {
    set run [file dirname $deck]
    set text [measure::read_file [file join $run run.log]]
    foreach line [split "$text\n[measure::read_file [file join $run run.err]]" "\n"] {
        if {[regexp -nocase {^\s*error\M|simulation interrupted|no such vector|singular matrix|timestep too small} $line]} {
            error "model: $deck: $line"
        }
    }
    return $text
}

# The transistor decks need no block parameters, so they run beside the
# extraction and the model, one ngspice process each.
set decks {}
set jobs {}
foreach common_mode $common_modes {
    set deck [deck_copy track.sp track_$common_mode [list vicm $common_mode]]
    dict set decks track_$common_mode $deck
    dict set jobs track_$common_mode [start_deck $deck]
}
set deck [deck_copy gain.sp gain {}]
dict set decks gain $deck
dict set jobs gain [start_deck $deck]

# ----------------------------------------------------------------------------
# Block parameters
# ----------------------------------------------------------------------------
# The hold and sampling decks need nothing of the path tables, so they run
# in a process of their own beside them (model/model_hold_run.tcl).
set hold_job [model_figures::start $folder model_hold_run.log model_hold_run.err \
    [list tclsh [file join $here model_hold_run.tcl]]]
set path [model_path::run]
set hold [model_figures::read_parameters $hold_job [file join $folder model_hold_run.err] \
    [file join $folder hold.dict] {cs_p cs_n cf_p cf_n cp_p cp_n cload gbw slew vos trim_step gain_curve sample_gain}]
puts -nonewline [measure::read_file [file join $folder model_hold_run.log]]

set parameters [file join $folder model.par]
set handle [open $parameters w]
puts $handle "# block parameters at corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : {unnamed}}]"
puts $handle "# written by model/model.tcl from benches/model_path.spice, model/model_hold.tcl"
puts $handle "# and benches/model_sample.spice"
puts $handle [format "%-10s %s" vcm 0.9]
puts $handle [format "%-10s %s" rsrc 1000]
puts $handle [format "%-10s %s" temp $env(SIGNOFF_TEMP)]
foreach key {cs_p cs_n cf_p cf_n cp_p cp_n cload gbw slew vos trim_step sample_gain} {
    puts $handle [format "%-10s %.6e" $key [dict get $hold $key]]
}
foreach side {p n} {
    puts $handle "path_$side [llength [dict get $path $side]]"
    foreach row [dict get $path $side] {
        puts $handle [join [lmap value $row {format %.6e $value}] " "]
    }
}
set curve [dict get $hold gain_curve]
puts $handle "gain_curve [llength $curve]"
foreach pair $curve {
    puts $handle [format "%.6e %.6e" {*}$pair]
}
close $handle

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
# The transistor decks are noiseless transients, so the gain comparison runs
# the model without its kT/C noise. The runs are independent and go side
# by side.
set program [model_figures::compile $root $folder]

proc start_model {name arguments} {
    global folder program parameters
    set record [file join $folder $name.txt]
    file delete $record
    set command [concat [list vvp -n $program +model_params=$parameters +out=$record] $arguments]
    return [model_figures::start $folder $name.log $name.err $command]
}

set runs {}
foreach common_mode $common_modes {
    dict set runs spectrum_run_$common_mode [start_model spectrum_run_$common_mode [list +mode=spectrum \
        +vicm=$common_mode +samples=$samples +cycles=$cycles +model_step=$step_ns]]
    dict set runs track_run_$common_mode [start_model track_run_$common_mode [list +mode=track +vicm=$common_mode]]
}
dict set runs gain_run [start_model gain_run {+mode=gain +vicm=0.9 +model_quiet}]
dict for {name pipe} $runs {
    model_figures::finish $pipe "model run $name"
}

set model_track {}
set worst_sfdr 1000.0
foreach common_mode $common_modes {
    set record [file join $folder spectrum_run_$common_mode.txt]
    set values [lmap row [model_figures::read_record $record 1 $samples] {lindex $row 0}]
    set figures [model_figures::spectrum $values $cycles]
    set worst_sfdr [expr {min($worst_sfdr, [dict get $figures sfdr_db])}]
    puts [format "model spectrum at %.1f V: sfdr %.2f dB, hd2 %.2f dB, hd3 %.2f dB" $common_mode \
        [dict get $figures sfdr_db] [dict get $figures hd2_db] [dict get $figures hd3_db]]

    # spectrum for the datasheet, in dB against the fundamental
    set amplitudes [dict get $figures amplitudes]
    set handle [open [file join $folder spectrum_$common_mode.txt] w]
    set index 0
    foreach amplitude $amplitudes {
        puts $handle [format "%d %.3f" $index [spectrum::ratio_db $amplitude [lindex $amplitudes $cycles]]]
        incr index
    }
    close $handle

    set record [file join $folder track_run_$common_mode.txt]
    set values [lmap row [model_figures::read_record $record 1 1024] {lindex $row 0}]
    dict set model_track $common_mode [model_figures::spectrum $values 5]
}

set record [file join $folder gain_run.txt]
set model_gain [model_figures::gain_error_pct [model_figures::read_record $record 2 2]]

# ----------------------------------------------------------------------------
# Comparison with the transistors
# ----------------------------------------------------------------------------
dict for {name pipe} $jobs {
    model_figures::finish $pipe "transistor deck $name"
}

set pairs {}
set largest_pairs {}
foreach common_mode $common_modes {
    set deck [dict get $decks track_$common_mode]
    set log [check_deck $deck]
    lassign [measure::waveform [measure::read_file [file join [file dirname $deck] track.txt]]] times values
    if {![regexp -line {^record cycles (\d+)\s*$} $log -> record_cycles]} {
        error "model: the track deck names no record length"
    }
    set transistor [model_figures::spectrum [spectrum::uniform_record $times $values] $record_cycles]
    set model [dict get $model_track $common_mode]
    puts [format "track at %.1f V: hd3 model %.2f dB, transistors %.2f dB; sfdr model %.2f dB, transistors %.2f dB" \
        $common_mode [dict get $model hd3_db] [dict get $transistor hd3_db] \
        [dict get $model sfdr_db] [dict get $transistor sfdr_db]]
    puts [format "track at %.1f V: largest harmonic model HD%d %.2f dB, transistors HD%d %.2f dB" \
        $common_mode [dict get $model hd_max_order] [dict get $model hd_max_db] \
        [dict get $transistor hd_max_order] [dict get $transistor hd_max_db]]
    lappend pairs [list [dict get $model hd3_db] [dict get $transistor hd3_db]]
    lappend largest_pairs [list [dict get $model hd_max_db] [dict get $transistor hd_max_db]]
}

set log [check_deck [dict get $decks gain]]
if {![regexp -line {^error_pct = (\S+)\s*$} $log -> transistor_gain] || ![string is double -strict $transistor_gain]} {
    error "model: the gain deck printed no error_pct"
}
puts [format "gain error: model %.4f %%, transistors %.4f %%" $model_gain $transistor_gain]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
puts [format "sfdr_db = %.3f" $worst_sfdr]
puts [format "track_hd3_error_db = %.3f" [model_figures::worst_difference $pairs]]
puts [format "track_hd_max_error_db = %.3f" [model_figures::worst_difference $largest_pairs]]
puts [format "gain_match_pct = %.5f" [expr {abs($model_gain - $transistor_gain)}]]
