# ============================================================================
# spectrum.tcl    FFT, harmonics and SFDR of coherent records
# ============================================================================
package provide spectrum 1.0

namespace eval spectrum {}

# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
proc spectrum::is_power_of_two {count} {
    return [expr {$count >= 2 && ($count & ($count - 1)) == 0}]
}

proc spectrum::check_numbers {values} {
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase "*nan*" $value]
            || [string match -nocase "*inf*" $value]} {
            error "spectrum: '$value' is not a number"
        }
    }
}

# A record sampled on a closed interval of whole cycles carries one closing
# point too many, at the phase of the first. The step must be uniform, and
# the first 2^k samples are returned.
proc spectrum::uniform_record {times values} {
    set count [expr {[llength $times] - 1}]
    if {[llength $values] != [llength $times]} {
        error "spectrum: [llength $times] times against [llength $values] values"
    }
    if {![is_power_of_two $count]} {
        error "spectrum: [llength $times] points, not a power of two plus the closing point"
    }
    check_numbers $times
    check_numbers $values
    set step [expr {([lindex $times end] - [lindex $times 0]) / $count}]
    if {$step <= 0} {
        error "spectrum: record has no time span"
    }
    for {set i 1} {$i <= $count} {incr i} {
        set expected [expr {[lindex $times 0] + $i * $step}]
        if {abs([lindex $times $i] - $expected) > 1e-3 * $step} {
            error "spectrum: sample $i at [lindex $times $i] s is off the uniform grid"
        }
    }
    return [lrange $values 0 end-1]
}

# ----------------------------------------------------------------------------
# Radix-2 FFT
# ----------------------------------------------------------------------------
# Iterative, decimation in time, X[k] = sum x[n] exp(-j 2 pi k n / N).
proc spectrum::fft {real imag} {
    set count [llength $real]
    if {![is_power_of_two $count]} {
        error "spectrum: FFT of $count samples, not a power of two"
    }
    if {[llength $imag] != $count} {
        error "spectrum: real and imaginary parts differ in length"
    }
    check_numbers $real
    check_numbers $imag

    # bit-reversed order
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }
    set re [lrepeat $count 0.0]
    set im [lrepeat $count 0.0]
    for {set i 0} {$i < $count} {incr i} {
        set reversed 0
        for {set b 0} {$b < $bits} {incr b} {
            if {$i & (1 << $b)} {
                set reversed [expr {$reversed | (1 << ($bits - 1 - $b))}]
            }
        }
        lset re $reversed [expr {double([lindex $real $i])}]
        lset im $reversed [expr {double([lindex $imag $i])}]
    }

    # butterflies
    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        for {set k 0} {$k < $half} {incr k} {
            set angle [expr {-2.0 * $pi * $k / $size}]
            set wr [expr {cos($angle)}]
            set wi [expr {sin($angle)}]
            for {set start 0} {$start < $count} {incr start $size} {
                set top [expr {$start + $k}]
                set bottom [expr {$top + $half}]
                set br [lindex $re $bottom]
                set bi [lindex $im $bottom]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $top]
                set ai [lindex $im $top]
                lset re $top [expr {$ar + $tr}]
                lset im $top [expr {$ai + $ti}]
                lset re $bottom [expr {$ar - $tr}]
                lset im $bottom [expr {$ai - $ti}]
            }
        }
    }
    return [list $re $im]
}

# ----------------------------------------------------------------------------
# One-sided amplitudes
# ----------------------------------------------------------------------------
# Peak amplitude of each bin from 0 to N/2, so a sine of amplitude A at a
# coherent bin reads A. No window is applied: the record must hold a whole
# number of cycles.
proc spectrum::amplitudes {samples} {
    set count [llength $samples]
    lassign [fft $samples [lrepeat $count 0.0]] re im
    set half [expr {$count / 2}]
    set result {}
    for {set k 0} {$k <= $half} {incr k} {
        set magnitude [expr {hypot([lindex $re $k], [lindex $im $k]) / $count}]
        if {$k > 0 && $k < $half} {
            set magnitude [expr {2.0 * $magnitude}]
        }
        lappend result $magnitude
    }
    return $result
}

# ----------------------------------------------------------------------------
# Fundamental, harmonics and SFDR
# ----------------------------------------------------------------------------
# Largest bin other than DC.
proc spectrum::fundamental {amplitudes} {
    set best 0
    set largest 0.0
    for {set k 1} {$k < [llength $amplitudes]} {incr k} {
        if {[lindex $amplitudes $k] > $largest} {
            set largest [lindex $amplitudes $k]
            set best $k
        }
    }
    if {$best == 0} {
        error "spectrum: no fundamental"
    }
    return $best
}

# Bin of harmonic ORDER of BIN, folded about DC and N/2.
proc spectrum::harmonic_bin {bin order count} {
    set folded [expr {($order * $bin) % $count}]
    if {$folded > $count / 2} {
        set folded [expr {$count - $folded}]
    }
    return $folded
}

proc spectrum::ratio_db {value reference} {
    if {$reference <= 0} {
        error "spectrum: no reference amplitude"
    }
    # an exactly empty bin reads -300 dB rather than failing the log
    return [expr {20.0 * log10(max($value, 1e-15 * $reference) / $reference)}]
}

# Harmonic ORDER against the fundamental at BIN, in dB.
proc spectrum::harmonic_db {amplitudes bin order} {
    set count [expr {2 * ([llength $amplitudes] - 1)}]
    set target [harmonic_bin $bin $order $count]
    if {$target == 0 || $target == $bin} {
        error "spectrum: harmonic $order of bin $bin folds onto bin $target"
    }
    return [ratio_db [lindex $amplitudes $target] [lindex $amplitudes $bin]]
}

# Fundamental at BIN over the largest other bin except DC, in dB.
proc spectrum::sfdr_db {amplitudes bin} {
    set spur 0.0
    for {set k 1} {$k < [llength $amplitudes]} {incr k} {
        if {$k != $bin && [lindex $amplitudes $k] > $spur} {
            set spur [lindex $amplitudes $k]
        }
    }
    return [expr {-[ratio_db $spur [lindex $amplitudes $bin]]}]
}

# Largest of harmonics FIRST to LAST against the fundamental at BIN, as
# {order dB}. Each order is read as harmonic_db reads it, folded, so a
# harmonic that folds onto DC or the fundamental fails the whole search.
proc spectrum::largest_harmonic {amplitudes bin {first 2} {last 7}} {
    if {$first < 2 || $last < $first} {
        error "spectrum: no harmonics from $first to $last"
    }
    set worst {}
    for {set order $first} {$order <= $last} {incr order} {
        set level [harmonic_db $amplitudes $bin $order]
        if {[llength $worst] == 0 || $level > [lindex $worst 1]} {
            set worst [list $order $level]
        }
    }
    return $worst
}
