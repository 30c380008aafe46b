# ============================================================================
# model_params.tcl    model parameter file and the held-output tolerance
# ============================================================================
namespace eval model_params {}

# Lines "name value" or "name = value"; #, // and * start comments. A line
# of numbers alone continues the value above it (a curve given as a table).
# Every other line is an error, so a garbled file never reads as a short one.
proc model_params::read {path} {
    if {![file readable $path]} {
        error "model_params: no file $path"
    }
    set handle [open $path r]
    set lines [split [::read $handle] "\n"]
    close $handle
    set values [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [regexp {^(#|//|\*)} $line]} {
            continue
        }
        if {[regexp {^([A-Za-z_]\w*)\s*(?:=\s*|\s+)(\S.*)$} $line -> name value]} {
            dict set values $name [string trim $value]
        } elseif {[info exists name] && [regexp {^[-+0-9.eE\s{},]+$} $line]} {
            dict append values $name " $line"
        } else {
            error "model_params: unparsed line $number of $path: $line"
        }
    }
    return $values
}

# A positive number under NAME
proc model_params::positive {values name} {
    if {![dict exists $values $name]} {
        error "model_params: no $name"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value] || $value <= 0} {
        error "model_params: $name is not a positive number ($value)"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Held-output tolerance
# ----------------------------------------------------------------------------
# A code off by 4 moves the held output by 8 trim steps, so the tolerance is
# 4 steps (output-referred) and a wrong channel is far outside it. Against
# it stands the sampled kT/C noise, bounded as kT/(Cs + Cf + Cp) on each
# summing node, raised by the noise gain (Cs + Cf + Cp)/Cf and summed over the
# two sides, with the worse side's capacitors. Five times that bound must fit
# in half the tolerance, which leaves the other half for gain error and
# settling. Without a temp key the noise is taken at 100 C, the hottest
# corner.
proc model_params::tolerance {values} {
    foreach name {vos} {
        if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
            error "model_params: no number $name"
        }
    }
    set step [positive $values trim_step]
    set celsius 100.0
    if {[dict exists $values temp]} {
        set celsius [dict get $values temp]
        if {![string is double -strict $celsius]} {
            error "model_params: temp is not a number ($celsius)"
        }
    }
    set kt [expr {1.380649e-23 * ($celsius + 273.15)}]

    set sigma 0.0
    foreach side {p n} {
        set total [expr {[positive $values cs_$side] + [positive $values cf_$side] \
            + [positive $values cp_$side]}]
        set node [expr {($total / [positive $values cf_$side]) * sqrt($kt / $total)}]
        set sigma [expr {max($sigma, sqrt(2.0) * $node)}]
    }

    set tolerance [expr {4.0 * $step}]
    if {5.0 * $sigma > $tolerance / 2.0} {
        error [format "model_params: kT/C noise %.3f mV rms is too large for a tolerance of %.3f mV" \
            [expr {1000 * $sigma}] [expr {1000 * $tolerance}]]
    }
    return [dict create tolerance $tolerance step $step sigma $sigma]
}
