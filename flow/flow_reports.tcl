# ============================================================================
# flow_reports.tcl    readers of the OpenROAD flow's reports
# ============================================================================
namespace eval flow_reports {}

proc flow_reports::text {path} {
    if {![file readable $path]} {
        error "flow_reports: no file $path"
    }
    set handle [open $path r]
    set content [read $handle]
    close $handle
    return $content
}

# The last count that a log line "PATTERN N" gives
proc flow_reports::last_count {content pattern what} {
    set counts [regexp -all -inline -line -- $pattern $content]
    if {![llength $counts]} {
        error "flow_reports: no $what in the log"
    }
    return [lindex $counts end]
}

# ----------------------------------------------------------------------------
# Routing DRC
# ----------------------------------------------------------------------------
# The router's report lists one "violation type:" entry for each violation.
# Its count must equal the router's last count in the log, so a report that
# is cut short or unreadable fails rather than reading as clean.
proc flow_reports::drc_count {report log} {
    set content [text $report]
    set listed [regexp -all -line {^\s*violation type:} $content]
    if {$listed == 0 && [string trim $content] ne ""} {
        error "flow_reports: unparsed DRC report $report"
    }
    set logged [last_count [text $log] {Number of violations = (\d+)\.?\s*$} "router DRC count"]
    if {$listed != $logged} {
        error "flow_reports: $report lists $listed violations, the log counts $logged"
    }
    return $listed
}

# ----------------------------------------------------------------------------
# Antennas
# ----------------------------------------------------------------------------
# check_antennas after routing logs "Found N net violations" and writes its
# report, which stays empty when the count is zero.
proc flow_reports::antenna_count {report log} {
    set content [text $report]
    set logged [last_count [text $log] {Found (\d+) net violations\.?\s*$} "antenna count"]
    if {$logged == 0 && [string trim $content] ne ""} {
        error "flow_reports: $report lists violations that the log does not count"
    }
    return $logged
}

# ----------------------------------------------------------------------------
# Slack from the timing script
# ----------------------------------------------------------------------------
# Lines "setup_slack_ns = X" and "hold_slack_ns = Y"; gives the worse one.
# OpenSTA gives an infinite or huge slack where no path is constrained,
# which is refused.
proc flow_reports::worst_slack {content} {
    set worst {}
    set number {-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?}
    foreach check {setup hold} {
        if {![regexp -line "^${check}_slack_ns = (\\S+)\\s*$" $content -> value]
                || ![regexp "^$number\$" $value] || abs($value) > 1e6} {
            error "flow_reports: no $check slack in the timing output"
        }
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}
