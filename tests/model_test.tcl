# ============================================================================
# model_test.tcl    known answers of the model and its figures
# ============================================================================
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
foreach name {measure spectrum spice_pipe} {
    source [file join $root scripts $name.tcl]
}
foreach name {model_path model_sample model_figures} {
    source [file join $root model $name.tcl]
}

set pi [expr {acos(-1.0)}]
set folder [scratch_folder model]

# ----------------------------------------------------------------------------
# Path admittance
# ----------------------------------------------------------------------------
# Ladder of 100 and 50 Ohm with 0.3, 1.2 and 2.4 pF to ground, one column a
# drive, each the complex current into in, mux and plate.
set frequency 2.2998e6
set omega [expr {2.0 * $pi * $frequency}]
lassign {0.01 0.02 0.3e-12 1.2e-12 2.4e-12} g1 g2 ca cb cc
set columns [list \
    [list $g1 [expr {$omega * $ca}] [expr {-$g1}] 0 0 0] \
    [list [expr {-$g1}] 0 [expr {$g1 + $g2}] [expr {$omega * $cb}] [expr {-$g2}] 0] \
    [list 0 0 [expr {-$g2}] 0 $g2 [expr {$omega * $cc}]]]
lassign [model_path::node_values $columns $frequency] r_mux r_in c_in c_mux c_plate
near "path, mux switch" $r_mux 100.0 1e-9
near "path, S_in" $r_in 50.0 1e-9
near "path, input node" [expr {$c_in * 1e12}] 0.3 1e-9
near "path, mux node" [expr {$c_mux * 1e12}] 1.2 1e-9
near "path, plate" [expr {$c_plate * 1e12}] 2.4 1e-9

# a current read with the wrong sign gives a negative switch
set flipped [lreplace $columns 0 0 [list $g1 [expr {$omega * $ca}] $g1 0 0 0]]
lset flipped 1 0 $g1
fails "path, switch of wrong sign" {model_path::node_values $flipped $frequency}
# an open S_in (no conductance between mux node and plate) reads 1 GOhm
set open_in $columns
foreach {drive row} {1 2 2 1} {
    lset open_in $drive [expr {2 * $row}] -1e-10
}
near "path, open switch" [lindex [model_path::node_values $open_in $frequency] 1] 1e9 1
near "path, other switch kept" [lindex [model_path::node_values $open_in $frequency] 0] $r_mux 1e-6
# The raised pass drives the mux node alone: the branch currents of the
# input and plate sources are the two switch conductances, 10 mS and 20 mS
# here, unequal so that a swap shows.
set pair [model_path::switch_pair {0.01 0.02}]
near "mux drive, mux switch" [lindex $pair 0] 0.01 1e-12
near "mux drive, S_in" [lindex $pair 1] 0.02 1e-12
near "mux drive, off S_in read as 1 nS" [lindex [model_path::switch_pair {0.01 -1e-10}] 1] 1e-9 1e-15
fails "mux drive, current of wrong sign" {model_path::switch_pair {0.01 -0.02}}
fails "mux drive, one current" {model_path::switch_pair {0.01}}
fails "mux drive, garbled current" {model_path::switch_pair {0.01 x}}
fails "path, two drives" {model_path::node_values [lrange $columns 0 1] $frequency}
fails "path, garbled current" {model_path::node_values [lreplace $columns 2 2 {0 0 x 0 0 0}] $frequency}

# ----------------------------------------------------------------------------
# Bootstrap boosts
# ----------------------------------------------------------------------------
# Three levels of two 200 ns periods each, read 190 ns into the second
# period of each (390, 790 and 1190 ns), half way between two records.
set levels {0.00 0.90 1.80}
truth "boost source, steps" [expr {[model_path::level_source $levels 200e-9 2 0] eq
    "vlevel level_src 0 pwl(0 0.00 1.0000e-08 0.00 1.1000e-08 0.00 4.1000e-07 0.00 4.1100e-07 0.90 8.1000e-07 0.90 8.1100e-07 1.80)"}] \
    [model_path::level_source $levels 200e-9 2 0]
# One lead period, then one period a level: steps at 410 and 610 ns.
truth "boost source, lead period" [expr {[model_path::level_source $levels 200e-9 1 1] eq
    "vlevel level_src 0 pwl(0 0.00 2.1000e-07 0.00 2.1100e-07 0.00 4.1000e-07 0.00 4.1100e-07 0.90 6.1000e-07 0.90 6.1100e-07 1.80)"}] \
    [model_path::level_source $levels 200e-9 1 1]

