# ============================================================================
# cmfb.tcl    layout of the switched-capacitor CMFB
# ============================================================================
load cmfb
snap internal

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pad {layer x y w h} {
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc vwire {layer x y1 y2 w} {
    set hw [expr {$w / 2.0}]
    rect $layer [expr {$x - $hw}] [expr {min($y1, $y2)}] [expr {$x + $hw}] [expr {max($y1, $y2)}]
}

proc hwire {layer y x1 x2 w} {
    set hw [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $hw}] [expr {max($x1, $x2)}] [expr {$y + $hw}]
}

# met1 to met2
proc via1 {x y} {
    pad metal1 $x $y 0.26 0.32
    pad via1 $x $y 0.26 0.26
}

# met2 to met3
proc via2 {x y} {
    pad metal3 $x $y 0.34 0.34
    pad via2 $x $y 0.28 0.28
}

# met3 to met4, with the met2 landing below
proc via32 {x y} {
    pad metal3 $x $y 0.5 0.5
    pad metal4 $x $y 0.4 0.4
    pad via3 $x $y 0.32 0.32
    pad via2 $x $y 0.28 0.28
}

# li to met1
proc mcon {x y} {
    pad metal1 $x $y 0.29 0.29
    pad viali $x $y 0.17 0.17
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# Place a kit device with its origin at x y, mirrored left to right when
# flip is set.
proc device {name x y flip dev args} {
    box 0 0 0 0
    magic::gencell sky130::$dev $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    if {$flip} {
        getcell $def h child 0 0 parent ${x}um ${y}um
    } else {
        getcell $def child 0 0 parent ${x}um ${y}um
    }
    select clear
}

# x span of each net on its track
proc touch {net x} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) lo hi
        set span($net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        set span($net) [list $x $x]
    }
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# Lengths are in um. From the top down: the MIM row, the S/D channel, the
# switch row and the gate channel. Met1 runs vertical and met2 horizontal;
# met3 and met4 only drop from the MIM plates to their tracks.
#
# The block is mirror symmetric about x_mid, with the p side on the left. The
# refresh nodes float between phases and ra_p and ra_n swing in opposite
# directions, so a coupling from one side's ra to the other side's rb turns
# the output difference into a common-mode error (8 mV with the tracks
# stacked). ra_p and ra_n share one track, split at the middle, and so do
# rb_p and rb_n.
set mim_pitch 7.9
set mim_x0    5.355
set mim_half  2.625
set x_mid     [expr {$mim_x0 + 7.5 * $mim_pitch}]

# S/D channel, top track kept free
set tracks_a {spare cmc vdd out_p out_n vcm ra vbcm rb vss reset_b}
set track_a_bottom 4.3
set i [llength $tracks_a]
foreach net $tracks_a {
    incr i -1
    set ya($net) [expr {$track_a_bottom + 0.6 * $i}]
}
foreach net {ra_p ra_n} {set ya($net) $ya(ra)}
foreach net {rb_p rb_n} {set ya($net) $ya(rb)}
set mim_y [expr {$ya(spare) + 1.0 + $mim_half}]

# gate channel
set tracks_b {phi1 phi1_b phi2 phi2_b reset reset_b}
set i 0
foreach net $tracks_b {
    set yb($net) [expr {-3.9 - 0.6 * $i}]
    incr i
}

set ring_left   0.5
set ring_right  [expr {2 * $x_mid - $ring_left}]
set ring_bottom -7.9
set ring_top    [expr {$mim_y + $mim_half + 1.15}]
set well_half   14.2
set well_bottom -3.5
set well_top    3.6
set tap_half    13.6

