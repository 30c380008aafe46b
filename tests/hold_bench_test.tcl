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

summary hold_bench
