# ==========================================================================
# plot.tcl  Vgs-Vds trajectories over equal-Isub contours
# ==========================================================================

namespace eval tardy::plot {
    variable count       3
    variable resolution  0.005
    variable grid_step   0.05
    variable levels      {-6 -5 -4 -3 -2 -1}
    variable floor       -9.0
    variable colours     {#000000 #c0392b #1f5fa8}
}

# ------------------------------------------------------------------
# Devices and trajectories
# ------------------------------------------------------------------

# Worst devices of one arc by normalised charge, at most three
proc tardy::plot::worst {normalised {limit ""}} {
    variable count
    if {$limit eq ""} {
        set limit $count
    }
    if {[dict size $normalised] == 0} {
        tardy::fail "no device charges to pick the worst from"
    }
    dict for {device value} $normalised {
        tardy::measured $value "normalised charge of $device"
    }
    return [lrange [tardy::hci::rank $normalised] 0 [expr {$limit - 1}]]
}

# Oriented Vds and Vgs of one device inside a window, as the model sees
# them, as a flat list vds vgs ...
proc tardy::plot::trajectory {vectors terminals from to} {
    variable resolution
    set times [tardy::wave::scale $vectors]
    set columns {}
    foreach role {drain gate source bulk} {
        lappend columns [tardy::wave::vector $vectors [dict get $terminals $role]]
    }
    set points {}
    foreach time $times vd [lindex $columns 0] vg [lindex $columns 1] vs [lindex $columns 2] vb [lindex $columns 3] {
        if {$time < $from || $time > $to} {
            continue
        }
        lassign [tardy::hci::orient $vd $vg $vs $vb] vds vgs
        lappend points $vds $vgs
    }
    if {[llength $points] < 4} {
        tardy::fail "fewer than two recorded points between $from and $to s for a trajectory"
    }
    return [decimate $points $resolution]
}

# Keeps a point once it is a resolution or more away from the last kept
# point on either axis, and always the first and last point
proc tardy::plot::decimate {points resolution} {
    set kept [lrange $points 0 1]
    lassign $kept last_x last_y
    set count [llength $points]
    for {set index 2} {$index < $count - 2} {incr index 2} {
        set x [lindex $points $index]
        set y [lindex $points $index+1]
        if {abs($x - $last_x) >= $resolution || abs($y - $last_y) >= $resolution} {
            lappend kept $x $y
            set last_x $x
            set last_y $y
        }
    }
    if {$count > 2} {
        lappend kept {*}[lrange $points end-1 end]
    }
    return $kept
}

# ------------------------------------------------------------------
# Contours
# ------------------------------------------------------------------

# log10 of Isub/Isub,peak on a Vds-Vgs grid at Vbs = 0 for one geometry.
# Ids at each grid Vgs is the channel current of the peak sweep at the
# same Vgs and Vds = VDD, so the drain's own effect on Ids is left out and
# only the field term of the model varies along Vds.
proc tardy::plot::isub_grid {gate currents vth length peak} {
    variable grid_step
    variable floor
    if {[llength $gate] != [llength $currents] || [llength $gate] < 2} {
        tardy::fail "sweep for the contours holds [llength $gate] gate voltages and [llength $currents] currents"
    }
    set vdd [tardy::kit::get vdd]
    set steps [expr {round($vdd / $grid_step)}]
    set blocks {}
    for {set row 0} {$row <= $steps} {incr row} {
        set vgs [expr {$row * $vdd / $steps}]
        set ids [interpolate $gate $currents $vgs]
        set lines {}
        for {set column 0} {$column <= $steps} {incr column} {
            set vds [expr {$column * $vdd / $steps}]
            set isub [tardy::hci::isub $ids $vds $vgs 0.0 $vth $length]
            set level [expr {$isub > 0.0 ? max(log10($isub / $peak), $floor) : $floor}]
            lappend lines [format "%.4f %.4f %.4f" $vds $vgs $level]
        }
        lappend blocks [join $lines \n]
    }
    return [join $blocks \n\n]
}

# The swept source ends a rounding error short of VDD, so a point within
# 1 uV of either end takes the end value
proc tardy::plot::interpolate {xs ys x} {
    if {abs($x - [lindex $xs 0]) < 1e-6} {
        return [lindex $ys 0]
    }
    if {abs($x - [lindex $xs end]) < 1e-6} {
        return [lindex $ys end]
    }
    set index [lsearch -sorted -real -bisect $xs $x]
    if {$index < 0 || ($index == [llength $xs] - 1 && $x > [lindex $xs end])} {
        tardy::fail "$x lies outside the sweep from [lindex $xs 0] to [lindex $xs end]"
    }
    if {$index == [llength $xs] - 1} {
        return [lindex $ys end]
    }
    set x0 [lindex $xs $index]
    set x1 [lindex $xs $index+1]
    set y0 [lindex $ys $index]
    set y1 [lindex $ys $index+1]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# ------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------

# Writes BASE.gp and draws BASE.png. Series are label and trajectory
# pairs, worst first. Any output from gnuplot on stderr fails the figure.
proc tardy::plot::draw {base title series grid caption} {
    variable levels
    variable colours
    if {[llength $series] == 0 || [llength $series] > 2 * [llength $colours]} {
        tardy::fail "figure $base.png needs one to [llength $colours] trajectories, not [expr {[llength $series] / 2}]"
    }
    set image [file normalize $base.png]
    set script $base.gp

    # Data blocks
    set lines [list "# [file tail $script]  Trajectories and equal-Isub contours from tcl/plot.tcl"]
    lappend lines "\$grid << EOD" $grid EOD
    set index 0
    foreach {label points} $series {
        lappend lines {*}[data_block trajectory[incr index] $points %.4f]
    }

    # Contour lines into a table, then the figure
    lappend lines \
        "set contour base" \
        "unset surface" \
        "set cntrparam levels discrete [join $levels ,]" \
        "set table \$contours" \
        "splot \$grid using 1:2:3 with lines notitle" \
        "unset table" \
        "unset contour" \
        "set terminal pngcairo size 900,700 font 'sans,10' noenhanced" \
        "set output [quote [file tail $image]]" \
        "set title [quote $title]" \
        "set xlabel 'Vds (V), drain at the higher channel terminal'" \
        "set ylabel 'Vgs (V)'" \
        "set cblabel 'log10 Isub/Isub,peak at Vbs = 0'" \
        "set cbrange \[[lindex $levels 0]:[lindex $levels end]\]" \
        "set palette defined (0 '#a1d99b', 1 '#00441b')" \
        "set grid" \
        "set offsets 0.02, 0.05, 0.05, 0.05" \
        "set bmargin 5" \
        "set key top left box opaque title 'normalised charge'" \
        "set label 1 [quote $caption] at screen 0.99,0.012 right font 'sans,8'"
    set plots [list "\$contours using 1:2:3 with lines lc palette notitle"]
    set index 0
    foreach {label points} $series {
        lappend plots [format "\$trajectory%d using 1:2 with lines lw 2 lc rgb '%s' title %s" \
            [incr index] [lindex $colours $index-1] [quote $label]]
    }
    lappend lines "plot [join $plots ", \\\n     "]"
    return [render $base $lines]
}

# A gnuplot data block of x and y pairs
proc tardy::plot::data_block {name points format} {
    set lines [list "\$$name << EOD"]
    foreach {x y} $points {
        lappend lines [format "$format $format" $x $y]
    }
    lappend lines EOD
    return $lines
}

# Writes BASE.gp from its lines and draws BASE.png with it. The figure
# is named relative to the script, so the script still draws it once a
# stage folder has been renamed.
proc tardy::plot::render {base lines} {
    if {[auto_execok gnuplot] eq ""} {
        tardy::fail "gnuplot is not on PATH, so $base.png cannot be drawn"
    }
    set image [file normalize $base.png]
    tardy::write_file $base.gp "[join $lines \n]\n"
    file delete -force $image
    if {[catch {exec gnuplot -e "cd [quote [file dirname $image]]" [file normalize $base.gp]} message]} {
        tardy::fail "gnuplot could not draw $image: $message"
    }
    if {![file exists $image] || [file size $image] == 0} {
        tardy::fail "gnuplot wrote no figure $image"
    }
    return $image
}

proc tardy::plot::quote {text} {
    return "'[string map {' ''} $text]'"
}
