# ============================================================================
# linearity_post.tcl    end-point linearity of the held staircase
# ============================================================================
source [file join [file dirname [info script]] measure.tcl]

set rows [measure::tagged_rows [measure::read_file [file join $env(SIGNOFF_DIR) run.log]] level]
if {[llength $rows] != 17} {
    error "linearity: [llength $rows] held levels, 17 expected"
}
set inputs  [lmap row $rows {lindex $row 1}]
set outputs [lmap row $rows {lindex $row 2}]
puts [format "error_pct = %.6g" [measure::endpoint_error $inputs $outputs 1.6]]
