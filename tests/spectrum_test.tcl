# ============================================================================
# spectrum_test.tcl    known-answer tests of the FFT and spurs
# ============================================================================
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $here .. scripts spectrum.tcl]

set pi [expr {acos(-1.0)}]

# Sine of AMPLITUDE at BIN plus harmonics {order amplitude phase ...}
proc tone {count bin amplitude harmonics {offset 0.0}} {
    global pi
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set phase [expr {2.0 * $pi * $bin * $n / $count}]
        set value [expr {$offset + $amplitude * sin($phase + 0.3)}]
        foreach {order size shift} $harmonics {
            set value [expr {$value + $size * sin($order * $phase + $shift)}]
        }
        lappend samples $value
    }
    return $samples
}

proc db {value} {
    return [expr {20.0 * log10($value)}]
}

# ----------------------------------------------------------------------------
# FFT against hand results
# ----------------------------------------------------------------------------
lassign [spectrum::fft {1 0 0 0 0 0 0 0} [lrepeat 8 0]] re im
near "impulse, bin 0" [lindex $re 0] 1.0 1e-12
near "impulse, bin 5" [lindex $re 5] 1.0 1e-12
near "impulse, no imaginary" [lindex $im 3] 0.0 1e-12

set cosine {}
set sine {}
for {set n 0} {$n < 8} {incr n} {
    lappend cosine [expr {cos(2.0 * $pi * $n / 8)}]
    lappend sine [expr {sin(2.0 * $pi * $n / 8)}]
}
lassign [spectrum::fft $cosine [lrepeat 8 0]] re im
near "cosine, bin 1" [lindex $re 1] 4.0 1e-12
near "cosine, bin 7" [lindex $re 7] 4.0 1e-12
near "cosine, bin 2" [lindex $re 2] 0.0 1e-12
lassign [spectrum::fft $sine [lrepeat 8 0]] re im
near "sine, bin 1 imaginary" [lindex $im 1] -4.0 1e-12
near "sine, bin 7 imaginary" [lindex $im 7] 4.0 1e-12

set step {1 1 1 1 0 0 0 0}
lassign [spectrum::fft $step [lrepeat 8 0]] re im
near "step, bin 0" [lindex $re 0] 4.0 1e-12
near "step, bin 1 real" [lindex $re 1] 1.0 1e-12
near "step, bin 1 imaginary" [lindex $im 1] [expr {-1.0 - sqrt(2.0)}] 1e-12
near "step, bin 3 imaginary" [lindex $im 3] [expr {1.0 - sqrt(2.0)}] 1e-12

# ----------------------------------------------------------------------------
# Amplitudes and the fundamental
# ----------------------------------------------------------------------------
set amplitudes [spectrum::amplitudes [tone 64 5 0.4 {} 0.9]]
near "amplitude of a sine" [lindex $amplitudes 5] 0.4 1e-12
near "DC offset" [lindex $amplitudes 0] 0.9 1e-12
near "fundamental bin" [spectrum::fundamental $amplitudes] 5 0
near "bins" [llength $amplitudes] 33 0

# ----------------------------------------------------------------------------
# Harmonics and SFDR, both orders of size
# ----------------------------------------------------------------------------
set hd2 [expr {0.4 * 1e-3}]
set hd3 [expr {0.4 * 10 ** (-70 / 20.0)}]
set amplitudes [spectrum::amplitudes [tone 1024 5 0.4 [list 2 $hd2 1.1 3 $hd3 -0.7] 0.9]]
set bin [spectrum::fundamental $amplitudes]
near "second larger, fundamental" $bin 5 0
near "second larger, HD2" [spectrum::harmonic_db $amplitudes $bin 2] -60.0 1e-6
near "second larger, HD3" [spectrum::harmonic_db $amplitudes $bin 3] -70.0 1e-6
near "second larger, SFDR" [spectrum::sfdr_db $amplitudes $bin] 60.0 1e-6

set amplitudes [spectrum::amplitudes [tone 1024 5 0.4 [list 2 $hd3 0.2 3 $hd2 2.5] 0.9]]
set bin [spectrum::fundamental $amplitudes]
near "third larger, HD2" [spectrum::harmonic_db $amplitudes $bin 2] -70.0 1e-6
near "third larger, HD3" [spectrum::harmonic_db $amplitudes $bin 3] -60.0 1e-6
near "third larger, SFDR" [spectrum::sfdr_db $amplitudes $bin] 60.0 1e-6

