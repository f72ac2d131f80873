# ==========================================================================
# refine.tcl  Side-midpoint probes and grid refinement
# ==========================================================================

namespace eval tardy::refine {
    # Bound of the arcs check, and the share of it that adds a value
    variable bound_fraction 0.05
    variable bound_seconds  2e-12
    variable threshold      0.5
    variable most_per_axis  2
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

# Side midpoints of every grid cell. A slew probe lies on a grid load
# between two grid slews, a load probe on a grid slew between two loads.
# Each probe is a dict: axis, value (the midpoint), slew, load and the
# grid positions of the two ends of its side.
proc tardy::refine::probes {slews loads} {
    set probes {}
    for {set i 0} {$i < [llength $slews] - 1} {incr i} {
        set value [midpoint [lindex $slews $i] [lindex $slews $i+1]]
        for {set j 0} {$j < [llength $loads]} {incr j} {
            lappend probes [dict create axis slew value $value slew $value load [lindex $loads $j] \
                ends [list [list $i $j] [list [expr {$i + 1}] $j]]]
        }
    }
    for {set j 0} {$j < [llength $loads] - 1} {incr j} {
        set value [midpoint [lindex $loads $j] [lindex $loads $j+1]]
        for {set i 0} {$i < [llength $slews]} {incr i} {
            lappend probes [dict create axis load value $value slew [lindex $slews $i] load $value \
                ends [list [list $i $j] [list $i [expr {$j + 1}]]]]
        }
    }
    return $probes
}

# Error of a probe against the linear interpolation along its side, as a
# share of the bound of 5% of the simulated value or 2 ps, the larger
proc tardy::refine::error_ratio {simulated interpolated} {
    variable bound_fraction
    variable bound_seconds
    set bound [expr {max($bound_fraction * abs($simulated), $bound_seconds)}]
    return [expr {abs($simulated - $interpolated) / $bound}]
}

# Linear interpolation along a probe's side, from the values at its ends
proc tardy::refine::along_side {probe slews loads table} {
    return [interpolate $slews $loads $table [dict get $probe slew] [dict get $probe load]]
}

# Values that one axis gains: at most two, the worst first, of those
# whose worst probe exceeds half the bound. errors is a dict of midpoint
# value and worst error ratio over every probe, table and corner.
proc tardy::refine::pick {errors} {
    variable threshold
    variable most_per_axis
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
