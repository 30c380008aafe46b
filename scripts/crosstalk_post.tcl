# ============================================================================
# crosstalk_post.tcl    held alternating amplitude against full scale
# ============================================================================
source [file join [file dirname [info script]] measure.tcl]

set log [measure::read_file [file join $env(SIGNOFF_DIR) run.log]]
foreach run {inphase quadrature} {
    set rows [measure::tagged_rows $log $run]
    if {[llength $rows] != 8} {
        error "crosstalk: [llength $rows] $run samples, 8 expected"
    }
    set amplitude($run) [measure::alternating_amplitude [lmap row $rows {lindex $row 1}]]
    puts [format "amplitude_%s_uv = %.4g" $run [expr {1e6 * $amplitude($run)}]]
}
puts [format "level_db = %.4g" [measure::quadrature_db $amplitude(inphase) $amplitude(quadrature) 0.8]]