# 471 cycles in 1024: the second and third fold to bins 82 and 389
set amplitudes [spectrum::amplitudes [tone 1024 471 0.8 [list 2 0.0008 0.4 3 0.00008 1.3]]]
set bin [spectrum::fundamental $amplitudes]
near "folded, fundamental" $bin 471 0
near "folded, second bin" [spectrum::harmonic_bin 471 2 1024] 82 0
near "folded, third bin" [spectrum::harmonic_bin 471 3 1024] 389 0
near "folded, HD2" [spectrum::harmonic_db $amplitudes $bin 2] -60.0 1e-6
near "folded, HD3" [spectrum::harmonic_db $amplitudes $bin 3] -80.0 1e-6
near "folded, SFDR" [spectrum::sfdr_db $amplitudes $bin] 60.0 1e-6

# a spur off the harmonics, larger than both
set samples [tone 1024 471 0.8 [list 2 0.0008 0.4 3 0.00008 1.3]]
set samples [lmap value $samples n [lsearch -all $samples *] {
    expr {$value + 0.004 * cos(2.0 * $pi * 200 * $n / 1024)}
}]
set amplitudes [spectrum::amplitudes $samples]
near "odd spur, SFDR" [spectrum::sfdr_db $amplitudes 471] [expr {-[db 0.005]}] 1e-6
near "odd spur, HD2 unchanged" [spectrum::harmonic_db $amplitudes 471 2] -60.0 1e-6

near "no harmonic" [spectrum::harmonic_db [spectrum::amplitudes [tone 64 3 1.0 {}]] 3 2] -300.0 20.0

# ----------------------------------------------------------------------------
# Largest harmonic, HD2 to HD7
# ----------------------------------------------------------------------------
# 471 cycles in 1024 fold HD4 to HD7 onto bins 164, 307, 246 and 225.
set levels {2 -84.0 3 -71.0 4 -90.0 5 -66.0 6 -95.0 7 -88.0}
proc harmonic_set {amplitude levels} {
    set harmonics {}
    foreach {order level} $levels {
        lappend harmonics $order [expr {$amplitude * 10 ** ($level / 20.0)}] [expr {0.37 * $order}]
    }
    return $harmonics
}
set amplitudes [spectrum::amplitudes [tone 1024 471 0.8 [harmonic_set 0.8 $levels]]]
foreach {order bin} {4 164 5 307 6 246 7 225} {
    near "folded, harmonic $order bin" [spectrum::harmonic_bin 471 $order 1024] $bin 0
}
lassign [spectrum::largest_harmonic $amplitudes 471] order level
near "fifth larger, order" $order 5 0
near "fifth larger, level" $level -66.0 0.1
near "fifth larger, HD5" [spectrum::harmonic_db $amplitudes 471 5] -66.0 1e-6
near "fifth larger, HD3" [spectrum::harmonic_db $amplitudes 471 3] -71.0 1e-6

set amplitudes [spectrum::amplitudes [tone 1024 471 0.8 [harmonic_set 0.8 {2 -84.0 3 -66.0 4 -90.0 5 -71.0 6 -95.0 7 -88.0}]]]
lassign [spectrum::largest_harmonic $amplitudes 471] order level
near "third larger of seven, order" $order 3 0
near "third larger of seven, level" $level -66.0 0.1

# the ends of the range, and a range that leaves the largest out
set amplitudes [spectrum::amplitudes [tone 1024 5 0.4 [harmonic_set 0.4 {2 -61.0 3 -75.0 7 -79.0 8 -50.0}]]]
lassign [spectrum::largest_harmonic $amplitudes 5] order level
near "second largest of seven, order" $order 2 0
near "second largest of seven, level" $level -61.0 0.1
set amplitudes [spectrum::amplitudes [tone 1024 5 0.4 [harmonic_set 0.4 {2 -79.0 3 -75.0 7 -61.0 8 -50.0}]]]
lassign [spectrum::largest_harmonic $amplitudes 5] order level
near "seventh largest of seven, order" $order 7 0
near "seventh largest of seven, level" $level -61.0 0.1
lassign [spectrum::largest_harmonic $amplitudes 5 2 3] order level
near "second and third only, order" $order 3 0
near "second and third only, level" $level -75.0 0.1

# 32 samples at bin 4: HD4 folds onto bin 16, HD7 onto the fundamental
set short [spectrum::amplitudes [tone 32 4 1.0 {}]]
fails "largest, seventh on the fundamental" {spectrum::largest_harmonic $short 4}
fails "largest, empty range" {spectrum::largest_harmonic $short 4 5 4}
fails "largest, first harmonic" {spectrum::largest_harmonic $short 4 1 3}
fails "largest, silent record" {spectrum::largest_harmonic [spectrum::amplitudes [lrepeat 32 0.0]] 4}
fails "largest, text amplitude" {spectrum::largest_harmonic [lreplace $short 12 12 abc] 4 2 3}

