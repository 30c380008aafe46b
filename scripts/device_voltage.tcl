# ============================================================================
# device_voltage.tcl    track-path device voltages against the kit limits
# ============================================================================
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach name {measure hold_bench device_stress} {
    source [file join $here $name.tcl]
}

set checked {mux_switch sampler}
set periods 11
# A 0.05 ns cap puts ten steps on every 0.5 ns bench edge. Caps of 0.02 and
# 0.2 ns and Gear integration read the same figures within 5 mV at ff, so
# the kicks on weakly held nodes are neither missed nor integration ringing.
set step_cap 0.05n

lassign [hold_bench::environment] folder header netlist
set cells [device_stress::subcircuits [hold_bench::netlist_text $netlist]]

# ----------------------------------------------------------------------------
# Instances by port name
# ----------------------------------------------------------------------------
set clock_ports {
    phi1_in phi1  phi1e_in phi1e  phi2_in phi2
    phi1 p1  phi1_b p1_b  phi1e p1e  phi1e_b p1e_b  phi2 p2  phi2_b p2_b
    vdd vdd  vss vss
}
set sampler_ports {
    mux_p mux_p  mux_n mux_n  x_p x_p  x_n x_n  out_p out_p  out_n out_n  vcm vcm
    phi1 p1  phi1_b p1_b  phi1e p1e  phi1e_b p1e_b  phi2 p2  phi2_b p2_b
    vdd vdd  vss vss
}

set lines {}
set devices {}
foreach side {p n} {
    for {set channel 0} {$channel < 8} {incr channel} {
        set instance xmux_$side$channel
        # trk of a bootstrapped mux switch is the complement of phi2, the net
        # of the sampler's phi2_b
        set table [list in in_$side$channel out mux_$side en en$channel trk p2_b vdd vdd vss vss]
        lappend lines [device_stress::instance_line $cells $instance mux_switch $table]
        lappend devices {*}[device_stress::devices $cells mux_switch $instance \
            [device_stress::connections $cells mux_switch $table]]
    }
}
lappend lines [device_stress::instance_line $cells xsampler sampler $sampler_ports]
lappend devices {*}[device_stress::devices $cells sampler xsampler \
    [device_stress::connections $cells sampler $sampler_ports]]
lappend lines [device_stress::instance_line $cells xclock clock_driver $clock_ports]

set nets {}
foreach device $devices {
    lappend nets {*}[dict get $device nodes]
}
set nets [lsort -unique $nets]
set pairs [device_stress::pairs $devices]
puts "[llength $devices] devices of $checked on [llength $nets] nets, [llength $pairs] node pairs"

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
set deck [file join $folder devices.sp]
set handle [open $deck w]
puts $handle "* devices: track-path stress run, written by scripts/device_voltage.tcl"
foreach path [list $header $netlist [file join $root benches device_voltage.spice] [file join $root benches clocks.spice]] {
    puts $handle ".include \"$path\""
}
foreach line $lines {
    puts $handle $line
}
puts $handle ".save [join [lmap net $nets {string cat v( $net )}]]"
puts $handle ".control"
puts $handle "tran $step_cap [expr {$periods * 200}]n 0 $step_cap"
puts $handle "let points = length(time)"
puts $handle "echo \"time points: \$&points\""
foreach line [device_stress::range_commands $pairs] {
    puts $handle $line
}
puts $handle ".endc"
puts $handle ".end"
close $handle

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
set env(SPICE_USERINIT_DIR) [file join $root spice]
set log [file join $folder devices.log]
set messages [file join $folder devices.err]
if {[catch {exec sh -c {cd "$1" && exec ngspice -b "$2" > "$3" 2> "$4"} sh $folder $deck $log $messages} message]} {
    error "devices: ngspice failed on $deck: $message"
}
foreach line [split "[measure::read_file $log]\n[measure::read_file $messages]" "\n"] {
    if {[regexp -nocase {^\s*error\M|simulation interrupted|no such vector|singular matrix|timestep too small} $line]} {
        error "devices: $deck: $line"
    }
}

# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------
set text [measure::read_file $log]
if {![regexp -line {^time points: (\S+)\s*$} $text -> points] || ![string is double -strict $points]} {
    error "devices: $log gives no number of time points"
}
puts [format "%.0f time points" $points]
set result [device_stress::judge $devices [device_stress::read_ranges $text $pairs]]

set handle [open [file join $folder devices_table.txt] w]
puts $handle "# largest voltage and limit of every check, V"
puts $handle "# written by scripts/device_voltage.tcl from devices.log"
set header [format "%-22s %-30s" device model]
foreach check [concat $device_stress::checks gb] {
    append header [format " %13s" $check]
}
puts $handle $header
foreach device $devices {
    set row [format "%-22s %-30s" [dict get $device name] [dict get $device model]]
    set checks [dict get [dict get $result rows] [dict get $device name]]
    foreach check [concat $device_stress::checks gb] {
        lassign [dict get $checks $check] voltage limit
        append row [format " %6.3f/%-6s" $voltage $limit]
    }
    puts $handle $row
}
close $handle

lassign [dict get $result worst] name check voltage limit
puts [format "worst terminal pair: %s %s at %.3f V against %.2f V" $name $check $voltage $limit]
lassign [dict get $result body_worst] name check voltage limit
puts [format "worst junction: %s %s at %.3f V against %.2f V" $name $check $voltage $limit]
foreach {key label} {vmax {largest |vgs|, |vgd| or |vds|} body_reverse {largest reverse body bias} body_forward {largest forward body bias}} {
    lassign [dict get $result $key] voltage name check
    puts [format "%s of the 1.8 V devices: %.3f V at %s %s" $label $voltage $name $check]
}
lassign [dict get $result gate_body] voltage name
puts [format "largest gate-to-body voltage: %.3f V at %s (information only, the kit gives no limit)" $voltage $name]

foreach figure {vmax_v body_reverse_v body_forward_v margin_v body_margin_v} {
    puts [format "%s = %.4f" $figure [dict get $result $figure]]
}
