# ============================================================================
# model_figures.tcl    records of the model and their figures
# ============================================================================
package provide model_figures 1.0

namespace eval model_figures {}

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
# Compiles the model and its record bench into FOLDER.
proc model_figures::compile {root folder} {
    set program [file join $folder model.vvp]
    if {[catch {exec iverilog -g2012 -o $program [file join $root model rinth.sv] \
            [file join $root model bench.sv]} message]} {
        error "model_figures: iverilog failed: $message"
    }
    return $program
}

# One run of the bench, NAME.txt and NAME.log in FOLDER. Returns the record.
proc model_figures::run {program parameters folder name arguments} {
    set record [file join $folder $name.txt]
    file delete $record
    if {[catch {exec vvp -n $program +model_params=$parameters +out=$record {*}$arguments \
            > [file join $folder $name.log] 2>@1} message]} {
        error "model_figures: $name failed: $message"
    }
    return $record
}

# ----------------------------------------------------------------------------
# Background runs
# ----------------------------------------------------------------------------
# Starts COMMAND in FOLDER with its output in LOG and its messages in
# ERRORS, and returns the pipe. finish waits for it and fails on a non-zero
# exit status.
proc model_figures::start {folder log errors command} {
    set script {cd "$1" && log=$2 && errors=$3 && shift 3 && exec "$@" > "$log" 2> "$errors"}
    return [open |[list sh -c $script sh $folder $log $errors {*}$command] r]
}

proc model_figures::finish {pipe what} {
    if {[catch {close $pipe} message]} {
        error "model_figures: $what failed: $message"
    }
}

# Waits for the job PIPE that writes the dict RECORD, and returns the dict
# once it holds every one of KEYS, each a number or, for gain_curve, a list
# of number pairs. A failed job reports the last lines of its ERRORS file.
proc model_figures::read_parameters {pipe errors record keys} {
    if {[catch {close $pipe} message]} {
        set tail {}
        if {[file readable $errors]} {
            set handle [open $errors r]
            set tail [join [lrange [split [string trim [read $handle]] "\n"] end-4 end] "\n"]
            close $handle
        }
        error "model_figures: the hold parameters failed: $message\n$tail"
    }
    if {![file readable $record]} {
        error "model_figures: no record $record"
    }
    set handle [open $record r]
    set text [string trim [read $handle]]
    close $handle
    if {[catch {dict size $text}]} {
        error "model_figures: $record is not a dict"
    }
    foreach key $keys {
        if {![dict exists $text $key]} {
            error "model_figures: $record has no $key"
        }
        set value [dict get $text $key]
        if {$key eq "gain_curve"} {
            set values [concat {*}$value]
            if {[llength $value] < 2 || [llength $values] != 2 * [llength $value]} {
                error "model_figures: gain_curve of $record is not a list of pairs"
            }
        } else {
            set values [list $value]
        }
        foreach number $values {
            if {![string is double -strict $number] || [string match -nocase "*n*" $number]} {
                error "model_figures: $key of $record reads '$number'"
            }
        }
    }
    return $text
}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
# Rows "k value ..." numbered from 0 without a gap. Each row must hold
# COLUMNS numbers after its index, and there must be COUNT rows.
proc model_figures::read_record {path columns count} {
    if {![file readable $path]} {
        error "model_figures: no record $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set rows {}
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $columns + 1} {
            error "model_figures: line '$line' of $path does not hold $columns values"
        }
        foreach value $fields {
            if {![string is double -strict $value] || [string match -nocase "*nan*" $value]
                    || [string match -nocase "*inf*" $value]} {
                error "model_figures: unparsed line '$line' of $path"
            }
        }
        if {[lindex $fields 0] != [llength $rows]} {
            error "model_figures: row [llength $rows] of $path is missing or repeated"
        }
        lappend rows [lrange $fields 1 end]
    }
    if {[llength $rows] != $count} {
        error "model_figures: $path holds [llength $rows] rows, expected $count"
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------
# Fundamental bin, SFDR, HD2, HD3 and the largest of HD2 to HD7 with its
# order, of a coherent record whose fundamental must fall on bin CYCLES.
proc model_figures::spectrum {samples cycles} {
    set amplitudes [spectrum::amplitudes $samples]
    set bin [spectrum::fundamental $amplitudes]
    if {$bin != $cycles} {
        error "model_figures: largest bin $bin, but the record holds $cycles cycles"
    }
    lassign [spectrum::largest_harmonic $amplitudes $bin 2 7] order level
    return [dict create \
        amplitudes   $amplitudes \
        sfdr_db      [spectrum::sfdr_db $amplitudes $bin] \
        hd2_db       [spectrum::harmonic_db $amplitudes $bin 2] \
        hd3_db       [spectrum::harmonic_db $amplitudes $bin 3] \
        hd_max_db    $level \
        hd_max_order $order]
}

# ----------------------------------------------------------------------------
# Gain error
# ----------------------------------------------------------------------------
# ROWS are {input held} at the low and the high level. The slope between
# them against 2, in percent.
proc model_figures::gain_error_pct {rows} {
    if {[llength $rows] != 2} {
        error "model_figures: gain needs two levels, got [llength $rows]"
    }
    lassign $rows low high
    lassign $low input_low held_low
    lassign $high input_high held_high
    if {$input_high <= $input_low} {
        error "model_figures: gain levels $input_low and $input_high do not rise"
    }
    set slope [expr {($held_high - $held_low) / ($input_high - $input_low)}]
    return [expr {100.0 * ($slope / 2.0 - 1.0)}]
}

# ----------------------------------------------------------------------------
# Comparison with the transistors
# ----------------------------------------------------------------------------
# PAIRS are {model transistor} values in dB at each common mode. The
# largest absolute difference.
proc model_figures::worst_difference {pairs} {
    if {[llength $pairs] == 0} {
        error "model_figures: nothing to compare"
    }
    set worst 0.0
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "model_figures: pair '$pair' is not two values"
        }
        lassign $pair model transistor
        set worst [expr {max($worst, abs($model - $transistor))}]
    }
    return $worst
}
