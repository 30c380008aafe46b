# ============================================================================
# noise.tcl    input-referred noise estimate from .noise in track and hold
# ============================================================================
# ngspice has no periodic noise analysis, so this is an estimate. The track
# state gives the charge frozen on the summing node when S_x opens, and the
# hold state gives the output noise that the ADC samples.
set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here hold_bench.tcl]

set band "dec 20 1k 10g"

lassign [hold_bench::environment] folder
cd $folder

# ----------------------------------------------------------------------------
# Track state
# ----------------------------------------------------------------------------
# The charge frozen on each summing-node island when S_x opens is
# (Cs + Cf + Cp) vx - Cs vb - Cf vout. Divided by Cs it is the sampled error
# referred to the input. The probe is a bench-only, noiseless VCVS that forms
# it from the differential voltages, with Cs = 2 pF, Cf = 1 pF, Cp = 0.25 pF.
set probe {eprobe sampled 0 vol='1.625*v(x_p,x_n) - v(xsampler.bot_p,xsampler.bot_n) - 0.5*v(out_p,out_n)'}
set control [join [list \
    "alter @vinput\[acmag\] = 1" "noise v(sampled) vinput $band" "setplot noise2" "let sampled_uv = 1e6*onoise_total" \
    "echo \"noise 0: \$&sampled_uv\""] "\n"]
set deck [hold_bench::write_deck noise_track {phase1 {vdd} phase1e {vdd} phase2 0} $control [list $probe]]
set sampled [lindex [measure::tagged_rows [hold_bench::run $deck] noise] 0 1]

# ----------------------------------------------------------------------------
# Hold state
# ----------------------------------------------------------------------------
set control [join [list \
    "alter @vinput\[acmag\] = 1" "noise v(out_p,out_n) vinput $band" "setplot noise2" "let output_uv = 1e6*onoise_total" \
    "echo \"noise 0: \$&output_uv\""] "\n"]
set deck [hold_bench::write_deck noise_hold {} $control]
set text [hold_bench::run $deck]
if {[hold_bench::report_railed $text "hold noise"]} {
    exit 0
}
set hold [expr {[lindex [measure::tagged_rows $text noise] 0 1] / 2.0}]

puts "estimate from .noise, not a periodic noise analysis"
puts [format "sampled_uv = %.2f" $sampled]
puts [format "hold_uv = %.2f" $hold]
puts [format "input_uv = %.2f" [expr {hypot($sampled, $hold)}]]
