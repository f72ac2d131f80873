# ==========================================================================
# refine.tcl  Grid refinement in rounds of probes
# ==========================================================================

namespace eval tardy::refine {
    # Bound of the arcs check, and the share of it that adds a value
    variable bound_fraction 0.05
    variable bound_seconds  2e-12
    variable threshold      0.5
    variable most_per_axis  2
    variable most_rounds    3
}

# ------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------

# Interval of an ascending index that holds x, as the position of its
# lower end. A value on the last index value falls in the last interval.
proc tardy::refine::interval {index x} {
    set count [llength $index]
    if {$count < 2} {
        tardy::fail "an index of $count value(s) cannot be interpolated"
    }
    if {$x < [lindex $index 0] || $x > [lindex $index end]} {
        tardy::fail "$x lies outside the index [lindex $index 0] to [lindex $index end]"
    }
    for {set i 0} {$i < $count - 2} {incr i} {
        if {$x < [lindex $index $i+1]} {
            return $i
        }
    }
    return [expr {$count - 2}]
}

# Bilinear interpolation of a table, rows by slew and columns by load
proc tardy::refine::interpolate {slews loads table slew load} {
    if {[llength $table] != [llength $slews] || [llength [lindex $table 0]] != [llength $loads]} {
        tardy::fail "table of [llength $table] by [llength [lindex $table 0]] does not fit an index of [llength $slews] by [llength $loads]"
    }
    set i [interval $slews $slew]
    set j [interval $loads $load]
    set s0 [lindex $slews $i]
    set s1 [lindex $slews $i+1]
    set l0 [lindex $loads $j]
    set l1 [lindex $loads $j+1]
    set u [expr {($slew - $s0) / double($s1 - $s0)}]
    set v [expr {($load - $l0) / double($l1 - $l0)}]
    set v00 [lindex $table $i $j]
    set v01 [lindex $table $i $j+1]
    set v10 [lindex $table $i+1 $j]
    set v11 [lindex $table $i+1 $j+1]
    return [expr {(1 - $u) * (1 - $v) * $v00 + (1 - $u) * $v * $v01 + $u * (1 - $v) * $v10 + $u * $v * $v11}]
}

# ------------------------------------------------------------------
# Probes
# ------------------------------------------------------------------

# Midpoint of an interval, rounded to six digits so that the Liberty
# index holds exactly the value that was simulated
proc tardy::refine::midpoint {low high} {
    return [expr {double([format %.6g [expr {($low + $high) / 2.0}]])}]
}

# Cells of a grid, each as {slew_low slew_high load_low load_high}
proc tardy::refine::grid_cells {slews loads} {
    set cells {}
    for {set i 0} {$i < [llength $slews] - 1} {incr i} {
        for {set j 0} {$j < [llength $loads] - 1} {incr j} {
            lappend cells [list [lindex $slews $i] [lindex $slews $i+1] [lindex $loads $j] [lindex $loads $j+1]]
        }
    }
    return $cells
}

# Cells of the new grid that the old one did not have: those with an
# interval on either axis that an added value split
proc tardy::refine::new_cells {old_slews old_loads slews loads} {
    set old {}
    foreach cell [grid_cells $old_slews $old_loads] {
        dict set old $cell 1
    }
    set cells {}
    foreach cell [grid_cells $slews $loads] {
        if {![dict exists $old $cell]} {
            lappend cells $cell
        }
    }
    return $cells
}

# Side midpoints and centres of the given cells, each once. A probe is a
# dict of slew, load and the axes along which it lies between grid values.
proc tardy::refine::probes {cells} {
    set probes {}
    foreach cell $cells {
        lassign $cell slew_low slew_high load_low load_high
        set slew [midpoint $slew_low $slew_high]
        set load [midpoint $load_low $load_high]
        foreach {at_slew at_load axes} [list \
                $slew $load_low slew $slew $load_high slew \
                $slew_low $load load $slew_high $load load \
                $slew $load {slew load}] {
            set key [list $at_slew $at_load]
            if {![dict exists $probes $key]} {
                dict set probes $key [dict create slew $at_slew load $at_load axes $axes]
            }
        }
    }
    return [dict values $probes]
}

proc tardy::refine::grid_points {slews loads} {
    set points {}
    foreach slew $slews {
        foreach load $loads {
            lappend points [list $slew $load]
        }
    }
    return $points
}

# Error of a probe against the linear interpolation along its side, as a
# share of the bound of 5% of the simulated value or 2 ps, the larger
proc tardy::refine::error_ratio {simulated interpolated} {
    variable bound_fraction
    variable bound_seconds
    set bound [expr {max($bound_fraction * abs($simulated), $bound_seconds)}]
    return [expr {abs($simulated - $interpolated) / $bound}]
}

# Values that one axis gains: at most two, the worst first, of those
# whose worst probe exceeds the threshold, half the bound unless given.
# errors is a dict of probe value and worst error ratio over every
# probe, table and corner.
proc tardy::refine::pick {errors {threshold ""}} {
    variable most_per_axis
    if {$threshold eq ""} {
        set threshold $tardy::refine::threshold
    }
    set needed {}
    dict for {value ratio} $errors {
        if {[catch {tardy::measured $ratio probe} ] || [catch {tardy::measured $value probe}]} {
            tardy::fail "probe error '$ratio' at '$value' is not a number"
        }
        if {$ratio > $threshold} {
            lappend needed [list $value $ratio]
        }
    }
    set ranked [lsort -real -decreasing -index 1 $needed]
    set picked {}
    foreach entry [lrange $ranked 0 $most_per_axis-1] {
        lappend picked [lindex $entry 0]
    }
    return $picked
}