proc boost_case {name} {
    global root
    return [measure::read_file [file join $root tests cases $name]]
}
set table [model_path::boost_table [boost_case boost_record.txt] $levels 200e-9 2 0 190e-9 1.8]
foreach {name expected} {mux_p {1.585 1.530 1.490} mux_n {1.580 1.530 1.480} in_p {1.570 1.520 1.470}
    in_n {1.560 1.510 1.460}} {
    foreach value [dict get $table $name] level $levels answer $expected {
        near "boost, $name at $level V" $value $answer 1e-9
    }
}
# the same record read with one lead period and one period a level: 390,
# 590 and 790 ns
set table [model_path::boost_table [boost_case boost_record.txt] $levels 200e-9 1 1 190e-9 1.8]
foreach value [dict get $table mux_p] level $levels answer {1.585 1.560 1.530} {
    near "boost after a lead period, mux_p at $level V" $value $answer 1e-9
}
fails "boost, record ends early" {model_path::boost_table [boost_case boost_record_short.txt] $levels 200e-9 2 0 190e-9 1.8}
fails "boost, garbled value" {model_path::boost_table [boost_case boost_record_garbled.txt] $levels 200e-9 2 0 190e-9 1.8}
fails "boost, missing column" {model_path::boost_table [boost_case boost_record_columns.txt] $levels 200e-9 2 0 190e-9 1.8}
fails "boost, time backwards" {model_path::boost_table [boost_case boost_record_backwards.txt] $levels 200e-9 2 0 190e-9 1.8}
fails "boost, below half the supply" {model_path::boost_table [boost_case boost_record_low.txt] $levels 200e-9 2 0 190e-9 1.8}
fails "boost, half of a 3 V supply" {model_path::boost_table [boost_case boost_record.txt] $levels 200e-9 2 0 190e-9 3.0}
fails "boost, above the supply" {model_path::boost_table [boost_case boost_record.txt] $levels 200e-9 2 0 190e-9 1.5}
fails "boost, garbled supply" {model_path::boost_table [boost_case boost_record.txt] $levels 200e-9 2 0 190e-9 x}
fails "boost, empty record" {model_path::boost_table "" $levels 200e-9 2 0 190e-9 1.8}

near "boost slope, 1 mS over 20 mV" [model_path::boost_slope mux 0.9 100.0 [expr {1.0 / 0.011}] 0.02] 0.05 1e-9
near "boost slope, gate without boost" [model_path::boost_slope in 0.9 100.0 100.00001 0.02] 0.0 1e-12
fails "boost slope, conductance falls" {model_path::boost_slope in 0.9 100.0 [expr {1.0 / 0.009}] 0.02}
fails "boost slope, garbled resistance" {model_path::boost_slope in 0.9 x 100.0 0.02}
near "gate, at its boost" [model_path::check_gate mux_p 0.9 1.5342 1.5351] 1.5342 1e-12
fails "gate, left floating low" {model_path::check_gate mux_p 0.9 0.0123 1.5351}
fails "gate, above its boost" {model_path::check_gate in_n 0.9 1.5451 1.5351}
fails "gate, below its boost" {model_path::check_gate in_n 0.9 1.5251 1.5351}
fails "gate, garbled reading" {model_path::check_gate in_n 0.9 nan 1.5351}

# ----------------------------------------------------------------------------
# Sampling gain
# ----------------------------------------------------------------------------
# Islands of 2 + 0.25 + 1 pF. At +-0.35 V the plates read +-0.35 V, and S_x
# leaves +-0.1 mV on the summing nodes, so the island difference falls by
# 3.25/2 x 0.2 mV = 0.325 mV, -0.0929 % of 0.35 V.
set capacitances {cs_p 2e-12 cs_n 2e-12 cf_p 1e-12 cf_n 1e-12 cp_p 0.25e-12 cp_n 0.25e-12}
set high {1.075 0.725 0.9001 0.8999 1.075 0.725}
set low  {0.725 1.075 0.8999 0.9001 0.725 1.075}
near "sampling, island charge" [model_sample::gain_error [list $low $high] $capacitances 0.9] [expr {-0.325e-3 / 0.35}] 1e-9

