# ============================================================================
# noise.tcl    input-referred noise estimate from .noise in track and hold
# ============================================================================
# ngspice has no periodic noise analysis, so this is an estimate. The track
# state gives the charge frozen on the summing node when S_x opens, and the
# hold state gives the output noise that the ADC samples.
set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here hold_bench.tcl]

# Summing-node island over Cs: (Cs + Cf + Cp)/Cs with 2 pF, 1 pF and 0.25 pF.
set island_ratio 1.625
set band "dec 20 1k 10g"

lassign [hold_bench::environment] folder
cd $folder

# ----------------------------------------------------------------------------
# Track state
# ----------------------------------------------------------------------------
set control [join [list \
    "noise v(x_p,x_n) vinput $band" "setplot noise2" "let summing_uv = 1e6*onoise_total" \
    "echo \"noise 0: \$&summing_uv\"" "reset" \
    "noise v(xsampler.bot_p,xsampler.bot_n) vinput $band" "setplot noise4" "let plate_uv = 1e6*onoise_total" \
    "echo \"noise 1: \$&plate_uv\""] "\n"]
set deck [hold_bench::write_deck noise_track {phase1 {vdd} phase1e {vdd} phase2 0} $control]
set rows [measure::tagged_rows [hold_bench::run $deck] noise]
set summing [lindex $rows 0 1]
set plate [lindex $rows 1 1]
set sampled [expr {hypot($island_ratio * $summing, $plate)}]

# ----------------------------------------------------------------------------
# Hold state
# ----------------------------------------------------------------------------
set control [join [list \
    "noise v(out_p,out_n) vinput $band" "setplot noise2" "let output_uv = 1e6*onoise_total" \
    "echo \"noise 0: \$&output_uv\""] "\n"]
set deck [hold_bench::write_deck noise_hold {} $control]
set text [hold_bench::run $deck]
set reasons [hold_bench::railed $text]
if {[llength $reasons]} {
    foreach reason $reasons {
        puts "operating point railed: $reason"
    }
    puts "no hold noise is given for a railed operating point"
    exit 0
}
set hold [expr {[lindex [measure::tagged_rows $text noise] 0 1] / 2.0}]

puts "estimate from .noise, not a periodic noise analysis"
puts [format "summing_node_uv = %.2f" $summing]
puts [format "bottom_plate_uv = %.2f" $plate]
puts [format "sampled_uv = %.2f" $sampled]
puts [format "hold_uv = %.2f" $hold]
puts [format "input_uv = %.2f" [expr {hypot($sampled, $hold)}]]
