# ============================================================================
# merge_fingers_test.tcl    extracted fingers merged into schematic devices
# ============================================================================
source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases  [file join $root tests cases]
set script [file join $root scripts merge_fingers.tcl]
set folder [scratch_folder merge_fingers]

proc merge {extracted {schematic merge_schematic.spice}} {
    global cases script folder
    set output [file join $folder [file rootname $extracted].out.spice]
    file delete $output
    set status [catch {exec tclsh $script [file join $cases $schematic] [file join $cases $extracted] $output 2>@1} text]
    return [list $status $text $output]
}

# Element lines of a netlist by their name, in lower case
proc elements {path} {
    set found [dict create]
    if {[catch {open $path r} channel]} {
        return $found
    }
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^([xXcC]\S*)\s} $line -> name]} {
            dict set found [string tolower $name] $line
        }
    }
    close $channel
    return $found
}

proc value {line key} {
    if {[regexp "\\s$key=(\\S+)" $line -> value]} {
        return $value
    }
    return missing
}

proc nets {line} {
    return [lrange [regexp -all -inline {\S+} $line] 1 4]
}

# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------
lassign [merge merge_extracted.spice] status text output
truth "merge runs" [expr {$status == 0}] $text
set merged [elements $output]
truth "transistors of the schematic only, with the dummy kept" \
    [expr {[lsort [lsearch -all -inline -glob [dict keys $merged] x*]] eq {x7 x8 xm1 xm2 xm3 xm4}}] \
    [dict keys $merged]

# Two fingers, the second with drain and source swapped. The junctions on
# out are 1 + 5 and on tail 2 + 3.
set line [expr {[dict exists $merged xm1] ? [dict get $merged xm1] : ""}]
truth "xm1 nets in schematic order" [expr {[nets $line] eq {out g1 tail vss}}] $line
near "xm1 width summed" [value $line w] 8 1e-9
near "xm1 fingers summed" [value $line nf] 2 1e-9
near "xm1 drain area" [value $line ad] 6 1e-9
near "xm1 source area" [value $line as] 5 1e-9
near "xm1 drain perimeter" [value $line pd] 60 1e-9
near "xm1 source perimeter" [value $line ps] 50 1e-9
truth "xm1 model and length" [regexp {sky130_fd_pr__nfet_01v8 .*l=0.5\s} $line] $line

# Another gate and another length stay apart
set line [expr {[dict exists $merged xm2] ? [dict get $merged xm2] : ""}]
truth "xm2 keeps its gate" [expr {[nets $line] eq {out g2 tail vss}}] $line
near "xm2 width" [value $line w] 4 1e-9
near "xm2 drain area" [value $line ad] 7 1e-9
set line [expr {[dict exists $merged xm3] ? [dict get $merged xm3] : ""}]
near "xm3 width" [value $line w] 4 1e-9
near "xm3 length" [value $line l] 1 1e-9
near "xm3 drain area from the swapped finger" [value $line ad] 17 1e-9
near "xm3 source area from the swapped finger" [value $line as] 13 1e-9

# Three fingers of a device with m = 3, one on a continuation line; the
# junctions are given for one copy.
set line [expr {[dict exists $merged xm4] ? [dict get $merged xm4] : ""}]
near "xm4 width of a copy" [value $line w] 2 1e-9
near "xm4 copies" [value $line m] 3 1e-9
near "xm4 drain area of a copy" [value $line ad] 1 1e-9
near "xm4 source area of a copy" [value $line as] 2 1e-9
near "xm4 source perimeter of a copy" [value $line ps] 8 1e-9

# The kit scales a device's mismatch by its mult, so a merged device keeps
# the schematic's, and a device written without one gets none.
near "xm4 mismatch multiplier kept" [value $line mult] 3 1e-9
set line [expr {[dict exists $merged xm1] ? [dict get $merged xm1] : ""}]
truth "xm1 without a mismatch multiplier" [expr {[value $line mult] eq "missing"}] $line

# Capacitances and other devices as extracted
truth "wire capacitances kept" [expr {[dict exists $merged cw0] && [dict get $merged cw0] eq "Cw0 out tail 1.5e-15"
    && [dict exists $merged cw1] && [dict get $merged cw1] eq "Cw1 g1 vss 2.25e-16"}] [dict keys $merged]
truth "MIM capacitor kept" [expr {[dict exists $merged x8] && [nets [dict get $merged x8]] eq {out vss sky130_fd_pr__cap_mim_m3_1 l=4.85}}] \
    [expr {[dict exists $merged x8] ? [dict get $merged x8] : "missing"}]
set channel [open $output r]
set text [read $channel]
close $channel
truth "subcircuit name and ports" [regexp -line {^\.subckt pair out tail g1 g2 vbn vss$} $text] $text
truth "generated header names its script" [regexp {^\* pair, fingers merged by scripts/merge_fingers.tcl} $text] $text

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
foreach {name extracted schematic} {
    "garbled length"          merge_garbled.spice        merge_schematic.spice
    "truncated device"        merge_truncated.spice      merge_schematic.spice
    "finger on a stray gate"  merge_stray_gate.spice     merge_schematic.spice
    "finger missing"          merge_missing_finger.spice merge_schematic.spice
    "missing extracted file"  merge_nothing.spice        merge_schematic.spice
    "missing schematic file"  merge_extracted.spice      merge_nothing.spice
} {
    lassign [merge $extracted $schematic] status text output
    truth "$name fails" [expr {$status != 0 && [regexp {^merge_fingers: } $text]}] $text
    truth "$name writes nothing" [expr {![file exists $output]}] $output
}

summary merge_fingers
