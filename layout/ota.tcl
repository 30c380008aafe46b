# ============================================================================
# ota.tcl    layout of the folded-cascode OTA
# ============================================================================

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
# Every coordinate is in um and snapped to the 5 nm grid.
proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc track {x0 x1 y} {
    rect metal2 $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
}

proc column {x y0 y1} {
    rect metal3 [expr {$x - 0.2}] [expr {$y0 - 0.2}] [expr {$x + 0.2}] [expr {$y1 + 0.2}]
}

proc min_of {values} { return [tcl::mathfunc::min {*}$values] }
proc max_of {values} { return [tcl::mathfunc::max {*}$values] }

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
# The generator centres its cell, not the gate area, which moves when a row
# of poly contacts is left out. So each cell is measured once: half width of
# the gate area, top of the upper poly contact, and lower-left corner of the
# cell, all from the centre of the gate area.
set shapes [dict create]

proc device {model w l nf options} {
    global shapes
    set key "$model $w $l $nf $options"
    if {[dict exists $shapes $key]} {
        return [dict get $shapes $key]
    }

    load scratch
    box 0 0 0 0
    set before [cellname list children scratch]
    magic::gencell sky130::sky130_fd_pr__$model scratch[dict size $shapes] w $w l $l nf $nf guard 0 {*}$options
    set name ""
    foreach child [cellname list children scratch] {
        if {[lsearch -exact $before $child] < 0} { set name $child }
    }

    load $name
    select top cell
    lassign [box values] cell_x0 cell_y0
    set gate_layer [expr {[string match *pfet* $model] ? "pmos" : \
                          ([string match *lvt* $model] ? "nmoslvt" : "nmos")}]
    select area $gate_layer
    lassign [select bbox] gate_x0 gate_y0 gate_x1 gate_y1
    select top cell
    select area polycont
    set contact_y1 [lindex [select bbox] 3]
    select clear

    set centre_x [expr {($gate_x0 + $gate_x1) / 2.0}]
    set centre_y [expr {($gate_y0 + $gate_y1) / 2.0}]
    set shape [dict create name $name \
        half_width  [expr {($gate_x1 - $gate_x0) / 2.0}] \
        contact     [expr {$contact_y1 - $centre_y}] \
        corner_x    [expr {$cell_x0 - $centre_x}] \
        corner_y    [expr {$cell_y0 - $centre_y}]]
    dict set shapes $key $shape
    load ota
    return $shape
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# A row is a list of units {nf strip-nets gate-nets ?options?}, placed left to right
# with 0.8 um between diffusions, which keeps the implants of
# neighbouring cells apart, and centred on x = 0. A gate list of the
# form {=net} marks a dummy, whose strips and gate are shorted on metal1.
# tracks gives the metal2 track of each strip net, as an offset from the
# row centre; gates gives each gate net a side (top or bottom).
# extend gives x positions that a track or bar must reach, drops gives the
# y of a tap band that the strips of a net reach on metal1, and options go
# to the generator.
set gap 0.8

proc row {model w l y units tracks gates extend {drops {}} {options {}}} {
    global gap

    set total [expr {-$gap}]
    foreach unit $units {
        lassign $unit nf
        set pitch [expr {$l + 0.29}]
        set total [expr {$total + $nf * $pitch + 0.29 + $gap}]
    }

    set strips [dict create]
    set fingers [dict create]
    set left [expr {-$total / 2.0}]
    foreach unit $units {
        lassign $unit nf strip_nets gate_nets unit_options
        set shape [device $model $w $l $nf [concat $options $unit_options]]
        set pitch [expr {$l + 0.29}]
        set width [expr {$nf * $pitch + 0.29}]
        set x [expr {$left + $width / 2.0}]
        set half_width [dict get $shape half_width]
        set contact [dict get $shape contact]

        set corner_x [on_grid [expr {$x + [dict get $shape corner_x]}]]
        set corner_y [on_grid [expr {$y + [dict get $shape corner_y]}]]
        box ${corner_x}um ${corner_y}um ${corner_x}um ${corner_y}um
        getcell [dict get $shape name]

        set first_strip [expr {$x - $half_width - 0.145}]
        set k 0
        foreach net $strip_nets {
            dict lappend strips $net [expr {$first_strip + $k * $pitch}]
            incr k
        }

        if {[string index [lindex $gate_nets 0] 0] eq "="} {
            set net [string range [lindex $gate_nets 0] 1 end]
            set y0 [expr {$y - $contact - 0.05}]
            set y1 [expr {$y + $contact + 0.05}]
            if {[dict exists $drops $net]} {
                set y0 [expr {min($y0, [dict get $drops $net])}]
                set y1 [expr {max($y1, [dict get $drops $net])}]
            }
            rect metal1 [expr {$first_strip - 0.115}] $y0 [expr {$first_strip + $pitch + 0.115}] $y1
        } else {
            set k 0
            foreach net $gate_nets {
                set gate_x [expr {$x - $half_width + $l / 2.0 + $k * $pitch}]
                dict lappend fingers $net [list $gate_x $contact]
                incr k
            }
        }
        set left [expr {$left + $width + $gap}]
    }

    # strips dropped on metal1 to a tap, and source and drain tracks
    dict for {net xs} $strips {
        if {[dict exists $drops $net]} {
            set target [dict get $drops $net]
            foreach x $xs {
                rect metal1 [expr {$x - 0.115}] [expr {min($y, $target)}] [expr {$x + 0.115}] [expr {max($y, $target)}]
            }
        }
        if {![dict exists $tracks $net]} { continue }
        set track_y [expr {$y + [dict get $tracks $net]}]
        foreach x $xs { via1 $x $track_y }
        set reach $xs
        if {[dict exists $extend $net]} { lappend reach {*}[dict get $extend $net] }
        track [expr {[min_of $reach] - 0.13}] [expr {[max_of $reach] + 0.13}] $track_y
    }

    # gate bars, 1.1 um beyond the diffusion
    set half_height [expr {$w / 2.0}]
    dict for {net entries} $fingers {
        set side [dict get $gates $net]
        set sign [expr {$side eq "top" ? 1 : -1}]
        set bar_y [expr {$y + $sign * ($half_height + 1.1)}]
        set xs {}
        foreach finger $entries {
            lassign $finger gate_x contact
            set pad_y [expr {$y + $sign * ($contact - 0.17)}]
            rect metal1 [expr {$gate_x - 0.16}] [expr {min($pad_y, $bar_y)}] \
                        [expr {$gate_x + 0.16}] [expr {max($pad_y, $bar_y)}]
            via1 $gate_x $bar_y
            lappend xs $gate_x
        }
        if {[dict exists $extend $net]} { lappend xs {*}[dict get $extend $net] }
        track [expr {[min_of $xs] - 0.13}] [expr {[max_of $xs] + 0.13}] $bar_y
    }
}

# Strip and track helpers for the interleaved rows
proc alternate {a b count} {
    set nets {}
    for {set k 0} {$k < $count} {incr k} {
        lappend nets [expr {$k % 2 ? $b : $a}]
    }
    return $nets
}

proc repeat {net count} {
    return [lrepeat $count $net]
}

# Drops that run the strips of the given nets from the row centre to their
# own tracks
proc to_tracks {y tracks nets} {
    set drops {}
    foreach net $nets {
        lappend drops $net [expr {$y + [dict get $tracks $net]}]
    }
    return $drops
}

# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------
# A tap band is diffusion, a contact stripe, local interconnect and metal1,
# all 0.6 to 0.8 um wide.
proc band {diffusion contact x0 y0 x1 y1} {
    set horizontal [expr {($x1 - $x0) > ($y1 - $y0)}]
    rect $diffusion $x0 $y0 $x1 $y1
    if {$horizontal} {
        set ym [expr {($y0 + $y1) / 2.0}]
        rect $contact [expr {$x0 + 0.25}] [expr {$ym - 0.15}] [expr {$x1 - 0.25}] [expr {$ym + 0.15}]
        rect locali   [expr {$x0 + 0.1}]  [expr {$ym - 0.3}]  [expr {$x1 - 0.1}]  [expr {$ym + 0.3}]
        rect viali    [expr {$x0 + 0.25}] [expr {$ym - 0.15}] [expr {$x1 - 0.25}] [expr {$ym + 0.15}]
        rect metal1   [expr {$x0 + 0.1}]  [expr {$ym - 0.3}]  [expr {$x1 - 0.1}]  [expr {$ym + 0.3}]
    } else {
        set xm [expr {($x0 + $x1) / 2.0}]
        rect $contact [expr {$xm - 0.15}] [expr {$y0 + 0.25}] [expr {$xm + 0.15}] [expr {$y1 - 0.25}]
        rect locali   [expr {$xm - 0.3}]  [expr {$y0 + 0.1}]  [expr {$xm + 0.3}]  [expr {$y1 - 0.1}]
        rect viali    [expr {$xm - 0.15}] [expr {$y0 + 0.25}] [expr {$xm + 0.15}] [expr {$y1 - 0.25}]
        rect metal1   [expr {$xm - 0.3}]  [expr {$y0 + 0.1}]  [expr {$xm + 0.3}]  [expr {$y1 - 0.1}]
    }
}

proc ring {diffusion contact x0 y0 x1 y1} {
    band $diffusion $contact $x0 $y0 $x1 [expr {$y0 + 0.8}]
    band $diffusion $contact $x0 [expr {$y1 - 0.8}] $x1 $y1
    band $diffusion $contact $x0 $y0 [expr {$x0 + 0.8}] $y1
    band $diffusion $contact [expr {$x1 - 0.8}] $y0 $x1 $y1
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Row centres from the bottom. The n side (trim_n, out_n, sink_n) is on the
# left of the axis and the p side on the right.
set y_tail   0.0
set y_pair_b 18.0
set y_pair_a 24.2
set y_sink   32.0
set y_ncas   40.0
set y_pcas   53.6
set y_psrc   69.3

# Track offsets from the row centres. Strips of the signal nets get metal1
# from the generator only near the row centre (viasrc, viadrn) and run on to
# their own tracks, the n side below the centre and the p side above. No
# track then crosses a strip of the other side, which keeps the coupling
# between the halves and the fringe on the folding nodes low. Strips on tail
# and vdd keep full metal, because source resistance is not extracted.
set t_pair      1.6
set t_ncas_out  2.0
set t_ncas_sink 0.9
set t_pcas_trim 1.0
set t_pcas_out  2.5
set t_psrc      2.0

set x_trim   3.0
set x_out    6.0
set x_sink   9.0
set x_in     10.5
set x_tail   13.0

set x_ring   67.4
set y_ring0  -14.6
set y_ring1  82.6
set x_nring  30.4
set y_nring0 45.9
set y_nring1 80.0
set y_ptap   44.5
set y_ntap   59.8

load ota
units microns

# ----------------------------------------------------------------------------
# Tail
# ----------------------------------------------------------------------------
# 30 single fingers of 24/4 in one diffusion, sources on vss.
set tail_strips [alternate vss tail 31]
row nfet_01v8 24 4 $y_tail \
    [list [list 30 $tail_strips [repeat vbtail 30]]] \
    {vss -6.0 tail 6.0} {vbtail bottom} \
    [list vss [list -$x_ring $x_ring] tail [list -$x_tail $x_tail]]

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------
# Groups of three fingers, ABBA over BAAB. A (in_p) drains trim_n and
# B (in_n) drains trim_p. The end dummies sit on the tail.
set dummy_tail [list 1 {tail tail} {=tail}]
set pair_tracks [list trim_n -$t_pair tail 0.0 trim_p $t_pair]
set pair_extend [list tail [list -$x_tail $x_tail] trim_n [list -$x_trim] trim_p [list $x_trim] \
                      in_n [list -$x_in $x_in]]

row nfet_01v8_lvt 4 0.5 $y_pair_b [list \
    $dummy_tail \
    [list 3 {tail trim_p tail trim_p} [repeat in_n 3] {viasrc 25}] \
    [list 6 [alternate tail trim_n 7] [repeat in_p 6] {viasrc 25}] \
    [list 3 {trim_p tail trim_p tail} [repeat in_n 3] {viadrn 25}] \
    $dummy_tail] \
    $pair_tracks {in_p top in_n bottom} $pair_extend \
    [to_tracks $y_pair_b $pair_tracks {trim_n trim_p}]

row nfet_01v8_lvt 4 0.5 $y_pair_a [list \
    $dummy_tail \
    [list 3 {tail trim_n tail trim_n} [repeat in_p 3] {viasrc 25}] \
    [list 6 [alternate tail trim_p 7] [repeat in_n 6] {viasrc 25}] \
    [list 3 {trim_n tail trim_n tail} [repeat in_p 3] {viadrn 25}] \
    $dummy_tail] \
    $pair_tracks {in_p bottom in_n top} $pair_extend \
    [to_tracks $y_pair_a $pair_tracks {trim_n trim_p}]

# ----------------------------------------------------------------------------
# NMOS sinks and cascodes
# ----------------------------------------------------------------------------
# Sinks AABBAABB sharing vss, every finger on cmc.
set dummy_vss [list 1 {vss vss} {=vss}]
row nfet_01v8 5 1 $y_sink [list \
    $dummy_vss \
    [list 8 {vss sink_n vss sink_p vss sink_n vss sink_p vss} \
            {cmc cmc cmc cmc cmc cmc cmc cmc}] \
    $dummy_vss] \
    {sink_n -1.5 vss 0.0 sink_p 1.5} {cmc top} \
    [list vss [list -$x_ring $x_ring] sink_n [list -$x_sink] sink_p [list $x_sink]]

set cascode_n [list 2 {sink_n out_n sink_n} {vbnc vbnc}]
set cascode_p [list 2 {sink_p out_p sink_p} {vbnc vbnc}]
set ncas_tracks [list out_n -$t_ncas_out sink_n -$t_ncas_sink sink_p $t_ncas_sink out_p $t_ncas_out]
row nfet_01v8 5 1 $y_ncas \
    [concat [list $dummy_vss] [alternate $cascode_n $cascode_p 8] [list $dummy_vss]] \
    $ncas_tracks {vbnc top} \
    [list sink_n [list -$x_sink] sink_p [list $x_sink] out_n [list -$x_out] out_p [list $x_out]] \
    [concat [list vss $y_ptap] [to_tracks $y_ncas $ncas_tracks {out_n sink_n sink_p out_p}]] \
    {viasrc 20 viadrn 20}

# ----------------------------------------------------------------------------
# PMOS cascodes and folding sources
# ----------------------------------------------------------------------------
set dummy_vdd [list 1 {vdd vdd} {=vdd}]
# Outputs on the outer strips, so the folding nodes carry half the junction
set cascode_n [list 2 {out_n trim_n out_n} {vbpc vbpc}]
set cascode_p [list 2 {out_p trim_p out_p} {vbpc vbpc}]
set pcas_tracks [list out_n -$t_pcas_out trim_n -$t_pcas_trim trim_p $t_pcas_trim out_p $t_pcas_out]
row pfet_01v8 10 0.5 $y_pcas \
    [concat [list $dummy_vdd] [alternate $cascode_n $cascode_p 20] [list $dummy_vdd]] \
    $pcas_tracks {vbpc bottom} \
    [list trim_n [list -$x_trim] trim_p [list $x_trim] out_n [list -$x_out] out_p [list $x_out]] \
    [concat [list vdd [expr {$y_nring0 + 0.4}]] [to_tracks $y_pcas $pcas_tracks {out_n trim_n trim_p out_p}]] \
    {viasrc 10 viadrn 10}

# 38 fingers in one diffusion: drains shared in pairs, trim_n and trim_p
# alternating, with one single finger of each side at the ends.
set source_strips {}
for {set k 0} {$k <= 38} {incr k} {
    if {$k % 2} {
        lappend source_strips vdd
    } else {
        lappend source_strips [expr {($k / 2) % 2 ? "trim_p" : "trim_n"}]
    }
}
set psrc_tracks [list trim_n -$t_psrc trim_p $t_psrc]
row pfet_01v8 16 1 $y_psrc [list \
    $dummy_vdd [list 38 $source_strips [repeat vbp 38]] $dummy_vdd] \
    $psrc_tracks {vbp top} \
    [list trim_n [list -$x_trim] trim_p [list $x_trim]] \
    [concat [list vdd $y_ntap] [to_tracks $y_psrc $psrc_tracks {trim_n trim_p}]] \
    {botc 0 viadrn 10}

# ----------------------------------------------------------------------------
# Vertical nets on metal3
# ----------------------------------------------------------------------------
foreach {x y0 y1 ys} [list \
    $x_trim $y_pair_b [expr {$y_psrc + $t_psrc}] \
        [list [expr {$y_pair_b + $t_pair}] [expr {$y_pair_a + $t_pair}] \
              [expr {$y_pcas + $t_pcas_trim}] [expr {$y_psrc + $t_psrc}]] \
    -$x_trim [expr {$y_pair_b - $t_pair}] [expr {$y_psrc - $t_psrc}] \
        [list [expr {$y_pair_b - $t_pair}] [expr {$y_pair_a - $t_pair}] \
              [expr {$y_pcas - $t_pcas_trim}] [expr {$y_psrc - $t_psrc}]] \
    $x_out [expr {$y_ncas + $t_ncas_out}] [expr {$y_pcas + $t_pcas_out}] \
        [list [expr {$y_ncas + $t_ncas_out}] [expr {$y_pcas + $t_pcas_out}]] \
    -$x_out [expr {$y_ncas - $t_ncas_out}] [expr {$y_pcas - $t_pcas_out}] \
        [list [expr {$y_ncas - $t_ncas_out}] [expr {$y_pcas - $t_pcas_out}]] \
    $x_sink [expr {$y_sink + 1.5}] [expr {$y_ncas + $t_ncas_sink}] \
        [list [expr {$y_sink + 1.5}] [expr {$y_ncas + $t_ncas_sink}]] \
    -$x_sink [expr {$y_sink - 1.5}] [expr {$y_ncas - $t_ncas_sink}] \
        [list [expr {$y_sink - 1.5}] [expr {$y_ncas - $t_ncas_sink}]] \
    $x_tail [expr {$y_tail + 6.0}] $y_pair_a \
        [list [expr {$y_tail + 6.0}] $y_pair_b $y_pair_a] \
    -$x_tail [expr {$y_tail + 6.0}] $y_pair_a \
        [list [expr {$y_tail + 6.0}] $y_pair_b $y_pair_a] \
    $x_in [expr {$y_pair_b - 3.1}] [expr {$y_pair_a + 3.1}] \
        [list [expr {$y_pair_b - 3.1}] [expr {$y_pair_a + 3.1}]] \
    -$x_in [expr {$y_pair_b - 3.1}] [expr {$y_pair_a + 3.1}] \
        [list [expr {$y_pair_b - 3.1}] [expr {$y_pair_a + 3.1}]]] {
    column $x $y0 $y1
    foreach y $ys { via2 $x $y }
}

# ----------------------------------------------------------------------------
# Wells and tap rings
# ----------------------------------------------------------------------------
rect nwell [expr {-$x_nring - 0.9}] [expr {$y_nring0 - 0.5}] [expr {$x_nring + 0.9}] [expr {$y_nring1 + 0.5}]
ring nsubdiff nsubdiffcont [expr {-$x_nring - 0.4}] $y_nring0 [expr {$x_nring + 0.4}] $y_nring1
ring psubdiff psubdiffcont [expr {-$x_ring - 0.4}] $y_ring0 [expr {$x_ring + 0.4}] $y_ring1

# Extra bands between rows keep every diffusion within 15 um of a tap.
band psubdiff psubdiffcont [expr {-$x_ring - 0.4}] 13.2 [expr {$x_ring + 0.4}] 14.0
band psubdiff psubdiffcont [expr {-$x_ring - 0.4}] [expr {$y_ptap - 0.4}] [expr {$x_ring + 0.4}] [expr {$y_ptap + 0.4}]
band nsubdiff nsubdiffcont [expr {-$x_nring - 0.4}] [expr {$y_ntap - 0.4}] [expr {$x_nring + 0.4}] [expr {$y_ntap + 0.4}]

foreach y [list [expr {$y_tail - 6.0}] $y_sink] {
    via1 -$x_ring $y
    via1 $x_ring $y
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Labels sit on the metal named, in the order of the schematic's ports.
set bar_pair_b [expr {$y_pair_b - 3.1}]
set bar_pair_m [expr {$y_pair_b + 3.1}]
set ports [list \
    in_p   metal2 0.0                 $bar_pair_m \
    in_n   metal2 -$x_in              [expr {$y_pair_a + 3.1}] \
    out_p  metal3 $x_out              [expr {$y_ncas + 6.0}] \
    out_n  metal3 -$x_out             [expr {$y_ncas + 6.0}] \
    cmc    metal2 0.0                 [expr {$y_sink + 3.6}] \
    trim_p metal3 $x_trim             [expr {$y_ncas + 6.0}] \
    trim_n metal3 -$x_trim            [expr {$y_ncas + 6.0}] \
    vbp    metal2 0.0                 [expr {$y_psrc + 9.1}] \
    vbpc   metal2 0.0                 [expr {$y_pcas - 6.1}] \
    vbnc   metal2 0.0                 [expr {$y_ncas + 3.6}] \
    vbtail metal2 0.0                 [expr {$y_tail - 13.1}] \
    vdd    metal1 0.0                 [expr {$y_nring1 - 0.4}] \
    vss    metal1 0.0                 [expr {$y_ring0 + 0.4}]]
set index 1
foreach {name layer x y} $ports {
    box [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $name c $layer
    port make $index
    incr index
}

# Inner nets are named for the testbench probes
foreach {name x y} [list \
    tail   $x_tail  $y_pair_b \
    sink_p $x_sink  [expr {$y_sink + 1.5}] \
    sink_n -$x_sink [expr {$y_sink - 1.5}]] {
    box [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $name c metal2
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
gds write $::env(GDS_OUT)
quit -noprompt
