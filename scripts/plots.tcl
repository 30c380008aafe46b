# ============================================================================
# plots.tcl    line plots of named runs for the datasheet
# ============================================================================
source [file join [file dirname [info script]] measure.tcl]

namespace eval plots {
    variable magick     magick
    variable font       DejaVu-Sans
    variable width      640
    variable height     400
    variable margins    {72 20 44 52}
    variable colours    {#1f4e99 #c0392b #2e8b57 #8e44ad #d35400}
    variable span       1.6
    variable levels     17
    variable sample_hz  5e6
    variable record     1024
    variable holds      {positive 300e-9 2295e-9 negative 2400e-9 4395e-9}
    variable titles     [dict create]
}

# ----------------------------------------------------------------------------
# Data readers
# ----------------------------------------------------------------------------
# Held levels of one linearity run, as {input held} pairs in order of level.
proc plots::linearity_levels {folder} {
    variable levels
    set rows [measure::tagged_rows [measure::read_file [file join $folder run.log]] level]
    if {[llength $rows] != $levels} {
        error "plots: [llength $rows] held levels in $folder, $levels expected"
    }
    return [lmap row $rows {lrange $row 1 2}]
}

# The settling bench's differential output, time and value lists.
proc plots::settling_wave {folder} {
    return [measure::waveform [measure::read_file [file join $folder settling.txt]]]
}

# Lines "bin dBFS" of the model's spectrum, bins rising from zero or more.
proc plots::spectrum {path} {
    set bins {}
    set levels {}
    foreach line [split [measure::read_file $path] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2} {
            error "plots: unparsed spectrum line '$line'"
        }
        lassign $line bin level
        if {![string is integer -strict $bin] || $bin < 0
                || ![string is double -strict $level] || [string match -nocase "*nan*" $level]} {
            error "plots: unparsed spectrum line '$line'"
        }
        if {[llength $bins] && $bin <= [lindex $bins end]} {
            error "plots: spectrum bin $bin out of order"
        }
        lappend bins $bin
        lappend levels $level
    }
    if {[llength $bins] < 8} {
        error "plots: spectrum $path has [llength $bins] bins"
    }
    return [list $bins $levels]
}