# ----------------------------------------------------------------------------
# MIM row
# ----------------------------------------------------------------------------
# name, top plate, bottom plate; p and n sense units alternate between the
# four refresh units of each side, and the right half is mirrored
set mims {
    cr_p1 rb_p ra_p
    cr_p2 rb_p ra_p
    cr_p3 rb_p ra_p
    cr_p4 rb_p ra_p
    cc_p1 cmc  out_p
    cc_n1 cmc  out_n
    cc_p2 cmc  out_p
    cc_n2 cmc  out_n
    cc_p3 cmc  out_p
    cc_n3 cmc  out_n
    cc_p4 cmc  out_p
    cc_n4 cmc  out_n
    cr_n4 rb_n ra_n
    cr_n3 rb_n ra_n
    cr_n2 rb_n ra_n
    cr_n1 rb_n ra_n
}
set i 0
foreach {name top bottom} $mims {
    set x [expr {$mim_x0 + $mim_pitch * $i}]
    set flip [expr {$i >= 8}]
    set side [expr {$flip ? -1 : 1}]
    device x$name $x $mim_y $flip sky130_fd_pr__cap_mim_m3_1 w 4.85 l 4.85

    # top plate through met4, landing on met2
    set xt [expr {$x - 0.73 * $side}]
    vwire metal4 $xt [expr {$mim_y - 1.5}] $ya($top) 0.6
    via32 $xt $ya($top)
    touch $top $xt

    # bottom plate through met3
    set xb [expr {$x + 2.6 * $side}]
    vwire metal3 $xb [expr {$mim_y - $mim_half + 0.1}] [expr {$ya($bottom) - 0.17}] 0.4
    via2 $xb $ya($bottom)
    touch $bottom $xb
    incr i
}

# ----------------------------------------------------------------------------
# Switch row
# ----------------------------------------------------------------------------
# source and drain columns, and gate pad centre, by device and width
array set column {nfet_01v8_lvt 0.22 pfet_01v8_lvt 0.32 nfet_01v8 0.22 pfet_01v8 0.22}
array set gate_y {
    nfet_01v8_lvt,1 -0.62  nfet_01v8_lvt,4 -2.12
    pfet_01v8_lvt,1 -0.64  pfet_01v8_lvt,4 -2.14
    nfet_01v8,0.42  -0.33  pfet_01v8,1     -0.64
}

# The drain column faces the block's edge, so the n side mirrors the p side.
proc place_switch {name x dev w l drain gate source} {
    global column gate_y ya yb x_mid
    device x$name $x 0 0 sky130_fd_pr__$dev w $w l $l nf 1 guard 0 topc 0 botc 1

    set side [expr {$x < $x_mid ? 1 : -1}]
    set xd [expr {$x - $column($dev) * $side}]
    set xs [expr {$x + $column($dev) * $side}]
    foreach {xc net} [list $xd $drain $xs $source] {
        vwire metal1 $xc 0.2 $ya($net) 0.23
        via1 $xc $ya($net)
        touch $net $xc
    }

    set yg [expr {$gate_y($dev,$w)}]
    vwire metal1 $x $yg $yb($gate) 0.23
    via1 $x $yb($gate)
    touch g_$gate $x
}

# name, device, w, l, offset from x_mid, drain, gate, source
set switches {
    rst_i  nfet_01v8     0.42 0.15 -26.0 reset_b reset   vss
    s1a_pn nfet_01v8_lvt 1    0.15 -24.0 ra_p    phi1    vcm
    s1b_pn nfet_01v8_lvt 1    0.15 -22.0 rb_p    phi1    vbcm
    s2a_pn nfet_01v8_lvt 1    0.15 -20.0 ra_p    phi2    out_p
    s2b_pn nfet_01v8_lvt 1    0.15 -18.0 rb_p    phi2    cmc
    ro_pn  nfet_01v8_lvt 4    0.15 -16.0 out_p   reset   vcm
    s1a_pp pfet_01v8_lvt 1    0.35 -12.1 ra_p    phi1_b  vcm
    s1b_pp pfet_01v8_lvt 1    0.35  -9.9 rb_p    phi1_b  vbcm
    s2a_pp pfet_01v8_lvt 1    0.35  -7.7 ra_p    phi2_b  out_p
    s2b_pp pfet_01v8_lvt 1    0.35  -5.5 rb_p    phi2_b  cmc
    ro_pp  pfet_01v8_lvt 4    0.35  -3.3 out_p   reset_b vcm
    rst_ip pfet_01v8     1    0.15  -1.1 reset_b reset   vdd
    rc_p   pfet_01v8_lvt 1    0.35   1.1 cmc     reset_b vbcm
    ro_np  pfet_01v8_lvt 4    0.35   3.3 out_n   reset_b vcm
    s2b_np pfet_01v8_lvt 1    0.35   5.5 rb_n    phi2_b  cmc
    s2a_np pfet_01v8_lvt 1    0.35   7.7 ra_n    phi2_b  out_n
    s1b_np pfet_01v8_lvt 1    0.35   9.9 rb_n    phi1_b  vbcm
    s1a_np pfet_01v8_lvt 1    0.35  12.1 ra_n    phi1_b  vcm
    ro_nn  nfet_01v8_lvt 4    0.15  16.0 out_n   reset   vcm
    s2b_nn nfet_01v8_lvt 1    0.15  18.0 rb_n    phi2    cmc
    s2a_nn nfet_01v8_lvt 1    0.15  20.0 ra_n    phi2    out_n
    s1b_nn nfet_01v8_lvt 1    0.15  22.0 rb_n    phi1    vbcm
    s1a_nn nfet_01v8_lvt 1    0.15  24.0 ra_n    phi1    vcm
    rc_n   nfet_01v8_lvt 1    0.15  26.0 cmc     reset   vbcm
}
foreach {name dev w l offset drain gate source} $switches {
    place_switch $name [expr {$x_mid + $offset}] $dev $w $l $drain $gate $source
}

