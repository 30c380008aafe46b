# ============================================================================
# track_post.tcl    harmonics of the charge on Cs in track
# ============================================================================
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] spectrum.tcl]

set path [file join $env(SIGNOFF_DIR) track.txt]
lassign [measure::waveform [measure::read_file $path]] times values
set samples [spectrum::uniform_record $times $values]

set amplitudes [spectrum::amplitudes $samples]
set bin [spectrum::fundamental $amplitudes]
puts [format "fundamental_mv = %.5g" [expr {1e3 * [lindex $amplitudes $bin]}]]
puts [format "hd2_db = %.4g" [spectrum::harmonic_db $amplitudes $bin 2]]
puts [format "hd3_db = %.4g" [spectrum::harmonic_db $amplitudes $bin 3]]
