# ============================================================================
# logic.tcl    logic bench around the model and reset test in Icarus
# ============================================================================
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model model_params.tcl]

set usage "usage: logic.tcl ?--model FILE? ?--params FILE? ?--control FILE?"
set paths [dict create \
    --model   [file join $root model rinth.sv] \
    --params  [file join $root tests cases model_typical.par] \
    --control [file join $root rtl control.sv]]
if {[llength $argv] % 2} {
    puts stderr $usage
    exit 1
}
foreach {option value} $argv {
    if {![dict exists $paths $option]} {
        puts stderr $usage
        exit 1
    }
    dict set paths $option [file normalize $value]
}
if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "logic: SIGNOFF_DIR is not set"
    exit 1
}
dict for {option path} $paths {
    if {![file readable $path]} {
        puts stderr "logic: no file $path"
        exit 1
    }
}
set model   [dict get $paths --model]
set params  [dict get $paths --params]
set control [dict get $paths --control]
set work    [file normalize $env(SIGNOFF_DIR)]
file mkdir $work

# Compile and run one bench; gives what vvp printed
proc simulate {name sources options plusargs} {
    global work
    set image [file join $work $name.vvp]
    file delete -force $image
    if {[catch {exec iverilog -g2012 -o $image {*}$options {*}$sources 2>@1} message]} {
        puts $message
        puts stderr "logic: $name does not compile"
        exit 1
    }
    set status [catch {exec vvp -n $image {*}$plusargs 2>@1} text]
    set handle [open [file join $work $name.log] w]
    puts $handle $text
    close $handle
    if {$status} {
        puts $text
        puts stderr "logic: $name failed to run"
        exit 1
    }
    return $text
}

# The value of a line "NAME = N" that a bench printed
proc figure {text name bench} {
    if {![regexp -line "^$name = (\\d+)\\s*$" $text -> value]} {
        puts $text
        puts stderr "logic: $bench printed no $name"
        exit 1
    }
    return $value
}

# ----------------------------------------------------------------------------
# Tolerance of the held output
# ----------------------------------------------------------------------------
if {[catch {
    set values [model_params::read $params]
    set limits [model_params::tolerance $values]
} message]} {
    puts stderr "logic: $message"
    exit 1
}
dict with limits {
    puts [format "held tolerance %.3f mV (trim step %.4f mV, kT/C bound %.4f mV rms)" \
        [expr {1000 * $tolerance}] [expr {1000 * $step}] [expr {1000 * $sigma}]]
}

# ----------------------------------------------------------------------------
# Bench around the model
# ----------------------------------------------------------------------------
set text [simulate logic_tb \
    [list [file join $root benches logic_tb.sv] $control $model] \
    [list -s logic_tb "-DMODEL_PARAMS=\"$params\""] \
    [list +vos=[dict get $values vos] +step=[dict get $limits step] \
        +tolerance=[dict get $limits tolerance]]]
foreach line [split $text "\n"] {
    if {[string match "FAIL*" $line] || [string match "worst held*" $line]} {
        puts $line
    }
}
set checks   [figure $text checks logic_tb]
set failures [figure $text failures logic_tb]

# ----------------------------------------------------------------------------
# Reset from unknown inputs
# ----------------------------------------------------------------------------
set text [simulate control_reset_tb \
    [list [file join $root benches control_reset_tb.sv] $control] \
    [list -s control_reset_tb] {}]
set unknown [figure $text unknown_outputs control_reset_tb]

puts "checks = $checks"
puts "failures = $failures"
puts "unknown_outputs = $unknown"
