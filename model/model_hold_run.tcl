# ============================================================================
# model_hold_run.tcl    hold and sampling parameters of the model, one corner
# ============================================================================
# Runs the hold decks (model/model_hold.tcl) and the sampling deck
# (model/model_sample.tcl) in a process of its own, so that model/model.tcl
# runs them beside the track-path tables, which need neither. Writes the
# parameters as one Tcl dict to hold.dict in $SIGNOFF_DIR; any failure exits
# non-zero before the file is written.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach name {measure spice_pipe hold_bench} {
    source [file join $root scripts $name.tcl]
}
foreach name {model_hold model_sample} {
    source [file join $here $name.tcl]
}

lassign [hold_bench::environment] folder header netlist
set record [file join $folder hold.dict]
file delete $record
set hold [model_hold::parameters]
dict set hold sample_gain [model_sample::run $hold]
set handle [open $record.part w]
puts $handle $hold
close $handle
file rename -force $record.part $record
puts "hold parameters written to $record"
