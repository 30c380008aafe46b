# ============================================================================
# plots_test.tcl    data readers and scales of the plot script
# ============================================================================
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $here .. scripts plots.tcl]

set work [file join $root build tests plots]
file delete -force $work
file mkdir $work

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# ----------------------------------------------------------------------------
# Linearity runs
# ----------------------------------------------------------------------------
# Levels written out of order, as the scrambled bench prints them, with a
# 4 mV bump at level 8 and a 2 mV dip at level 5.
proc level_log {count} {
    set lines {}
    for {set k 0} {$k < $count} {incr k} {
        set level [expr {(7 * $k) % 17}]
        set input [expr {-0.4 + 0.05 * $level}]
        set held [expr {2.0 * $input + 0.001}]
        if {$level == 8} {
            set held [expr {$held + 0.004}]
        }
        if {$level == 5} {
            set held [expr {$held - 0.002}]
        }
        lappend lines "level $level: $input $held"
    }
    return "[join $lines \n]\nerror_pct = 0.25\n"
}

write_file [file join $work linearity tt_vicm_0.9 run.log] [level_log 17]
set pairs [plots::linearity_levels [file join $work linearity tt_vicm_0.9]]
near "levels sorted" [lindex $pairs 0 0] -0.4 1e-12
near "last level" [lindex $pairs end 0] 0.4 1e-12
set deviation [measure::endpoint_deviation [lmap p $pairs {lindex $p 0}] [lmap p $pairs {lindex $p 1}]]
near "bump up" [lindex $deviation 8] 0.004 1e-9
near "dip down" [lindex $deviation 5] -0.002 1e-9
near "on the line" [lindex $deviation 12] 0.0 1e-9
near "end point" [lindex $deviation end] 0.0 1e-9

# a gain of 2 with no bump must leave no deviation, whatever the offset
near "offset only" [lindex [measure::endpoint_deviation {-0.4 0 0.4} {-0.79 0.01 0.81}] 1] 0.0 1e-12
near "bow" [lindex [measure::endpoint_deviation {-0.4 0 0.4} {-0.8 0.003 0.8}] 1] 0.003 1e-12

write_file [file join $work linearity tt_vicm_0.3 run.log] [level_log 16]
fails "sixteen levels" {plots::linearity_levels [file join $work linearity tt_vicm_0.3]}
file copy -force [file join $here cases levels_garbled.txt] [file join $work linearity tt_vicm_0.3 run.log]
fails "garbled log" {plots::linearity_levels [file join $work linearity tt_vicm_0.3]}
fails "missing run" {plots::linearity_levels [file join $work linearity tt_vicm_1.5]}
fails "one pair short" {measure::endpoint_deviation {0.1 0.2} {0.2 0.4}}

# ----------------------------------------------------------------------------
# Settling waveform
# ----------------------------------------------------------------------------
# A step of 0.8 V with a 5 ns time constant from 300 ns, final at 2295 ns
set lines {}
for {set i 0} {$i <= 4000} {incr i} {
    set time [expr {250e-9 + $i * 0.5e-9}]
    set value 0.0
    if {$time > 300e-9} {
        set value [expr {0.8 * (1.0 - exp(-($time - 300e-9) / 5e-9))}]
    }
    lappend lines [format "%.6e %.9e" $time $value]
}
write_file [file join $work settling settling.txt] "[join $lines \n]\n"
lassign [plots::settling_wave [file join $work settling]] times values
lassign [plots::hold_error $times $values 300e-9 2295e-9] offsets errors final
near "final value" $final 0.8 1e-9
near "hold start" [lindex $offsets 0] 0.0 1e-15
near "one time constant" [lindex $errors 10] [expr {-0.8 * exp(-1.0)}] 1e-6
fails "short hold" {plots::hold_error $times $values 300e-9 320e-9}
fails "garbled wave" {measure::waveform [measure::read_file [file join $here cases waveform_garbled.txt]]}
fails "missing wave" {plots::settling_wave [file join $work nowhere]}