# ----------------------------------------------------------------------------
# Inverter output to the gate channel
# ----------------------------------------------------------------------------
set x_reset_b [expr {$x_mid - 27.5}]
vwire metal1 $x_reset_b $ya(reset_b) $yb(reset_b) 0.23
via1 $x_reset_b $ya(reset_b)
via1 $x_reset_b $yb(reset_b)
touch reset_b $x_reset_b
touch g_reset_b $x_reset_b

# ----------------------------------------------------------------------------
# Wells and taps
# ----------------------------------------------------------------------------
proc ring {tap contact x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        hwire $tap $b [expr {$a - 0.205}] [expr {$c + 0.205}] 0.41
        hwire locali $b [expr {$a - 0.165}] [expr {$c + 0.165}] 0.33
        hwire $contact $b [expr {$a + 0.4}] [expr {$c - 0.4}] 0.17
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        vwire $tap $a [expr {$b - 0.205}] [expr {$d + 0.205}] 0.41
        vwire locali $a [expr {$b - 0.165}] [expr {$d + 0.165}] 0.33
        vwire $contact $a [expr {$b + 0.4}] [expr {$d - 0.4}] 0.17
    }
}

set tap_left  [expr {$x_mid - $tap_half}]
set tap_right [expr {$x_mid + $tap_half}]
rect nwell [expr {$x_mid - $well_half}] $well_bottom [expr {$x_mid + $well_half}] $well_top
ring nsubdiff nsubdiffcont $tap_left -2.9 $tap_right 3.0
ring psubdiff psubdiffcont $ring_left $ring_bottom $ring_right $ring_top

# n-well ring to vdd at both top corners
foreach x [list $tap_left $tap_right] {
    vwire metal1 $x 3.0 $ya(vdd) 0.23
    mcon $x 3.0
    via1 $x $ya(vdd)
    touch vdd $x
}

# substrate ring to vss on both sides
foreach x [list $ring_left $ring_right] {
    mcon $x $ya(vss)
    via1 $x $ya(vss)
    touch vss $x
}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
# Port tracks run the full width, for their labels and for symmetry.
set ports {out_p out_n vcm vbcm cmc reset phi1 phi1_b phi2 phi2_b vdd vss}
set x_port 1.5

proc track {y lo hi} {
    hwire metal2 $y [expr {$lo - 0.3}] [expr {$hi + 0.3}] 0.3
}

foreach net [concat $tracks_a ra_p ra_n rb_p rb_n] {
    if {![info exists span($net)]} continue
    lassign $span($net) lo hi
    if {$net in $ports} {
        set lo [expr {min($lo, $x_port)}]
        set hi [expr {max($hi, 2 * $x_mid - $x_port)}]
    }
    track $ya($net) $lo $hi
}
foreach net $tracks_b {
    lassign $span(g_$net) lo hi
    if {$net in $ports} {
        set lo [expr {min($lo, $x_port)}]
        set hi [expr {max($hi, 2 * $x_mid - $x_port)}]
    }
    track $yb($net) $lo $hi
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
foreach net {out_p out_n vcm vbcm cmc vdd vss} {
    pin $net metal2 $x_port $ya($net)
}
foreach net {reset phi1 phi1_b phi2 phi2_b} {
    pin $net metal2 $x_port $yb($net)
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
gds write $env(GDS_OUT)
quit -noprompt