# A plate that moves after the islands float drags them by Cs/3.25 pF and
# leaves their charge alone.
set drag [expr {0.02 * 2.0 / 3.25}]
set high_moved [list 1.075 0.725 [expr {0.9 + $drag}] [expr {0.9 - $drag}] 1.095 0.705]
set low_moved  [list 0.725 1.075 [expr {0.9 - $drag}] [expr {0.9 + $drag}] 0.705 1.095]
near "sampling, plates moved after" [model_sample::gain_error [list $low_moved $high_moved] $capacitances 0.9] 0.0 1e-9
fails "sampling, levels swapped" {model_sample::gain_error [list $high $low] $capacitances 0.9}
fails "sampling, short row" {model_sample::gain_error [list $low [lrange $high 0 4]] $capacitances 0.9}
fails "sampling, garbled row" {model_sample::gain_error [list $low [lreplace $high 2 2 x]] $capacitances 0.9}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
set good [write_case good.txt "0 0.5 1\n1 0.25 2\n2 -0.5 3\n"]
set rows [model_figures::read_record $good 2 3]
near "record, last value" [lindex $rows 2 1] 3.0 0
near "record, first value" [lindex $rows 0 0] 0.5 0
fails "record, missing file" {model_figures::read_record [file join $folder none.txt] 2 3}
fails "record, short" {model_figures::read_record $good 2 4}
fails "record, one column" {model_figures::read_record $good 1 3}
fails "record, gap" {model_figures::read_record [write_case gap.txt "0 1 1\n2 1 1\n"] 2 2}
fails "record, garbled" {model_figures::read_record [write_case garbled.txt "0 1 1\n1 nan 1\n"] 2 2}
fails "record, text" {model_figures::read_record [write_case text.txt "0 1 1\n1 x 1\n"] 2 2}

# Hold parameters written by a job of their own: the job is a shell that
# exits 0 or 1, the record a dict with two of the keys and a gain curve.
proc hold_job {code} {
    global folder
    return [model_figures::start $folder job.log job.err [list sh -c "echo failed here >&2; exit $code"]]
}
set keys {cf_p slew gain_curve}
set dict_good [write_case hold_good.dict "cf_p 1.05e-12 slew 3.2e8 gain_curve {{-0.35 -0.7} {0.35 0.7}}"]
set hold [model_figures::read_parameters [hold_job 0] [file join $folder job.err] $dict_good $keys]
near "hold record, cf_p" [dict get $hold cf_p] 1.05e-12 0
near "hold record, curve end" [lindex [dict get $hold gain_curve] 1 1] 0.7 0
fails "hold record, job failed" {model_figures::read_parameters [hold_job 1] [file join $folder job.err] $dict_good $keys}
fails "hold record, missing file" {model_figures::read_parameters [hold_job 0] [file join $folder job.err] [file join $folder none.dict] $keys}
fails "hold record, missing key" {model_figures::read_parameters [hold_job 0] [file join $folder job.err] \
    [write_case hold_short.dict "cf_p 1.05e-12 gain_curve {{-0.35 -0.7} {0.35 0.7}}"] $keys}
fails "hold record, nan" {model_figures::read_parameters [hold_job 0] [file join $folder job.err] \
    [write_case hold_nan.dict "cf_p nan slew 3.2e8 gain_curve {{-0.35 -0.7} {0.35 0.7}}"] $keys}
fails "hold record, curve of singles" {model_figures::read_parameters [hold_job 0] [file join $folder job.err] \
    [write_case hold_curve.dict "cf_p 1.05e-12 slew 3.2e8 gain_curve {-0.35 0.35}"] $keys}
fails "hold record, not a dict" {model_figures::read_parameters [hold_job 0] [file join $folder job.err] \
    [write_case hold_odd.dict "cf_p 1.05e-12 slew"] $keys}

# ----------------------------------------------------------------------------
# Spectrum figures
# ----------------------------------------------------------------------------
# 0.8 V at bin 471 of 1024, HD2 at -80 dB and HD3 at -70 dB
set samples {}
for {set n 0} {$n < 1024} {incr n} {
    set phase [expr {2.0 * $pi * 471 * $n / 1024}]
    lappend samples [expr {0.8 * sin($phase) + 0.8e-4 * sin(2 * $phase + 1) + 0.8 * pow(10, -3.5) * sin(3 * $phase + 2)}]
}
set figures [model_figures::spectrum $samples 471]
near "spectrum, HD3" [dict get $figures hd3_db] -70.0 1e-6
near "spectrum, HD2" [dict get $figures hd2_db] -80.0 1e-6
near "spectrum, SFDR" [dict get $figures sfdr_db] 70.0 1e-6
near "spectrum, largest harmonic" [dict get $figures hd_max_db] -70.0 1e-6
near "spectrum, largest order" [dict get $figures hd_max_order] 3 0
fails "spectrum, fundamental elsewhere" {model_figures::spectrum $samples 470}
fails "spectrum, garbled sample" {model_figures::spectrum [lreplace $samples 100 100 x] 471}
fails "spectrum, short record" {model_figures::spectrum [lrange $samples 0 999] 471}