# The corner named on the first line of the model bench's parameter file.
proc plots::model_corner {folder} {
    set path [file join $folder model.par]
    set first [lindex [split [measure::read_file $path] "\n"] 0]
    if {![regexp {^# block parameters at corner (\S+)$} $first -> corner]} {
        error "plots: $path names no corner on its first line"
    }
    return $corner
}

# ----------------------------------------------------------------------------
# Derived curves
# ----------------------------------------------------------------------------
# One hold of the settling wave, as time from its start and error from its
# last value.
proc plots::hold_error {times values start stop} {
    set window {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            lappend window $time $value
        }
    }
    if {[llength $window] < 200} {
        error "plots: hold from $start s has [expr {[llength $window] / 2}] points"
    }
    set final [lindex $window end]
    set offsets {}
    set errors {}
    foreach {time value} $window {
        lappend offsets [expr {$time - $start}]
        lappend errors [expr {$value - $final}]
    }
    return [list $offsets $errors $final]
}

proc plots::bin_mhz {bin} {
    variable sample_hz
    variable record
    return [expr {1e-6 * $bin * $sample_hz / $record}]
}

# ----------------------------------------------------------------------------
# Axes
# ----------------------------------------------------------------------------
proc plots::range {values} {
    if {[llength $values] == 0} {
        error "plots: no values to scale"
    }
    set low [lindex $values 0]
    set high $low
    foreach value $values {
        if {![string is double -strict $value]} {
            error "plots: '$value' is not a number"
        }
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    return [list $low $high]
}

# Round limits and the ticks between them, at a step of 1, 2 or 5 times a
# power of ten giving four to seven intervals.
proc plots::ticks {low high} {
    if {$high < $low} {
        lassign [list $high $low] low high
    }
    if {$high == $low} {
        set pad [expr {$low == 0 ? 1.0 : 0.1 * abs($low)}]
        set low [expr {$low - $pad}]
        set high [expr {$high + $pad}]
    }
    set rough [expr {($high - $low) / 7.0}]
    set decade [expr {10.0 ** floor(log10($rough))}]
    foreach factor {1 2 5 10} {
        set step [expr {$factor * $decade}]
        if {$step >= $rough} {
            break
        }
    }
    set first [expr {floor($low / $step + 1e-9)}]
    set last [expr {ceil($high / $step - 1e-9)}]
    set values {}
    for {set i $first} {$i <= $last} {set i [expr {$i + 1}]} {
        lappend values [expr {$i * $step}]
    }
    return [list [lindex $values 0] [lindex $values end] $step $values]
}

proc plots::label {value step} {
    set digits [expr {max(0, -int(floor(log10($step) + 1e-9)))}]
    set text [format "%.${digits}f" $value]
    if {[regexp {^-0(\.0*)?$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

# Every plot of the datasheet names its corner and its run in the title.
proc plots::title {subject corner run} {
    if {[string trim $corner] eq ""} {
        error "plots: no corner for '$subject'"
    }
    if {[string trim $run] eq ""} {
        error "plots: no run for '$subject'"
    }
    return "$subject ($corner, $run)"
}

proc plots::quote {text} {
    if {[regexp {['\\]} $text]} {
        error "plots: quote or backslash in label '$text'"
    }
    return "'$text'"
}

# ----------------------------------------------------------------------------
# Chart
# ----------------------------------------------------------------------------
# ImageMagick 7's magick, looked up on PATH each time a chart is drawn (Tcl's
# cache of the lookup is cleared first); with none there the chart fails.
proc plots::imagemagick {} {
    variable magick
    unset -nocomplain ::auto_execs($magick)
    set program [auto_execok $magick]
    if {$program eq ""} {
        error "plots: ImageMagick's $magick is not on PATH"
    }
    return $program
}

# Each series is a dict with label, xs, ys and optionally markers (1) and
# colour. Options: xrange, yrange ({low high}), lines (horizontal reference
# levels, dashed grey).
proc plots::chart {path title xlabel ylabel series args} {
    variable font
    variable width
    variable height
    variable margins
    variable colours
    variable titles
    set options [dict merge {xrange {} yrange {} lines {}} $args]

    if {[llength $series] == 0} {
        error "plots: $path has no series"
    }
    set all_x {}
    set all_y {}
    foreach item $series {
        if {[llength [dict get $item xs]] != [llength [dict get $item ys]] || [llength [dict get $item xs]] < 2} {
            error "plots: series '[dict get $item label]' needs two or more points"
        }
        lappend all_x {*}[dict get $item xs]
        lappend all_y {*}[dict get $item ys]
    }
    set xspan [expr {[dict get $options xrange] eq "" ? [range $all_x] : [dict get $options xrange]}]
    set yspan [expr {[dict get $options yrange] eq "" ? [range [concat $all_y [dict get $options lines]]] : [dict get $options yrange]}]
    lassign [ticks {*}$xspan] xlow xhigh xstep xticks
    lassign [ticks {*}$yspan] ylow yhigh ystep yticks

    # plot area
    lassign $margins left right top bottom
    set x0 $left
    set x1 [expr {$width - $right}]
    set y0 [expr {$height - $bottom}]
    set y1 $top
    set sx [expr {($x1 - $x0) / double($xhigh - $xlow)}]
    set sy [expr {($y0 - $y1) / double($yhigh - $ylow)}]

    set mvg [list "viewbox 0 0 $width $height" "fill white" "stroke none" \
        [format "rectangle 0,0 %d,%d" $width $height]]
    lappend mvg "font [quote $font]" "stroke-antialias 1" "text-antialias 1"

    # grid and ticks
    lappend mvg "stroke #dddddd" "stroke-width 1" "fill none"
    foreach value $xticks {
        set px [expr {$x0 + ($value - $xlow) * $sx}]
        lappend mvg [format "line %.1f,%.1f %.1f,%.1f" $px $y0 $px $y1]
    }
    foreach value $yticks {
        set py [expr {$y0 - ($value - $ylow) * $sy}]
        lappend mvg [format "line %.1f,%.1f %.1f,%.1f" $x0 $py $x1 $py]
    }
    lappend mvg "stroke black" [format "rectangle %d,%d %d,%d" $x0 $y1 $x1 $y0]
    lappend mvg "stroke none" "fill black" "font-size 11" "text-anchor middle"
    foreach value $xticks {
        set px [expr {$x0 + ($value - $xlow) * $sx}]
        lappend mvg [format "text %.1f,%d %s" $px [expr {$y0 + 15}] [quote [label $value $xstep]]]
    }
    lappend mvg "text-anchor end"
    foreach value $yticks {
        set py [expr {$y0 - ($value - $ylow) * $sy}]
        lappend mvg [format "text %d,%.1f %s" [expr {$x0 - 5}] [expr {$py + 4}] [quote [label $value $ystep]]]
    }

    # titles
    lappend mvg "text-anchor middle" "font-size 13"
    lappend mvg [format "text %d,%d %s" [expr {($x0 + $x1) / 2}] [expr {$height - 14}] [quote $xlabel]]
    lappend mvg "push graphic-context" [format "translate %d,%d" 18 [expr {($y0 + $y1) / 2}]] "rotate -90"
    lappend mvg "text 0,0 [quote $ylabel]" "pop graphic-context"
    lappend mvg "font-size 15" [format "text %d,%d %s" [expr {$width / 2}] 26 [quote $title]]

    # curves, clipped to the plot area
    lappend mvg "push defs" {push clip-path "area"} "push graphic-context"
    lappend mvg [format "rectangle %d,%d %d,%d" $x0 $y1 $x1 $y0]
    lappend mvg "pop graphic-context" "pop clip-path" "pop defs"
    lappend mvg "push graphic-context" "clip-path url(#area)"
    lappend mvg "fill none" "stroke #888888" "stroke-width 1" "stroke-dasharray 6 4"
    foreach level [dict get $options lines] {
        set py [expr {$y0 - ($level - $ylow) * $sy}]
        lappend mvg [format "line %d,%.1f %d,%.1f" $x0 $py $x1 $py]
    }
    lappend mvg "stroke-dasharray none" "stroke-width 1.5"
    set index 0
    foreach item $series {
        set colour [expr {[dict exists $item colour] ? [dict get $item colour] : [lindex $colours [expr {$index % [llength $colours]}]]}]
        set points {}
        foreach x [dict get $item xs] y [dict get $item ys] {
            lappend points [format "%.1f,%.1f" [expr {$x0 + ($x - $xlow) * $sx}] [expr {$y0 - ($y - $ylow) * $sy}]]
        }
        lappend mvg "stroke $colour" "fill none" "polyline [join $points { }]"
        if {[dict exists $item markers] && [dict get $item markers]} {
            lappend mvg "fill $colour"
            foreach point $points {
                lassign [split $point ,] px py
                lappend mvg [format "circle %s,%s %.1f,%s" $px $py [expr {$px + 2.5}] $py]
            }
        }
        incr index
    }
    lappend mvg "pop graphic-context"

    # legend, top left inside the plot area
    set ly [expr {$y1 + 16}]
    set index 0
    lappend mvg "font-size 11" "text-anchor start"
    foreach item $series {
        set colour [expr {[dict exists $item colour] ? [dict get $item colour] : [lindex $colours [expr {$index % [llength $colours]}]]}]
        lappend mvg "stroke $colour" "stroke-width 2" [format "line %d,%d %d,%d" [expr {$x0 + 8}] [expr {$ly - 4}] [expr {$x0 + 28}] [expr {$ly - 4}]]
        lappend mvg "stroke none" "fill black" [format "text %d,%d %s" [expr {$x0 + 34}] $ly [quote [dict get $item label]]]
        incr ly 15
        incr index
    }

    # Metadata is stripped so that a rerun on the same data gives the same file.
    set program [imagemagick]
    set script [file rootname $path].mvg
    set handle [open $script w]
    puts $handle [join $mvg "\n"]
    close $handle
    set status [catch {exec {*}$program mvg:$script \
        -strip -define png:exclude-chunks=date,time -colors 64 PNG8:$path} message]
    file delete $script
    if {$status} {
        error "plots: magick failed for $path: $message"
    }
    if {![file exists $path] || [file size $path] == 0} {
        error "plots: $path was not written"
    }
    dict set titles $path $title
    return $path
}

# ----------------------------------------------------------------------------
# Plots of the datasheet
# ----------------------------------------------------------------------------
# FOLDER holds the runs <corner>_vicm_<cm> of the linearity bench.
proc plots::linearity {folder corner run outdir} {
    variable span
    set transfer {}
    set deviation {}
    foreach cm {0.3 0.9 1.5} {
        set pairs [linearity_levels [file join $folder ${corner}_vicm_$cm]]
        set inputs [lmap pair $pairs {lindex $pair 0}]
        set held [lmap pair $pairs {lindex $pair 1}]
        set errors [measure::endpoint_deviation $inputs $held]
        lappend transfer [dict create label "CM $cm V" xs $inputs ys $held markers 1]
        lappend deviation [dict create label "CM $cm V" markers 1 \
            xs [lmap x $inputs {expr {1000.0 * $x}}] ys [lmap y $errors {expr {1000.0 * $y}}]]
    }
    set limit [expr {1000.0 * 0.0005 * $span}]
    set files {}
    lappend files [chart [file join $outdir transfer_$corner.png] [title "Held output against input" $corner $run] \
        "differential input (V)" "held output (V)" $transfer]
    lappend files [chart [file join $outdir inl_$corner.png] [title "Error from the end-point line" $corner $run] \
        "differential input (mV)" "held output error (mV)" $deviation \
        yrange [list [expr {-1.5 * $limit}] [expr {1.5 * $limit}]] lines [list -$limit $limit]]
    return $files
}

# FOLDER is one run of the settling bench, and NAME its corner and
# temperature (tt_0C).
proc plots::settling {folder name run outdir} {
    variable holds
    lassign [settling_wave $folder] times values
    set waves {}
    set errors {}
    foreach {step start stop} $holds {
        lassign [hold_error $times $values [expr {$start - 20e-9}] $stop] offsets deviations final
        set xs {}
        set ys {}
        set es {}
        foreach offset $offsets deviation $deviations {
            set ns [expr {1e9 * $offset - 20.0}]
            if {$ns > 120} {
                break
            }
            lappend xs $ns
            lappend ys [expr {$final + $deviation}]
            lappend es [expr {1000.0 * $deviation}]
        }
        lappend waves [dict create label "$step step" xs $xs ys $ys]
        lappend errors [dict create label "$step step" xs $xs ys $es]
    }
    set files {}
    lappend files [chart [file join $outdir settling_$name.png] [title "Full-scale steps into hold" $name $run] \
        "time from the start of hold (ns)" "differential output (V)" $waves xrange {-20 120}]
    lappend files [chart [file join $outdir settling_error_$name.png] [title "Settling error" $name $run] \
        "time from the start of hold (ns)" "error from the final value (mV)" $errors \
        xrange {-20 120} yrange {-2 2} lines {-0.5 0.5}]
    return $files
}

# FOLDER is one run of the model bench, holding spectrum_<cm>.txt files.
# The corner given must be the one that its parameter file names, because
# the folder can be any run's.
proc plots::spectra {folder corner run outdir} {
    set paths [lsort [glob -nocomplain -directory $folder {spectrum_[0-9]*.txt}]]
    if {[llength $paths] == 0} {
        error "plots: no spectrum_*.txt in $folder"
    }
    set simulated [model_corner $folder]
    if {$simulated ne $corner} {
        error "plots: $folder holds the model run at $simulated, not $corner"
    }
    set files {}
    foreach path $paths {
        set cm [string range [file rootname [file tail $path]] 9 end]
        lassign [spectrum $path] bins levels
        set curve [dict create label "CM $cm V" xs [lmap bin $bins {bin_mhz $bin}] ys $levels]
        lappend files [chart [file join $outdir spectrum_$cm.png] [title "Model output spectrum, CM $cm V" $corner $run] \
            "frequency (MHz)" "level (dBFS)" [list $curve] yrange [list [lindex [range $levels] 0] 0]]
    }
    return $files
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
# plots.tcl linearity FOLDER CORNER RUN OUTDIR
# plots.tcl settling  FOLDER NAME RUN OUTDIR
# plots.tcl spectrum  FOLDER CORNER RUN OUTDIR
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: plots.tcl linearity FOLDER CORNER RUN OUTDIR | settling FOLDER NAME RUN OUTDIR | spectrum FOLDER CORNER RUN OUTDIR"
    set command [lindex $argv 0]
    set arguments [lrange $argv 1 end]
    if {[catch {
        switch -- $command {
            linearity {
                if {[llength $arguments] != 4} { error $usage }
                set files [plots::linearity {*}$arguments]
            }
            settling {
                if {[llength $arguments] != 4} { error $usage }
                set files [plots::settling {*}$arguments]
            }
            spectrum {
                if {[llength $arguments] != 4} { error $usage }
                set files [plots::spectra {*}$arguments]
            }
            default {
                error $usage
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    foreach path $files {
        puts "wrote $path ([file size $path] bytes): [dict get $plots::titles $path]"
    }
}
