# ============================================================================
# device_voltage_test.tcl    device netlist reader and voltage limit checks
# ============================================================================
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $root scripts measure.tcl]
source [file join $root scripts hold_bench.tcl]
source [file join $root scripts device_stress.tcl]

proc case {name} {
    global here
    return [measure::read_file [file join $here cases $name]]
}

# ----------------------------------------------------------------------------
# Netlist reader
# ----------------------------------------------------------------------------
set cells [device_stress::subcircuits [case device_cells.spice]]
set table {in in_p0 out mux_p en en0 trk p1 vdd vdd vss vss}
set devices [device_stress::devices $cells mux_switch xmux [device_stress::connections $cells mux_switch $table]]
set names [lmap device $devices {dict get $device name}]
truth "four MOS devices, passives left out" [expr {$names eq {xmux.xn_in xmux.xp_in xmux.xboot.xn_boot xmux.xboot.xp_boot}}] $names
set byname {}
foreach device $devices {
    dict set byname [dict get $device name] $device
}
truth "continued line, ports and inner net" \
    [expr {[dict get $byname xmux.xn_in nodes] eq {xmux.mid en0 in_p0 vss}}] [dict get $byname xmux.xn_in nodes]
truth "model of a continued line" \
    [expr {[dict get $byname xmux.xn_in model] eq "sky130_fd_pr__nfet_01v8_lvt"}] [dict get $byname xmux.xn_in model]
truth "spaced parameter and inline comment" \
    [expr {[dict get $byname xmux.xp_in nodes] eq {xmux.mid xmux.en_b in_p0 vdd}}] [dict get $byname xmux.xp_in nodes]
truth "nested cell maps through its ports" \
    [expr {[dict get $byname xmux.xboot.xn_boot nodes] eq {xmux.boot p1 xmux.mid vss}}] [dict get $byname xmux.xboot.xn_boot nodes]
truth "nested cell supply" \
    [expr {[dict get $byname xmux.xboot.xp_boot nodes] eq {xmux.boot p1 vdd vdd}}] [dict get $byname xmux.xboot.xp_boot nodes]

# ports connected by name, in the cell's own order
truth "instance by port name" \
    [expr {[device_stress::instance_line $cells xmux_p0 mux_switch $table] eq "xmux_p0 in_p0 mux_p en0 p1 vdd vss mux_switch"}] \
    [device_stress::instance_line $cells xmux_p0 mux_switch $table]
fails "unknown port" {device_stress::instance_line $cells xmux_p0 mux_switch {in in_p0 out mux_p en en0 vdd vdd vss vss}}
fails "unconnected port" {device_stress::devices $cells mux_switch xmux {in in_p0 out mux_p en en0 vdd vdd vss vss}}
fails "missing cell" {device_stress::instance_line $cells xsampler sampler {}}

set plain {in in_p0 out mux_p en en0 vdd vdd vss vss}
foreach {label name} {
    "MOS line with three nodes" device_cells_garbled.spice
    "kit model with no limits"  device_cells_nolimit.spice
    "unknown model"             device_cells_unknown.spice
    "bare M element"            device_cells_element.spice
} {
    fails $label {device_stress::devices [device_stress::subcircuits [case $name]] mux_switch xmux $plain}
}
fails "no .ends" {device_stress::subcircuits ".subckt mux_switch in out\nxn a b c d sky130_fd_pr__nfet_01v8\n"}
fails "missing netlist" {hold_bench::netlist_text [file join $here cases none.spice]}

# ----------------------------------------------------------------------------
# Known waveforms
# ----------------------------------------------------------------------------
# g - s peaks at 1.8, g - d at 1.6, d - s at -1.45 (its negative side wins),
# b - s spans 0 to -1.45 and b - d spans 0.1 to -1.5.
set waveforms {
    g {0.0 1.0 1.9  0.5 0.0}
    s {0.0 0.2 0.1  0.4 1.45}
    d {0.0 1.5 0.3 -0.1 0.0}
    b {0.0 0.0 0.0  0.0 0.0}
}
set nfet [dict create name n1 model sky130_fd_pr__nfet_01v8 nodes {d g s b}]
set pairs [device_stress::pairs [list $nfet]]
truth "six pairs of one device" [expr {[llength $pairs] == 6}] $pairs
set ranges [device_stress::waveform_ranges $waveforms $pairs]
near "range high" [lindex [dict get $ranges {d s}] 0] 1.3 1e-9
near "range low" [lindex [dict get $ranges {d s}] 1] -1.45 1e-9

