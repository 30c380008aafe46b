# ============================================================================
# stability.tcl    loop margins of the hold state by double injection
# ============================================================================
set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here loop.tcl]
source [file join $here hold_bench.tcl]

# ----------------------------------------------------------------------------
# Four AC runs
# ----------------------------------------------------------------------------
# Differential injections go in antiphase at both OTA outputs, the common-mode
# injection at cmc, first as a series voltage and then as a shunt current.
set sweep "ac dec 40 10k 5g"
set control [join [list \
    "alter @vinj_p\[acmag\] = 0.5" "alter @vinj_n\[acmag\] = 0.5" "alter @vinj_n\[acphase\] = 180" $sweep \
    "let return = v(ota_out_p) - v(ota_out_n)" "let forward = v(break_p) - v(break_n)" \
    "wrdata dm_voltage.txt return forward" \
    "alter @vinj_p\[acmag\] = 0" "alter @vinj_n\[acmag\] = 0" \
    "alter @iinj_p\[acmag\] = 0.5" "alter @iinj_n\[acmag\] = 0.5" "alter @iinj_n\[acphase\] = 180" $sweep \
    "let through = i(vinj_p) - i(vinj_n)" "let into = i(vfwd_p) - i(vfwd_n)" \
    "wrdata dm_current.txt through into" \
    "alter @iinj_p\[acmag\] = 0" "alter @iinj_n\[acmag\] = 0" \
    "alter @vinj_c\[acmag\] = 1" $sweep \
    "let return = v(cmc)" "let forward = v(break_c)" \
    "wrdata cm_voltage.txt return forward" \
    "alter @vinj_c\[acmag\] = 0" "alter @iinj_c\[acmag\] = 1" $sweep \
    "let through = i(vinj_c)" "let into = i(vfwd_c)" \
    "wrdata cm_current.txt through into"] "\n"]

lassign [hold_bench::environment] folder
set deck [hold_bench::write_deck stability {} $control]
cd $folder
set text [hold_bench::run $deck]

# ----------------------------------------------------------------------------
# Operating point first
# ----------------------------------------------------------------------------
foreach row [measure::tagged_rows $text operating] {
    puts [format "hold output %d offset from vcm: %.3f mV" {*}[lindex $row 0] [expr {1e3 * [lindex $row 1]}]]
}
if {[hold_bench::report_railed $text margin]} {
    exit 0
}

# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------
proc margin_of {folder prefix} {
    set voltage [loop::read_complex [file join $folder ${prefix}_voltage.txt] 2]
    set current [loop::read_complex [file join $folder ${prefix}_current.txt] 2]
    lassign [loop::from_runs $voltage $current] frequencies gains
    set low [loop::magnitude [lindex $gains 0]]
    lassign [loop::margin $frequencies $gains] unity margin
    return [list $low $unity $margin]
}

lassign [margin_of $folder dm] low unity margin
puts [format "dm_loop_gain_db = %.2f" [expr {20 * log10($low)}]]
puts [format "dm_unity_mhz = %.2f" [expr {$unity / 1e6}]]
puts [format "dm_margin_deg = %.2f" $margin]
lassign [margin_of $folder cm] low unity margin
puts [format "cm_loop_gain_db = %.2f" [expr {20 * log10($low)}]]
puts [format "cm_unity_mhz = %.2f" [expr {$unity / 1e6}]]
puts [format "cm_margin_deg = %.2f" $margin]
