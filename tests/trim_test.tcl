# ============================================================================
# trim_test.tcl    production trim against known input offsets
# ============================================================================
source [file join [file dirname [file normalize [info script]]] common.tcl]

# ----------------------------------------------------------------------------
# Both signs at once
# ----------------------------------------------------------------------------
set runs {}
foreach sign {plus minus} {
    set folder [signoff_folder trim_$sign]
    set pipe [open "|tclsh [file join $root scripts trim.tcl] --stimulus [file join $root tests cases trim_offset_$sign.spice] 2>@1" r]
    dict set runs $sign $pipe
}
foreach sign {plus minus} {
    set pipe [dict get $runs $sign]
    set text [read $pipe]
    set status [catch {close $pipe} message]
    truth "trim runs with $sign 12 mV" [expr {$status == 0}] $message
    set values [figures $text]
    foreach name {offset_mv code untrimmed_mv} {
        if {![dict exists $values $name]} {
            dict set values $name nan
        }
    }
    set result($sign) $values
    near "trimmed offset with $sign 12 mV" [dict get $values offset_mv] 0 1.0
}

# ----------------------------------------------------------------------------
# Direction and size of the correction
# ----------------------------------------------------------------------------
# 24 mV between the two cases is 44 codes of 0.55 mV, and a higher code
# lowers the offset, so the positive case must take the higher code.
set spread [expr {[dict get $result(plus) code] - [dict get $result(minus) code]}]
near "code spread for 24 mV" $spread 44 4
near "untrimmed difference" [expr {[dict get $result(plus) untrimmed_mv] - [dict get $result(minus) untrimmed_mv]}] 24 1.5

summary trim
