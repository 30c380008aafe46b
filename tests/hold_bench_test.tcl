# ============================================================================
# hold_bench_test.tcl    OTA devices found in a drawn netlist
# ============================================================================
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts measure.tcl]
source [file join $root scripts hold_bench.tcl]

# ----------------------------------------------------------------------------
# Dummies left out, every other finger kept
# ----------------------------------------------------------------------------
set devices [hold_bench::ota_devices [file join $root tests cases ota_drawn.spice]]
truth "eight signal fingers" [expr {[llength $devices] == 8}] $devices
truth "input finger kept" [expr {"m.xota.x1.msky130_fd_pr__nfet_01v8_lvt" in $devices}] $devices
truth "continued line kept" [expr {"m.xota.x10.msky130_fd_pr__nfet_01v8" in $devices}] $devices
foreach dummy {x2 x5 x9} {
    truth "dummy $dummy left out" [expr {[lsearch -glob $devices "m.xota.$dummy.*"] < 0}] $devices
}

# ----------------------------------------------------------------------------
# Too few transistors is an error
# ----------------------------------------------------------------------------
set short [file join $root build tests ota_short.spice]
file mkdir [file dirname $short]
set handle [open $short w]
puts $handle ".subckt ota a b c d e f g h i j k l vdd vss"
puts $handle "X0 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=1"
puts $handle ".ends ota"
close $handle
truth "short netlist fails" [catch {hold_bench::ota_devices $short}] "no error"
truth "missing netlist fails" [catch {hold_bench::ota_devices [file join $root build tests none.spice]}] "no error"

# ----------------------------------------------------------------------------
# Output-branch margin
# ----------------------------------------------------------------------------
# A log as write_deck prints it; the input pair and the tail are left out of
# the margin even where they are lower.
proc branch_log {values} {
    set names {xin_p.msky130_fd_pr__nfet_01v8_lvt xtail.msky130_fd_pr__nfet_01v8
        xsrc_p.msky130_fd_pr__pfet_01v8 xsrc_n.msky130_fd_pr__pfet_01v8
        xpc_p.msky130_fd_pr__pfet_01v8 xpc_n.msky130_fd_pr__pfet_01v8
        xnc_p.msky130_fd_pr__nfet_01v8 xnc_n.msky130_fd_pr__nfet_01v8
        xsn_p.msky130_fd_pr__nfet_01v8 xsc_n1.msky130_fd_pr__nfet_01v8}
    set text "operating 0: 0.4\noperating 1: -0.4\n"
    foreach name $names value $values {
        set index [llength [regexp -all -inline {saturation} $text]]
        append text "saturation $index: $value\ndevice $index is m.xota.$name\n"
    }
    return $text
}
set high [hold_bench::branch_margin [branch_log {-0.2 -0.1 0.09 0.12 0.031 0.45 0.8 0.077 0.11 0.095}]]
near "branch margin, high side" [lindex $high 0] 0.031 1e-12
truth "branch margin names the high cascode" [string match "m.xota.xpc_p.*" [lindex $high 1]] $high
set low [hold_bench::branch_margin [branch_log {-0.2 -0.1 0.12 0.09 0.45 0.031 0.077 0.8 0.095 0.11}]]
near "branch margin, low side" [lindex $low 0] 0.031 1e-12
truth "branch margin names the low cascode" [string match "m.xota.xpc_n.*" [lindex $low 1]] $low
set sink [hold_bench::branch_margin [branch_log {0.5 0.5 0.12 0.09 0.45 0.2 0.077 0.8 0.095 -0.011}]]
near "branch margin, saturated sink below zero" [lindex $sink 0] -0.011 1e-12
fails "branch margin, garbled value" {hold_bench::branch_margin [branch_log {0.1 0.1 0.1 0.1 abc 0.1 0.1 0.1 0.1 0.1}]}
fails "branch margin, no lines" {hold_bench::branch_margin "operating 0: 0.4\n"}
fails "branch margin, no cascode of one side" {hold_bench::branch_margin [regsub {xpc_n} [branch_log {0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1}] {xin_n}]}
fails "branch margin, unnamed device" {hold_bench::branch_margin [regsub -line {^device 4 is .*$} [branch_log {0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1}] {}]}

summary hold_bench