# ----------------------------------------------------------------------------
# Model spectrum
# ----------------------------------------------------------------------------
lassign [plots::spectrum [file join $here cases spectrum_0.9.txt]] bins levels
near "bin count" [llength $bins] 512 0
near "fundamental level" [lindex $levels 471] -0.5 1e-9
near "fundamental frequency" [plots::bin_mhz 471] 2.2998 1e-4
near "third harmonic frequency" [plots::bin_mhz 389] 1.8994 1e-4
fails "garbled spectrum" {plots::spectrum [file join $here cases garbled_spectrum.txt]}
fails "missing spectrum" {plots::spectrum [file join $here cases spectrum_0.0.txt]}
write_file [file join $work backwards.txt] "0 -100\n1 -101\n3 -99\n2 -98\n4 -97\n5 -96\n6 -95\n7 -94\n8 -93\n"
fails "bins out of order" {plots::spectrum [file join $work backwards.txt]}
write_file [file join $work short.txt] "0 -100\n1 -101\n"
fails "too few bins" {plots::spectrum [file join $work short.txt]}

# ----------------------------------------------------------------------------
# Scales
# ----------------------------------------------------------------------------
near "range low, rising" [lindex [plots::range {-0.3 0.2 0.7}] 0] -0.3 0
near "range high, rising" [lindex [plots::range {-0.3 0.2 0.7}] 1] 0.7 0
near "range low, falling" [lindex [plots::range {0.7 0.2 -0.3}] 0] -0.3 0
near "range high, falling" [lindex [plots::range {0.7 0.2 -0.3}] 1] 0.7 0
fails "empty range" {plots::range {}}
fails "text in range" {plots::range {0.1 volts}}

lassign [plots::ticks -0.4 0.4] low high step
near "tick low" $low -0.4 1e-12
near "tick high" $high 0.4 1e-12
near "tick step" $step 0.2 1e-12
lassign [plots::ticks 120 -20] low high step
near "swapped low" $low -20 1e-9
near "swapped high" $high 120 1e-9
near "swapped step" $step 20 1e-9
lassign [plots::ticks -140 0] low high step
near "dB step" $step 20 1e-9
near "label of zero" [expr {[plots::label -1e-17 0.2] eq "0.0"}] 1 0

# ----------------------------------------------------------------------------
# Corner of a model run
# ----------------------------------------------------------------------------
set model_run [file join $work model tt]
write_file [file join $model_run model.par] "# block parameters at corner tt\n# written by model/model.tcl\nvcm 0.9\n"
file copy [file join $here cases spectrum_0.9.txt] $model_run
truth "corner of the parameter file" [expr {[plots::model_corner $model_run] eq "tt"}] [plots::model_corner $model_run]
write_file [file join $work model hot model.par] "# block parameters at corner ff\n"
truth "other corner" [expr {[plots::model_corner [file join $work model hot]] eq "ff"}] "not ff"
fails "no parameter file" {plots::model_corner [file join $work model none]}
write_file [file join $work model bare model.par] "vcm 0.9\n# block parameters at corner tt\n"
fails "corner line not first" {plots::model_corner [file join $work model bare]}
write_file [file join $work model blank model.par] "# block parameters at corner \n"
fails "corner line without a corner" {plots::model_corner [file join $work model blank]}

# ----------------------------------------------------------------------------
# Titles
# ----------------------------------------------------------------------------
truth "title with corner and run" [expr {[plots::title "Settling error" ss_100C "run 7"] eq "Settling error (ss_100C, run 7)"}] \
    [plots::title "Settling error" ss_100C "run 7"]