# ----------------------------------------------------------------------------
# Ranges from ngspice
# ----------------------------------------------------------------------------
# The same waveforms as PWL sources, read back through the bench's own
# control lines.
set folder [scratch_folder device_voltage_ranges]
set deck [file join $folder ranges.sp]
set handle [open $deck w]
puts $handle "* known waveforms for the range lines"
foreach net {g s d b} {
    set points {}
    set time 0
    foreach value [dict get $waveforms $net] {
        lappend points ${time}n $value
        incr time
    }
    puts $handle "v$net $net 0 pwl([join $points])"
}
puts $handle ".control"
puts $handle "set num_threads=1"
puts $handle "tran 0.01n 4n"
foreach line [device_stress::range_commands $pairs] {
    puts $handle $line
}
puts $handle ".endc"
puts $handle ".end"
close $handle
if {[catch {exec ngspice -b $deck 2>@1} text]} {
    truth "ngspice runs the range lines" 0 $text
} else {
    set read [device_stress::read_ranges $text $pairs]
    foreach pair $pairs {
        lassign [dict get $ranges $pair] high low
        near "ngspice high of $pair" [lindex [dict get $read $pair] 0] $high 1e-5
        near "ngspice low of $pair" [lindex [dict get $read $pair] 1] $low 1e-5
    }
}

fails "range line missing" {device_stress::read_ranges [case device_ranges_gap.txt] [lrange $pairs 0 2]}
fails "range line garbled" {device_stress::read_ranges [case device_ranges_garbled.txt] [lrange $pairs 0 1]}
fails "range line not a number" {device_stress::read_ranges [case device_ranges_nan.txt] [lrange $pairs 0 1]}
fails "fewer range lines than pairs" {device_stress::read_ranges "range 0: 1.8 -1.45\n" [lrange $pairs 0 1]}
fails "high below low" {device_stress::read_ranges "range 0: -1.0 1.0\n" [lrange $pairs 0 0]}
fails "missing waveform column" {device_stress::waveform_ranges [dict remove $waveforms d] $pairs}
fails "waveforms of unequal length" {device_stress::waveform_ranges [dict replace $waveforms b {0 0 0}] $pairs}

# ----------------------------------------------------------------------------
# One nfet
# ----------------------------------------------------------------------------
set result [device_stress::device_checks $nfet $ranges]
foreach {check expected} {gs 1.8 gd 1.6 ds 1.45 bs_forward 0.0 bs_reverse 1.45 bd_forward 0.1 bd_reverse 1.5 gb 1.9} {
    near "nfet $check" [lindex [dict get $result $check] 0] $expected 1e-9
}
near "nfet gate limit" [lindex [dict get $result gd] 1] 1.95 1e-12
near "nfet forward limit" [lindex [dict get $result bd_forward] 1] 0.3 1e-12

# the same waveforms on a pfet turn forward and reverse round
set pfet [dict create name p1 model sky130_fd_pr__pfet_01v8_lvt nodes {d g s b}]
set result [device_stress::device_checks $pfet $ranges]
foreach {check expected} {gs 1.8 gd 1.6 ds 1.45 bs_forward 1.45 bs_reverse 0.0 bd_forward 1.5 bd_reverse 0.1} {
    near "pfet $check" [lindex [dict get $result $check] 0] $expected 1e-9
}

set judged [device_stress::judge [list $nfet] $ranges]
near "nfet margin" [dict get $judged margin_v] 0.15 1e-9
truth "nfet worst check" [expr {[lrange [dict get $judged worst] 0 1] eq {n1 gs}}] [dict get $judged worst]
near "nfet worst voltage" [lindex [dict get $judged worst] 2] 1.8 1e-9
near "nfet vmax" [dict get $judged vmax_v] 1.8 1e-9
near "nfet body reverse" [dict get $judged body_reverse_v] 1.5 1e-9
near "nfet body forward" [dict get $judged body_forward_v] 0.1 1e-9

set judged [device_stress::judge [list $pfet] $ranges]
near "pfet margin" [dict get $judged margin_v] 0.15 1e-9
truth "pfet worst check" [expr {[lrange [dict get $judged worst] 0 1] eq {p1 gs}}] [dict get $judged worst]
near "pfet junction margin" [dict get $judged body_margin_v] -1.2 1e-9
truth "pfet worst junction" [expr {[lrange [dict get $judged body_worst] 0 1] eq {p1 bd_forward}}] [dict get $judged body_worst]

