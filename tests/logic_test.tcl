# ============================================================================
# logic_test.tcl    logic bench and reset test on known-bad controls
# ============================================================================
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root model model_params.tcl]

set model  [file join $root model rinth.sv]
set params [file join $root tests cases model_typical.par]
if {[llength $argv] == 2} {
    lassign [lmap path $argv {file normalize $path}] model params
} elseif {[llength $argv]} {
    puts "usage: logic_test.tcl ?MODEL PARAMS?"
    exit 1
}
scratch_folder logic

# Runs the logic script in a folder of its own; gives {status figures text}
proc logic {name args} {
    global root scratch env
    set env(SIGNOFF_DIR) [file join $scratch $name]
    set status [catch {exec tclsh [file join $root scripts logic.tcl] {*}$args 2>@1} text]
    return [list $status [figures $text] $text]
}

# A figure, or "none"
proc figure {values name} {
    if {[dict exists $values $name]} {
        return [dict get $values $name]
    }
    return none
}

# A figure that must exceed a count
proc above {name values key limit} {
    set value [figure $values $key]
    truth $name [expr {[string is integer -strict $value] && $value > $limit}] "$key $value"
}

# A copy of rtl/control.sv with one patch applied
proc patched {name patch} {
    global root scratch
    set copy [file join $scratch $name]
    file mkdir [file join $copy rtl]
    file copy [file join $root rtl control.sv] [file join $copy rtl control.sv]
    exec patch -p1 -s -d $copy -i $patch
    return [file join $copy rtl control.sv]
}

# ----------------------------------------------------------------------------
# Tolerance from the parameter file
# ----------------------------------------------------------------------------
set typical {temp 27 vos 0.9e-3 trim_step 0.55e-3 cs_p 2e-12 cs_n 2e-12
    cf_p 1e-12 cf_n 1e-12 cp_p 0.12e-12 cp_n 0.30e-12}
set limits [model_params::tolerance $typical]
near "tolerance is 4 steps" [dict get $limits tolerance] 2.2e-3 1e-12
near "noise of the worse side, n" [dict get $limits sigma] 1.6538e-4 1e-8
set swapped [dict merge $typical {cp_p 0.30e-12 cp_n 0.12e-12}]
near "noise of the worse side, p" [dict get [model_params::tolerance $swapped] sigma] 1.6538e-4 1e-8
set hot [dict remove $typical temp]
near "noise at 100 C without temp" [dict get [model_params::tolerance $hot] sigma] \
    [expr {1.6538e-4 * sqrt(373.15 / 300.15)}] 1e-8
fails "noise too large" {model_params::tolerance [dict merge $typical {cs_p 0.05e-12 cf_p 0.025e-12 cp_p 0.01e-12}]}
fails "no trim step" {model_params::tolerance [dict remove $typical trim_step]}
fails "negative trim step" {model_params::tolerance [dict merge $typical {trim_step -0.55e-3}]}
fails "no vos" {model_params::tolerance [dict remove $typical vos]}

set file [model_params::read [write_case good.par "# typical\ntrim_step 0.55e-3\nvos = -1.2e-3\n\ngain_curve -0.9 0.0102\n  0.9 -0.0101\ncs_p 2e-12\n"]]
near "reads name value" [dict get $file trim_step] 0.55e-3 1e-12
near "reads name = value" [dict get $file vos] -1.2e-3 1e-12
near "table row continues its name" [llength [dict get $file gain_curve]] 4 0
near "name after a table" [dict get $file cs_p] 2e-12 1e-18
fails "garbled parameter line" {model_params::read [write_case garbled.par "trim_step: 0.55e-3\nvos 0\n"]}
fails "table row without a name" {model_params::read [write_case orphan.par "-0.9 0.0102\ntrim_step 0.55e-3\n"]}
fails "missing parameter file" {model_params::read [file join $scratch none.par]}

# ----------------------------------------------------------------------------
# Benches on the control as it is
# ----------------------------------------------------------------------------
lassign [logic clean --model $model --params $params] status values text
truth "clean control runs" [expr {$status == 0}] $text
near "clean control, no failure" [figure $values failures] 0 0
near "clean control, no unknown output" [figure $values unknown_outputs] 0 0
above "clean control, over 1000 checks" $values checks 1000

# ----------------------------------------------------------------------------
# Known-bad controls
# ----------------------------------------------------------------------------
set control [patched decode [file join $root tests faults decode_off_by_one.patch]]
lassign [logic decode --model $model --params $params --control $control] status values text
above "decode off by one fails the bench" $values failures 100
truth "decode off by one shows a wrong channel" [string match "*held*expected*channel*" $text] \
    "no held-output failure"

set control [patched falling [file join $root tests cases code_falling_edge.patch]]
lassign [logic falling --model $model --params $params --control $control] status values text
above "code on the falling edge fails the bench" $values failures 0
truth "code on the falling edge misses the latency" \
    [string match "*after rising phi2*code*expected*" $text] "no latency failure"

set control [patched undriven [file join $root tests cases control_undriven.patch]]
lassign [logic undriven --model $model --params $params --control $control] status values text
near "undriven code5 is one unknown output" [figure $values unknown_outputs] 1 0

# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------
lassign [logic no_model --model [file join $scratch none.sv] --params $params] status
truth "missing model fails" [expr {$status != 0}] "exited 0"
lassign [logic no_params --model $model --params [file join $scratch none.par]] status
truth "missing parameter file fails" [expr {$status != 0}] "exited 0"
lassign [logic garbled_params --model $model --params [file join $scratch garbled.par]] status
truth "garbled parameter file fails" [expr {$status != 0}] "exited 0"
set broken [write_case broken.sv "module control (input logic phi2);\n  assign x = ;\nendmodule\n"]
lassign [logic broken --model $model --params $params --control $broken] status
truth "control that does not compile fails" [expr {$status != 0}] "exited 0"

summary logic
