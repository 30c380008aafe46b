# ============================================================================
# sweep.tcl    long model records: full linearity and long spectrum
# ============================================================================
# Usage: tclsh model/sweep.tcl PARAMETER_FILE FOLDER
# The parameter file is the one that the model bench wrote at a corner.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach name {measure spectrum} {
    source [file join $root scripts $name.tcl]
}
source [file join $here model_figures.tcl]
if {[llength $argv] != 2} {
    error "usage: sweep.tcl PARAMETER_FILE FOLDER"
}
lassign $argv parameters folder
set parameters [file normalize $parameters]
if {![file readable $parameters]} {
    error "sweep: no parameter file $parameters"
}
file mkdir $folder

set common_modes {0.3 0.9 1.5}
# four ramp samples for each code of a 10-bit converter over the 1.6 V span
set ramp_samples 4096
# 7537 cycles in 16384 samples puts the input at 2.3001 MHz
set spectrum_samples 16384
set spectrum_cycles  7537
set step_ns 0.5

set program [model_figures::compile $root $folder]

proc run_model {name arguments} {
    global folder program parameters
    return [model_figures::run $program $parameters $folder $name $arguments]
}

puts "parameters: $parameters"
foreach common_mode $common_modes {
    # ramp from -400 to +400 mV, one level a conversion
    set record [run_model ramp_$common_mode [list +mode=ramp +vicm=$common_mode \
        +samples=$ramp_samples +model_step=$step_ns +model_quiet]]
    set rows [model_figures::read_record $record 2 $ramp_samples]
    set inputs [lmap row $rows {lindex $row 0}]
    set outputs [lmap row $rows {lindex $row 1}]
    set error_pct [measure::endpoint_error $inputs $outputs 1.6]
    puts [format "ramp at %.1f V: %d levels, end-point linearity error %.4f %% of 1.6 V (%.3f LSB of 10 bits)" \
        $common_mode $ramp_samples $error_pct [expr {$error_pct / 100.0 * 1024}]]

    set record [run_model long_$common_mode [list +mode=spectrum +vicm=$common_mode \
        +samples=$spectrum_samples +cycles=$spectrum_cycles +model_step=$step_ns]]
    set values [lmap row [model_figures::read_record $record 1 $spectrum_samples] {lindex $row 0}]
    set figures [model_figures::spectrum $values $spectrum_cycles]
    puts [format "spectrum at %.1f V: %d samples, sfdr %.2f dB, hd2 %.2f dB, hd3 %.2f dB" $common_mode \
        $spectrum_samples [dict get $figures sfdr_db] [dict get $figures hd2_db] [dict get $figures hd3_db]]
}