# ----------------------------------------------------------------------------
# Device kinds
# ----------------------------------------------------------------------------
# The 5 V device counts in the margins only. Its forward limit is 0 V.
set high [dict create name h1 model sky130_fd_pr__nfet_g5v0d10v5 nodes {d g s b}]
set quiet [dict create name q1 model sky130_fd_pr__nfet_01v8 nodes {s s s b}]
set judged [device_stress::judge [list $quiet $high] \
    [device_stress::waveform_ranges $waveforms [device_stress::pairs [list $quiet $high]]]]
near "5 V device in the junction margin" [dict get $judged body_margin_v] -0.1 1e-9
truth "5 V device is the worst junction" [expr {[lrange [dict get $judged body_worst] 0 1] eq {h1 bd_forward}}] [dict get $judged body_worst]
near "5 V device kept out of vmax" [dict get $judged vmax_v] 0.0 1e-9
fails "no 1.8 V device" {device_stress::judge [list $high] $ranges}
# The 5 V pfet of the bootstraps: SkyWater SKY130 PDK documentation, Device
# Details, 5.0V/10.5V PMOS FET, VDS 0 to -11 V, VGS 0 to -5.5 V, VBS 0 to 5.5 V.
set limits [dict get $device_stress::limits sky130_fd_pr__pfet_g5v0d10v5]
truth "5 V pfet limits" [expr {[dict get $limits type] eq "p" && [dict get $limits vds] == 11.0 &&
    [dict get $limits vgs] == 5.5 && [dict get $limits forward] == 0.0 && [dict get $limits reverse] == 5.5}] $limits
fails "no devices" {device_stress::judge {} $ranges}
fails "device with no limits" {
    device_stress::device_checks [dict create name x model sky130_fd_pr__nfet_03v3_nvt nodes {d g s b}] $ranges
}

# ----------------------------------------------------------------------------
# Worst of two devices, both orders
# ----------------------------------------------------------------------------
# The second nfet has its gate 0.1 V higher at the peak and its drain 0.12 V
# lower at the end, so it is worse on gs and on forward bias.
dict set waveforms g2 {0.0 1.0 2.0 0.5 0.0}
dict set waveforms d2 {0.0 1.5 0.3 -0.22 0.0}
set other [dict create name n2 model sky130_fd_pr__nfet_01v8_lvt nodes {d2 g2 s b}]
foreach {label order} [list "first" [list $other $nfet] "second" [list $nfet $other]] {
    set judged [device_stress::judge $order [device_stress::waveform_ranges $waveforms [device_stress::pairs $order]]]
    near "margin, worse device $label" [dict get $judged margin_v] 0.05 1e-9
    truth "worst device $label" [expr {[lrange [dict get $judged worst] 0 1] eq {n2 gs}}] [dict get $judged worst]
    near "vmax, worse device $label" [dict get $judged vmax_v] 1.9 1e-9
    near "forward, worse device $label" [dict get $judged body_forward_v] 0.22 1e-9
    truth "gate-body device $label" [expr {[lindex [dict get $judged gate_body] 1] eq "n2"}] [dict get $judged gate_body]
    near "gate-body voltage $label" [lindex [dict get $judged gate_body] 0] 2.0 1e-9
}

# ----------------------------------------------------------------------------
# Missing range
# ----------------------------------------------------------------------------
fails "device without its ranges" {device_stress::judge [list $other] $ranges}

# ----------------------------------------------------------------------------
# Bench refuses a netlist it cannot read
# ----------------------------------------------------------------------------
# Each of these stops before ngspice starts.
set folder [scratch_folder device_voltage]
set env(SIGNOFF_DIR) $folder
set env(SIGNOFF_HEADER) [write_case header.spice "* no models\n"]
foreach {label name} {
    "bench without a sampler"      device_cells.spice
    "bench on a garbled MOS line"  device_cells_garbled.spice
    "bench on an unknown model"    device_cells_unknown.spice
} {
    set env(SIGNOFF_NETLIST) [file join $here cases $name]
    set status [catch {exec tclsh [file join $root scripts device_voltage.tcl] 2>@1} text]
    truth $label [expr {$status != 0 && ![dict exists [figures $text] margin_v]}] $text
}
unset env(SIGNOFF_NETLIST)
truth "bench without a netlist" [catch {exec tclsh [file join $root scripts device_voltage.tcl] 2>@1}] "no error"

summary device_voltage
