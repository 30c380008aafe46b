# ============================================================================
# flow_test.tcl    readers of the flow's reports
# ============================================================================
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root flow flow_reports.tcl]

set cases  [file join $root tests cases]
scratch_folder flow

set route   [file join $cases flow_route_two.txt]
set empty   [write_case empty.rpt ""]
set clean   [write_case clean.log "\[INFO DRT-0199\]   Number of violations = 0.\n\[INFO ANT-0002\] Found 0 net violations.\n"]
set three   [write_case three.log "\[INFO DRT-0199\]   Number of violations = 3.\n"]
set missing [file join $scratch none.rpt]

# ----------------------------------------------------------------------------
# Routing DRC
# ----------------------------------------------------------------------------
near "two listed violations" [flow_reports::drc_count [file join $cases flow_drc_two.rpt] $route] 2 0
near "empty report, clean log" [flow_reports::drc_count $empty $clean] 0 0
fails "report and log disagree" {flow_reports::drc_count [file join $cases flow_drc_two.rpt] $three}
fails "empty report, log counts 3" {flow_reports::drc_count $empty $three}
fails "garbled report" {flow_reports::drc_count [file join $cases flow_drc_garbled.rpt] $route}
fails "missing report" {flow_reports::drc_count $missing $route}
fails "missing log" {flow_reports::drc_count $empty $missing}
fails "log without a count" {flow_reports::drc_count $empty $empty}

# ----------------------------------------------------------------------------
# Antennas
# ----------------------------------------------------------------------------
near "three antenna nets" [flow_reports::antenna_count [file join $cases flow_antenna_one.rpt] $route] 3 0
near "no antenna net" [flow_reports::antenna_count $empty $clean] 0 0
fails "report lists what the log does not" {flow_reports::antenna_count [file join $cases flow_antenna_one.rpt] $clean}
fails "missing antenna report" {flow_reports::antenna_count $missing $route}
fails "log without an antenna count" {flow_reports::antenna_count $empty $three}

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
near "hold worse" [flow_reports::worst_slack "setup_slack_ns = 1.8212\nhold_slack_ns = 0.5065\n"] 0.5065 1e-9
near "setup worse" [flow_reports::worst_slack "hold_slack_ns = 0.5065\nsetup_slack_ns = -0.2500\n"] -0.25 1e-9
fails "no hold slack" {flow_reports::worst_slack "setup_slack_ns = 1.8212\n"}
fails "garbled slack" {flow_reports::worst_slack "setup_slack_ns = INF\nhold_slack_ns = 0.5\n"}
fails "unconstrained slack" {flow_reports::worst_slack "setup_slack_ns = 1.0e+30\nhold_slack_ns = 0.5\n"}

# ----------------------------------------------------------------------------
# Script without its folder
# ----------------------------------------------------------------------------
set saved [array get env]
unset -nocomplain env(SIGNOFF_DIR)
truth "flow needs SIGNOFF_DIR" [catch {exec tclsh [file join $root flow flow.tcl] 2>@1}] "exited 0"
array set env $saved

summary flow