fails "title without a corner" {plots::title "Settling error" "" "run 7"}
fails "title with a blank corner" {plots::title "Settling error" "  " "run 7"}
fails "title without a run" {plots::title "Settling error" tt ""}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
set files [plots::spectra $model_run tt "test case" $work]
set path [lindex $files 0]
truth "one spectrum plot" [expr {[llength $files] == 1 && [file tail $path] eq "spectrum_0.9.png"}] "wrote $files"
set handle [open $path rb]
set header [read $handle 24]
close $handle
binary scan $header a8x8II signature width height
truth "png written" [expr {$signature eq "\x89PNG\r\n\x1a\n"}] "no PNG signature"
near "png width" $width 640 0
near "png height" $height 400 0
truth "png small" [expr {[file size $path] < 60000}] "[file size $path] bytes"
fails "no series" {plots::chart [file join $work empty.png] "empty" "x" "y" {}}

# with no ImageMagick on PATH the chart fails, and names the missing program
set saved_path $env(PATH)
set env(PATH) [file join $work nowhere]
set status [catch {plots::chart [file join $work bare.png] "bare" "x" "y" [list [dict create label a xs {0 1} ys {0 1}]]} message]
set env(PATH) $saved_path
truth "no ImageMagick on PATH" [expr {$status == 1 && [string match "*magick is not on PATH*" $message]}] "status $status: $message"
truth "no PNG without ImageMagick" [expr {![file exists [file join $work bare.png]]}] "bare.png written"
truth "no drawing script left" [expr {![file exists [file join $work bare.mvg]]}] "bare.mvg left"
fails "quote in label" {plots::chart [file join $work quote.png] "it's" "x" "y" [list [dict create label a xs {0 1} ys {0 1}]]}
fails "no spectra" {plots::spectra [file join $work linearity] tt "test case" $work}
truth "spectrum title names the corner" \
    [expr {[dict get $plots::titles $path] eq "Model output spectrum, CM 0.9 V (tt, test case)"}] [dict get $plots::titles $path]
fails "spectrum at a corner the run was not" {plots::spectra $model_run ss "test case" $work}
file copy [file join $here cases spectrum_0.9.txt] [file join $work model bare]
fails "spectrum of a run without its corner" {plots::spectra [file join $work model bare] tt "test case" $work}

# Linearity runs at ff and settling steps of 0.8 V both ways at ss and 100 C,
# each drawn, with the corner read back from the titles.
foreach cm {0.3 0.9 1.5} {
    write_file [file join $work drawn ff_vicm_$cm run.log] [level_log 17]
}
set files [plots::linearity [file join $work drawn] ff "test case" $work]
truth "linearity plots" [expr {[lmap path $files {file tail $path}] eq {transfer_ff.png inl_ff.png}}] $files
truth "transfer title names the corner" \
    [expr {[dict get $plots::titles [lindex $files 0]] eq "Held output against input (ff, test case)"}] [dict get $plots::titles [lindex $files 0]]
truth "linearity error title names the corner" \
    [expr {[dict get $plots::titles [lindex $files 1]] eq "Error from the end-point line (ff, test case)"}] [dict get $plots::titles [lindex $files 1]]

set lines {}
for {set i 0} {$i <= 8300} {incr i} {
    set time [expr {250e-9 + $i * 0.5e-9}]
    set value 0.0
    if {$time > 2400e-9} {
        set value [expr {0.8 - 1.6 * (1.0 - exp(-($time - 2400e-9) / 5e-9))}]
    } elseif {$time > 300e-9} {
        set value [expr {0.8 * (1.0 - exp(-($time - 300e-9) / 5e-9))}]
    }
    lappend lines [format "%.6e %.9e" $time $value]
}
write_file [file join $work drawn settling settling.txt] "[join $lines \n]\n"
set files [plots::settling [file join $work drawn settling] ss_100C "test case" $work]
truth "settling plots" [expr {[lmap path $files {file tail $path}] eq {settling_ss_100C.png settling_error_ss_100C.png}}] $files
truth "settling title names the corner" \
    [expr {[dict get $plots::titles [lindex $files 0]] eq "Full-scale steps into hold (ss_100C, test case)"}] [dict get $plots::titles [lindex $files 0]]
truth "settling error title names the corner" \
    [expr {[dict get $plots::titles [lindex $files 1]] eq "Settling error (ss_100C, test case)"}] [dict get $plots::titles [lindex $files 1]]

summary plots_test
