# ============================================================================
# make_spectrum_case.tcl    writes the made-up spectrum case of the plot tests
# ============================================================================
# Run once by hand (tclsh tests/make_spectrum_case.tcl); its output,
# tests/cases/spectrum_0.9.txt, is committed. 512 bins of a 1024-sample
# record: a wavy floor near -110 dBFS, the fundamental at bin 471, HD2 folded
# to bin 82 and HD3 folded to bin 389.
set here [file dirname [file normalize [info script]]]
set peaks {471 -0.5 82 -75.0 389 -70.0}
set handle [open [file join $here cases spectrum_0.9.txt] w]
puts $handle "# made-up model spectrum written by tests/make_spectrum_case.tcl: fundamental at bin 471 (-0.5 dBFS), HD2 at bin 82 (-75 dBFS), HD3 at bin 389 (-70 dBFS), floor near -110 dBFS"
for {set bin 0} {$bin < 512} {incr bin} {
    set level [expr {-110.0 + 3.0 * sin(0.4 * $bin) + 2.0 * sin(0.071 * $bin)}]
    if {[dict exists $peaks $bin]} {
        set level [dict get $peaks $bin]
    }
    puts $handle [format "%d %.2f" $bin $level]
}
close $handle