# ----------------------------------------------------------------------------
# Record on a closed interval
# ----------------------------------------------------------------------------
set times {}
set values {}
for {set n 0} {$n <= 16} {incr n} {
    lappend times [expr {1e-6 + $n * 2.5e-9}]
    lappend values [expr {0.01 * $n}]
}
set record [spectrum::uniform_record $times $values]
near "record length" [llength $record] 16 0
near "record first" [lindex $record 0] 0.0 0
near "record last" [lindex $record end] 0.15 1e-12
fails "record without closing point" {spectrum::uniform_record [lrange $times 0 end-1] [lrange $values 0 end-1]}
fails "record off grid" {spectrum::uniform_record [lreplace $times 7 7 1.02e-6] $values}
fails "record lengths differ" {spectrum::uniform_record $times [lrange $values 1 end]}

# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------
fails "not a power of two" {spectrum::amplitudes [tone 1000 5 0.4 {}]}
fails "empty record" {spectrum::amplitudes {}}
fails "one sample" {spectrum::amplitudes {0.5}}
fails "text sample" {spectrum::amplitudes {0.1 0.2 abc 0.4}}
fails "nan sample" {spectrum::amplitudes {0.1 0.2 nan 0.4}}
fails "silent record" {spectrum::fundamental [spectrum::amplitudes [lrepeat 16 0.9]]}
fails "harmonic on DC" {spectrum::harmonic_db [spectrum::amplitudes [tone 16 4 1.0 {}]] 4 4}
fails "harmonic on fundamental" {spectrum::harmonic_db [spectrum::amplitudes [tone 16 4 1.0 {}]] 4 3}

# ----------------------------------------------------------------------------
# Post script of the track bench
# ----------------------------------------------------------------------------
proc run_post {folder} {
    global env root
    set env(SIGNOFF_DIR) $folder
    return [exec tclsh [file join $root scripts track_post.tcl] 2>@1]
}

set folder [file join $root build tests track_post]
file delete -force $folder
file mkdir $folder
set samples [tone 256 5 0.35 [list 2 [expr {0.35 * 10 ** (-80 / 20.0)}] 0.9 3 [expr {0.35 * 10 ** (-66 / 20.0)}] 0.1] 0.02]
set handle [open [file join $folder track.txt] w]
for {set n 0} {$n <= 256} {incr n} {
    puts $handle [format "%.10e %.10e" [expr {4.3482e-7 + $n * 8.4926e-9}] [lindex $samples [expr {$n % 256}]]]
}
close $handle
set handle [open [file join $folder run.log] w]
puts $handle "record cycles 5"
close $handle
set printed [figures [run_post $folder]]
near "post, fundamental" [dict get $printed fundamental_mv] 350.0 0.01
near "post, HD2" [dict get $printed hd2_db] -80.0 0.01
near "post, HD3" [dict get $printed hd3_db] -66.0 0.01
truth "post, HD5 empty" [expr {[dict get $printed hd5_db] < -200}] "HD5 [dict get $printed hd5_db] dB"
near "post, largest" [dict get $printed hd_max_db] -66.0 0.01
near "post, largest order" [dict get $printed hd_max_order] 3 0

# HD5 above HD3 in the record, then HD3 above HD5
foreach {name levels order level} {
    fifth {2 -80.0 3 -70.0 5 -63.4 7 -77.0} 5 -63.4
    third {2 -80.0 3 -63.4 5 -70.0 7 -77.0} 3 -63.4
} {
    set samples [tone 256 5 0.35 [harmonic_set 0.35 $levels] 0.02]
    set handle [open [file join $folder track.txt] w]
    for {set n 0} {$n <= 256} {incr n} {
        puts $handle [format "%.10e %.10e" [expr {4.3482e-7 + $n * 8.4926e-9}] [lindex $samples [expr {$n % 256}]]]
    }
    close $handle
    set printed [figures [run_post $folder]]
    near "post, $name larger, largest" [dict get $printed hd_max_db] $level 0.01
    near "post, $name larger, order" [dict get $printed hd_max_order] $order 0
    near "post, $name larger, HD7" [dict get $printed hd7_db] -77.0 0.01
    foreach other {4 6} {
        truth "post, $name larger, HD$other empty" [expr {[dict get $printed hd${other}_db] < -200}] \
            "HD$other [dict get $printed hd${other}_db] dB"
    }
}
set handle [open [file join $folder run.log] w]
puts $handle "record cycles 7"
close $handle
fails "post, fundamental off its bin" {run_post $folder}
file delete [file join $folder run.log]
fails "post, no run.log" {run_post $folder}
set handle [open [file join $folder run.log] w]
puts $handle "record cycles 5"
close $handle
file copy -force [file join $here cases track_garbled.txt] [file join $folder track.txt]
fails "post, garbled record" {run_post $folder}
file delete [file join $folder track.txt]
fails "post, missing record" {run_post $folder}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------
summary spectrum