# Index with the picked values merged in, ascending
proc tardy::refine::merge {index added} {
    return [lsort -real -unique [concat $index $added]]
}

# ------------------------------------------------------------------
# Rounds
# ------------------------------------------------------------------

# Refinement of one grid. The first round probes every cell of the kit
# grid. Each later round probes the cells that the last one made inside a
# cell that held a probe above half the bound, and leaves the other new
# cells unprobed. A probe of an older cell keeps its error, because the
# corners of its cell have not moved, so it still takes part in the pick.
proc tardy::refine::start {slews loads} {
    return [dict create slews $slews loads $loads fresh [grid_cells $slews $loads] unprobed {} \
        round 0 finished 0 history {}]
}

# Points that the next round needs: every grid point and every probe of
# the cells to probe, less those already simulated (a dict keyed {slew load})
proc tardy::refine::needed {state known} {
    set points {}
    set probes [probes [dict get $state fresh]]
    foreach point [concat [grid_points [dict get $state slews] [dict get $state loads]] \
            [lmap probe $probes {list [dict get $probe slew] [dict get $probe load]}]] {
        if {![dict exists $known $point] && $point ni $points} {
            lappend points $point
        }
    }
    return $points
}

# Cells of the grid whose probes were simulated
proc tardy::refine::probed_cells {state} {
    set unprobed {}
    foreach cell [dict get $state unprobed] {
        dict set unprobed $cell 1
    }
    set cells {}
    foreach cell [grid_cells [dict get $state slews] [dict get $state loads]] {
        if {![dict exists $unprobed $cell]} {
            lappend cells $cell
        }
    }
    return $cells
}

# One round. worst holds the error ratio of every probe of the probed
# cells, the worst over corners and tables, keyed {slew load}. The cells
# that the last round adding values makes are probed once more in a
# closing round that adds nothing, so no cell made beside a probe above
# the threshold (half the bound unless given) goes unprobed.
proc tardy::refine::advance {state worst {threshold ""}} {
    variable most_rounds
    if {$threshold eq ""} {
        set threshold $tardy::refine::threshold
    }
    set slews [dict get $state slews]
    set loads [dict get $state loads]
    set round [expr {[dict get $state round] + 1}]
    set errors {slew {} load {}}
    set hot {}
    set above 0
    set largest 0.0
    foreach cell [probed_cells $state] {
        foreach probe [probes [list $cell]] {
            set key [list [dict get $probe slew] [dict get $probe load]]
            if {![dict exists $worst $key]} {
                tardy::fail "round $round has no error for the probe at $key"
            }
            set ratio [dict get $worst $key]
            if {[catch {tardy::measured $ratio probe}]} {
                tardy::fail "probe error '$ratio' at $key is not a number"
            }
            if {$ratio > $threshold} {
                dict set hot $cell 1
            }
            foreach axis [dict get $probe axes] {
                set value [dict get $probe $axis]
                if {![dict exists $errors $axis $value] || $ratio > [dict get $errors $axis $value]} {
                    dict set errors $axis $value $ratio
                }
            }
        }
    }
    foreach probe [probes [probed_cells $state]] {
        set ratio [dict get $worst [list [dict get $probe slew] [dict get $probe load]]]
        if {$ratio > $threshold} {
            incr above
        }
        set largest [expr {max($largest, $ratio)}]
    }
    set fresh_probes [llength [probes [dict get $state fresh]]]
    if {$round > $most_rounds} {
        set added {slews {} loads {}}
    } else {
        set added [dict create slews [pick [dict get $errors slew] $threshold] loads [pick [dict get $errors load] $threshold]]
    }
    dict lappend state history [dict create round $round probes $fresh_probes above $above worst $largest \
        slews [dict get $added slews] loads [dict get $added loads]]
    dict set state round $round
    dict set state fresh {}
    if {[llength [dict get $added slews]] + [llength [dict get $added loads]] == 0} {
        dict set state finished 1
        return $state
    }

    # New cells inside a cell with a probe above half the bound are probed
    set new_slews [merge $slews [dict get $added slews]]
    set new_loads [merge $loads [dict get $added loads]]
    set current {}
    foreach cell [grid_cells $new_slews $new_loads] {
        dict set current $cell 1
    }
    set unprobed [lmap cell [dict get $state unprobed] {
        if {![dict exists $current $cell]} {
            continue
        }
        set cell
    }]
    set fresh {}
    foreach cell [new_cells $slews $loads $new_slews $new_loads] {
        lassign $cell slew_low slew_high load_low load_high
        set i [interval $slews [expr {($slew_low + $slew_high) / 2.0}]]
        set j [interval $loads [expr {($load_low + $load_high) / 2.0}]]
        set parent [list [lindex $slews $i] [lindex $slews $i+1] [lindex $loads $j] [lindex $loads $j+1]]
        if {[dict exists $hot $parent]} {
            lappend fresh $cell
        } else {
            lappend unprobed $cell
        }
    }
    dict set state fresh $fresh
    dict set state unprobed $unprobed
    dict set state slews $new_slews
    dict set state loads $new_loads
    return $state
}
