# ============================================================================
# track_post.tcl    harmonics of the charge on Cs in track
# ============================================================================
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] spectrum.tcl]

set path [file join $env(SIGNOFF_DIR) track.txt]
lassign [measure::waveform [measure::read_file $path]] times values
set samples [spectrum::uniform_record $times $values]

# the deck names the cycles in its record, where the fundamental must fall
set log [measure::read_file [file join $env(SIGNOFF_DIR) run.log]]
if {![regexp -line {^record cycles (\d+)\s*$} $log -> cycles]} {
    error "track: run.log names no record length in cycles"
}

set amplitudes [spectrum::amplitudes $samples]
set bin [spectrum::fundamental $amplitudes]
if {$bin != $cycles} {
    error "track: largest bin $bin, but the record holds $cycles cycles"
}
puts [format "fundamental_mv = %.5g" [expr {1e3 * [lindex $amplitudes $bin]}]]
for {set order 2} {$order <= 7} {incr order} {
    puts [format "hd${order}_db = %.4g" [spectrum::harmonic_db $amplitudes $bin $order]]
}
lassign [spectrum::largest_harmonic $amplitudes $bin 2 7] order level
puts [format "hd_max_db = %.4g" $level]
puts "hd_max_order = $order"
