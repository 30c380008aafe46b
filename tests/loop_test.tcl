# ============================================================================
# loop_test.tcl    known-answer tests of the loop-gain procedures
# ============================================================================
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $here .. scripts loop.tcl]

# ----------------------------------------------------------------------------
# Two-pole loops
# ----------------------------------------------------------------------------
# T = A/((1 + s/p1)(1 + s/p2)) crosses unity where x = w^2 solves
# x^2/(p1 p2)^2 + x (1/p1^2 + 1/p2^2) + 1 - A^2 = 0, with a margin of
# 180 - atan(w/p1) - atan(w/p2) degrees.
proc two_pole {gain pole1 pole2} {
    set pi [expr {acos(-1)}]
    set frequencies {}
    set gains {}
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {1e3 * 10 ** ($i / 50.0)}]
        set w [expr {2 * $pi * $f}]
        set denominator [loop::mul [list 1 [expr {$w / $pole1}]] [list 1 [expr {$w / $pole2}]]]
        lappend frequencies $f
        lappend gains [loop::div [list $gain 0] $denominator]
    }
    return [list $frequencies $gains]
}
set pi [expr {acos(-1)}]
foreach {gain pole1 pole2} {1000 6.28e5 1.885e9 1000 6.28e5 3.14e8 300 1e6 6e8} {
    set a [expr {1.0 / ($pole1 * $pole2) ** 2}]
    set b [expr {1.0 / $pole1 ** 2 + 1.0 / $pole2 ** 2}]
    set c [expr {1.0 - $gain ** 2}]
    set w [expr {sqrt((-$b + sqrt($b ** 2 - 4 * $a * $c)) / (2 * $a))}]
    set expected [expr {180 - (atan($w / $pole1) + atan($w / $pole2)) * 180 / $pi}]
    lassign [two_pole $gain $pole1 $pole2] frequencies gains
    lassign [loop::margin $frequencies $gains] unity margin
    near "margin, poles $pole1 $pole2" $margin $expected 0.2
    near "unity, poles $pole1 $pole2" [expr {$unity / ($w / 2 / $pi)}] 1.0 0.005
}
lassign [two_pole -1000 6.28e5 1.885e9] frequencies gains
fails "positive feedback" {loop::margin $frequencies $gains}
lassign [two_pole 0.5 6.28e5 1.885e9] frequencies gains
fails "below unity" {loop::margin $frequencies $gains}
fails "never crosses" {loop::margin {1 2 3} {{10 0} {9 -1} {8 -2}}}

# ----------------------------------------------------------------------------
# Double injection on a loaded loop
# ----------------------------------------------------------------------------
# The deck in the cases folder breaks a transconductor loop loaded on both
# sides. Its exact loop gain, from the nodal equations, is 10.638 at -0.0129
# degrees at 1 kHz and crosses unity at 34.91 MHz with 47.48 degrees of margin.
set deck [file join $here cases loop_known.sp]
set out [file join [pwd] build tests]
file mkdir $out
if {[catch {exec ngspice -b $deck >& [file join $out loop_known.log]} message]} {
    incr failed
    lappend misses "loop_known.sp: ngspice failed: $message"
} else {
    set voltage [loop::read_complex [file join $out loop_voltage.txt] 2]
    set current [loop::read_complex [file join $out loop_current.txt] 2]
    lassign [loop::from_runs $voltage $current] frequencies gains
    set first [lindex $gains 0]
    near "loaded loop, magnitude" [loop::magnitude $first] 10.638 0.01
    near "loaded loop, phase" [expr {atan2([lindex $first 1], [lindex $first 0]) * 180 / $pi}] -0.0129 0.001
    lassign [loop::margin $frequencies $gains] unity margin
    near "loaded loop, unity" [expr {$unity / 1e6}] 34.91 0.05
    near "loaded loop, margin" $margin 47.48 0.2
}
fails "missing wrdata" {loop::read_complex [file join $out no_such.txt] 2}
fails "garbled wrdata" {loop::read_complex [file join $here cases levels_garbled.txt] 2}

summary loop