# continuous track, 5 cycles in 1024, HD5 above HD3 and then below it
foreach {name fifth third order} {fifth -63.4 -65.6 5 third -68.0 -65.6 3} {
    set samples {}
    for {set n 0} {$n < 1024} {incr n} {
        set phase [expr {2.0 * $pi * 5 * $n / 1024}]
        lappend samples [expr {0.4 * sin($phase) + 0.4 * pow(10, $third / 20.0) * sin(3 * $phase + 0.5)
            + 0.4 * pow(10, $fifth / 20.0) * sin(5 * $phase + 1.5) + 0.4e-4 * sin(7 * $phase)}]
    }
    set figures [model_figures::spectrum $samples 5]
    near "track $name larger, largest harmonic" [dict get $figures hd_max_db] [expr {max($fifth, $third)}] 0.1
    near "track $name larger, order" [dict get $figures hd_max_order] $order 0
    near "track $name larger, HD3" [dict get $figures hd3_db] $third 1e-6
}

# ----------------------------------------------------------------------------
# Gain error and comparison
# ----------------------------------------------------------------------------
near "gain, exact" [model_figures::gain_error_pct {{-0.35 -0.7} {0.35 0.7}}] 0.0 1e-12
near "gain, low" [model_figures::gain_error_pct {{-0.35 -0.6986} {0.35 0.6986}}] -0.2 1e-9
near "gain, high" [model_figures::gain_error_pct {{-0.35 -0.7014} {0.35 0.7014}}] 0.2 1e-9
fails "gain, levels swapped" {model_figures::gain_error_pct {{0.35 0.7} {-0.35 -0.7}}}
fails "gain, one level" {model_figures::gain_error_pct {{0.35 0.7}}}

near "compare, worst first" [model_figures::worst_difference {{-70 -68} {-80 -81}}] 2.0 1e-12
near "compare, worst last" [model_figures::worst_difference {{-80 -81} {-70 -68}}] 2.0 1e-12
near "compare, model lower" [model_figures::worst_difference {{-75 -70}}] 5.0 1e-12
fails "compare, nothing" {model_figures::worst_difference {}}
fails "compare, garbled value" {model_figures::worst_difference {{-70 -68} {-63.4 x}}}
fails "compare, one value" {model_figures::worst_difference {{-70 -68} {-63.4}}}

# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------
set program [file join $folder model.vvp]
exec iverilog -g2012 -o $program [file join $root model rinth.sv] [file join $root model bench.sv]
set linear [file join $root tests cases model_linear.par]

proc model_run {name parameters arguments} {
    global folder program
    set record [file join $folder $name.txt]
    exec vvp -n $program +model_params=$parameters +out=$record {*}$arguments > [file join $folder $name.log] 2>@1
    return $record
}

# Constant gain of 1000 with Cs = 2, Cf = 1 and Cp = 0.25 pF:
# 2 / (1 + 3.25 / 1000) against 2 is -0.32394 %.
set rows [model_figures::read_record [model_run gain $linear {+mode=gain}] 2 2]
near "model, gain error of A = 1000" [model_figures::gain_error_pct $rows] -0.32394 0.001
truth "model, negative level held negative" [expr {[lindex $rows 0 1] < -0.69}] "held [lindex $rows 0 1]"

# a sampling gain of 0.1 % raises the gain by as much
set text [measure::read_file $linear]
set sampling [write_case sampling.par [regsub -line {^sample_gain .*$} $text "sample_gain 1e-3"]]
set rows_sampling [model_figures::read_record [model_run sampling $sampling {+mode=gain}] 2 2]
near "model, sampling gain" [expr {[model_figures::gain_error_pct $rows_sampling] - [model_figures::gain_error_pct $rows]}] 0.1 0.0005

