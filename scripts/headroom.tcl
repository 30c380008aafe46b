# ============================================================================
# headroom.tcl    OTA output-branch saturation with the outputs apart
# ============================================================================
# The hold state with its outputs held 0.4 V either side of vcm (0.5 and
# 1.3 V), one way and then the other, so that each side reaches both ends of
# the full-scale swing.
set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here loop.tcl]
source [file join $here hold_bench.tcl]

set split 0.8
set sweep "ac dec 10 10k 100k"

lassign [hold_bench::environment] folder
cd $folder

set worst {}
foreach {name sign} {apart_high 1 apart_low -1} {
    set control [join [list \
        "alter @vinj_p\[acmag\] = 0.5" "alter @vinj_n\[acmag\] = 0.5" "alter @vinj_n\[acphase\] = 180" $sweep \
        "let return = v(ota_out_p) - v(ota_out_n)" "let forward = v(break_p) - v(break_n)" \
        "wrdata ${name}_voltage.txt return forward" \
        "alter @vinj_p\[acmag\] = 0" "alter @vinj_n\[acmag\] = 0" \
        "alter @iinj_p\[acmag\] = 0.5" "alter @iinj_n\[acmag\] = 0.5" "alter @iinj_n\[acphase\] = 180" $sweep \
        "let through = i(vinj_p) - i(vinj_n)" "let into = i(vfwd_p) - i(vfwd_n)" \
        "wrdata ${name}_current.txt through into"] "\n"]
    set deck [hold_bench::write_deck $name [list split [expr {$sign * $split}]] $control]
    set text [hold_bench::run $deck]

    # outputs where the split puts them
    foreach row [measure::tagged_rows $text operating] {
        lassign $row index offset
        set target [expr {($index == 0 ? 0.5 : -0.5) * $sign * $split}]
        if {abs($offset - $target) > 5e-3} {
            puts [format "output %d is %.1f mV from vcm, not %.0f mV" [expr {int($index)}] [expr {1e3 * $offset}] [expr {1e3 * $target}]]
            puts "no margin is given for outputs away from their forced levels"
            exit 0
        }
    }

    lassign [hold_bench::branch_margin $text] margin device
    puts [format "%s: smallest margin %.1f mV, %s" $name [expr {1e3 * $margin}] $device]
    if {$worst eq {} || $margin < $worst} {
        set worst $margin
    }

    set voltage [loop::read_complex [file join $folder ${name}_voltage.txt] 2]
    set current [loop::read_complex [file join $folder ${name}_current.txt] 2]
    lassign [loop::from_runs $voltage $current] frequencies gains
    puts [format "%s_loop_gain_db = %.2f" $name [expr {20 * log10([loop::magnitude [lindex $gains 0]])}]]
}
puts [format "margin_mv = %.2f" [expr {1e3 * $worst}]]