# Code 0 adds 32 steps of 0.55 mV at the input, code 63 takes 31 away.
set low [model_figures::read_record [model_run code_low $linear {+mode=gain +code=0}] 2 2]
set high [model_figures::read_record [model_run code_high $linear {+mode=gain +code=63}] 2 2]
set gain [expr {2.0 / 1.00325}]
near "model, code 0 shift" [expr {([lindex $low 1 1] - [lindex $rows 1 1]) / $gain}] 0.0176 1e-5
near "model, code 63 shift" [expr {([lindex $high 1 1] - [lindex $rows 1 1]) / $gain}] -0.01705 1e-5

# A linear path makes no harmonics in track or after hold.
set record [model_run track $linear {+mode=track +vicm=0.3}]
set values [lmap row [model_figures::read_record $record 1 1024] {lindex $row 0}]
set figures [model_figures::spectrum $values 5]
truth "model, linear track HD3" [expr {[dict get $figures hd3_db] < -150}] "HD3 [dict get $figures hd3_db] dB"
set record [model_run spectrum $linear {+mode=spectrum +samples=64 +cycles=29 +model_step=0.5}]
set values [lmap row [model_figures::read_record $record 1 64] {lindex $row 0}]
set figures [model_figures::spectrum $values 29]
truth "model, linear SFDR" [expr {[dict get $figures sfdr_db] > 120}] "SFDR [dict get $figures sfdr_db] dB"
near "model, held amplitude" [expr {[lindex [dict get $figures amplitudes] 29] / (2 * 0.4 / 1.00325)}] 1.0 0.002

# Bootstrapped gates. A gate that follows its side fully (follow 0) keeps
# the boost of its refresh, so with a constant boost the slope of the
# conductance changes nothing.
proc path_columns {text boost follow slope} {
    regsub -all -line {^([0-9.]+( \S+){8}) \S+ \S+ \S+ \S+ \S+ \S+$} $text "\\1 $boost $boost $follow $follow $slope $slope"
}
proc track_record {name text} {
    set record [model_run $name [write_case $name.par $text] {+mode=track +vicm=0.9}]
    return [lmap row [model_figures::read_record $record 1 1024] {lindex $row 0}]
}
set text [measure::read_file $linear]
set plain [track_record track_plain $text]
set sloped [track_record track_sloped [path_columns $text 1.2 0 0.01]]
set largest 0.0
foreach a $plain b $sloped {
    set largest [expr {max($largest, abs($a - $b))}]
}
truth "model, full follow changes nothing" [expr {$largest < 1e-12}] "largest difference $largest V"
# A gate that falls behind its side makes the conductance depend on the
# level, which the linear path lacks. The two sides move in opposite
# directions, so the term of the first order in the shortfall cancels in
# the difference, and the largest harmonic grows with its square. The
# sides are refreshed at different levels, which leaves the second
# harmonic largest.
set behind [model_figures::spectrum [track_record track_behind [path_columns $text 1.2 0.1 0.01]] 5]
set further [model_figures::spectrum [track_record track_further [path_columns $text 1.2 0.2 0.01]] 5]
truth "model, gate behind its side distorts" [expr {[dict get $behind hd_max_db] > -120}] "largest harmonic [dict get $behind hd_max_db] dB"
truth "model, gate behind, second harmonic largest" [expr {[dict get $behind hd_max_order] == 2}] "order [dict get $behind hd_max_order]"
near "model, twice as far behind, 12 dB more" [expr {[dict get $further hd_max_db] - [dict get $behind hd_max_db]}] 12.04 0.5

# ----------------------------------------------------------------------------
# Broken parameter files
# ----------------------------------------------------------------------------
set text [measure::read_file $linear]
set lacking [write_case lacking.par [regsub -line {^gbw .*$} $text ""]]
fails "model, file without gbw" {model_run lacking $lacking {+mode=gain}}
set garbled [write_case garbled.par [regsub -line {^slew .*$} $text "slew fast"]]
fails "model, garbled value" {model_run garbled $garbled {+mode=gain}}
set uneven [write_case uneven.par [regsub -line {^0\.10 } $text "0.11 "]]
fails "model, uneven levels" {model_run uneven $uneven {+mode=gain}}
fails "model, no file" {model_run none [file join $folder none.par] {+mode=gain}}
set nine [write_case nine.par [regsub -all -line { \S+ \S+ \S+ \S+ \S+ \S+$} $text ""]]
fails "model, path rows without the gate columns" {model_run nine $nine {+mode=gain}}
set astray [write_case astray.par [path_columns $text 1.2 0.9 0.01]]
fails "model, gate follow of 0.9" {model_run astray $astray {+mode=gain}}

summary model
