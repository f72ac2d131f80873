# ==========================================================================
# refine.test  Interpolation, side probes and grid refinement
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------

# Rows by slew {1 2 4}, columns by load {10 20 50}, no two corners equal
set slews {1 2 4}
set loads {10 20 50}
set table {{10 14 23} {13 19 31} {20 29 50}}

test refine-interpolate-1 {off the grid in both axes, first interval} -body {
    tardy::refine::interpolate $slews $loads $table 1.5 15
} -result 14.0

test refine-interpolate-2 {off the grid in both axes, last interval of each} -body {
    tardy::refine::interpolate $slews $loads $table 3 35
} -result 32.25

test refine-interpolate-3 {along a slew side and along a load side, last interval} -body {
    list [tardy::refine::interpolate $slews $loads $table 3 20] \
         [tardy::refine::interpolate $slews $loads $table 4 35] \
         [tardy::refine::interpolate $slews $loads $table 3.5 50]
} -result {24.0 39.5 45.25}

test refine-interpolate-4 {a grid point returns its own value, the last one included} -body {
    list [tardy::refine::interpolate $slews $loads $table 2 20] [tardy::refine::interpolate $slews $loads $table 4 50]
} -result {19.0 50.0}

test refine-interpolate-5 {a point past the last index value fails} -body {
    tardy::refine::interpolate $slews $loads $table 4.01 20
} -returnCodes error -result {4.01 lies outside the index 1 to 4}

test refine-interpolate-6 {a table that does not fit its index fails} -body {
    tardy::refine::interpolate $slews $loads {{1 2 3} {4 5 6}} 1.5 15
} -returnCodes error -match glob -result {table of 2 by 3 does not fit*}

# ------------------------------------------------------------------
# Probes
# ------------------------------------------------------------------

test refine-probes-1 {side midpoints of a 3 by 3 grid, six on each axis} -body {
    set probes [tardy::refine::probes $slews $loads]
    set counts [dict create slew 0 load 0]
    foreach probe $probes {
        dict incr counts [dict get $probe axis]
    }
    list $counts [dict get [lindex $probes 0] slew] [dict get [lindex $probes 0] load] \
        [dict get [lindex $probes end] slew] [dict get [lindex $probes end] load] [dict get [lindex $probes end] ends]
} -result {{slew 6 load 6} 1.5 10 4 35.0 {{2 1} {2 2}}}

test refine-probes-2 {a midpoint is rounded to six digits} -body {
    tardy::refine::midpoint 0.0230506 0.0531329
} -result 0.0380918

# 5% of 100 ps is 5 ps, so half the bound is 2.5 ps
test refine-bound-1 {percentage part: just past half the bound and just inside} -body {
    list [expr {[tardy::refine::error_ratio 100e-12 102.51e-12] > 0.5}] \
         [expr {[tardy::refine::error_ratio 100e-12 97.49e-12] > 0.5}] \
         [expr {[tardy::refine::error_ratio 100e-12 97.51e-12] > 0.5}]
} -result {1 1 0}

# 5% of 20 ps is 1 ps, so 2 ps sets the bound and half of it is 1 ps
test refine-bound-2 {picosecond part: just past half the bound and just inside} -body {
    list [expr {[tardy::refine::error_ratio 20e-12 21.01e-12] > 0.5}] \
         [expr {[tardy::refine::error_ratio 20e-12 18.99e-12] > 0.5}] \
         [expr {[tardy::refine::error_ratio 20e-12 20.99e-12] > 0.5}]
} -result {1 1 0}

test refine-pick-1 {the two worst values, in one order} -body {
    tardy::refine::pick {0.1 0.9 0.2 0.6 0.3 0.7 0.4 0.45}
} -result {0.1 0.3}

test refine-pick-2 {the two worst values, in the other order} -body {
    tardy::refine::pick {0.4 0.45 0.3 0.7 0.2 0.6 0.1 0.9}
} -result {0.1 0.3}

test refine-pick-3 {unequal errors swapped between the two values} -body {
    list [tardy::refine::pick {0.1 0.55 0.2 0.8}] [tardy::refine::pick {0.1 0.8 0.2 0.55}]
} -result {{0.2 0.1} {0.1 0.2}}

test refine-pick-4 {nothing past half the bound adds nothing} -body {
    tardy::refine::pick {0.1 0.5 0.2 0.49}
} -result {}

test refine-pick-5 {a garbled error fails} -body {
    tardy::refine::pick {0.1 0.6 0.2 nan}
} -returnCodes error -match glob -result {probe error 'nan' at '0.2' is not a number}

# ------------------------------------------------------------------
# One grid for three corners
# ------------------------------------------------------------------

# Rows of a 3 by 3 grid and its 12 probes, where every measured value is
# linear in slew and load, plus a bump at the probe of the given index
proc linear_rows {slews loads probes offset {bump_index -1} {bump 0}} {
    set rows {}
    set index 0
    set points {}
    foreach slew $slews {
        foreach load $loads {
            lappend points [list $slew $load]
        }
    }
    foreach probe $probes {
        lappend points [list [dict get $probe slew] [dict get $probe load]]
    }
    foreach point $points {
        lassign $point slew load
        set delay [expr {($offset + 10.0 * $slew + 0.5 * $load) * 1e-12}]
        if {$index == $bump_index} {
            set delay [expr {$delay + $bump}]
        }
        dict set rows $index [list $delay [expr {2 * $delay}] [expr {1.5 * $delay}] [expr {3 * $delay}] 1.8 0 -1e-15 1e-15]
        incr index
    }
    return $rows
}

test refine-corners-1 {a value that only the aged corner needs is written in all three} -setup {
    set probes [tardy::refine::probes $slews $loads]

    # Probe 3: the slew midpoint 3 between slews 2 and 4, at load 10
    set members {}
    set all_rows {}
    foreach corner {tt_plain tt_extracted tt_aged} offset {5 6 7} bump {0 0 5e-12} {
        set rows [linear_rows $slews $loads $probes $offset 12 $bump]
        lappend members [list positive_unate $rows "nokit_cell A to X at $corner"]
        lappend all_rows $rows
    }
} -body {
    set refined [tardy::characterise::refined_grid $slews $loads $probes $members]
    set first [expr {[llength $slews] * [llength $loads] + [llength $probes]}]
    set crossings [tardy::characterise::crossings $slews $loads $refined $first]
    set out [list [dict get $refined slews] [dict get $refined loads] $crossings]
    foreach rows $all_rows corner {tt_plain tt_extracted tt_aged} {
        set values [tardy::characterise::values_at $rows $slews $loads $probes $crossings]
        set tables [tardy::characterise::refined_tables positive_unate $values [dict get $refined slews] [dict get $refined loads] $corner]
        lappend out [lmap value [lindex [dict get $tables cell_rise] 2] {format %.4g [expr {$value / 1e-12}]}]
    }
    set out
} -result {{1 2 3.0 4} {10 20 50} {} {40 45 60} {41 46 61} {47 47 62}}

test refine-corners-2 {added values on both axes cross at a point of their own} -body {
    set refined [dict create slews {1 1.5 2 4} loads {10 15 20 35.0 50}]
    tardy::characterise::crossings $slews $loads $refined 21
} -result {{21 1.5 15} {22 1.5 35.0}}

test refine-corners-3 {a crossing with no result fails} -body {
    set probes [tardy::refine::probes $slews $loads]
    set rows [linear_rows $slews $loads $probes 5]
    tardy::characterise::values_at $rows $slews $loads $probes {{21 1.5 15}}
} -returnCodes error -result {no result for the added point 21 at 1.5 ns, 15 pF}

test refine-remaining-1 {a split side leaves the probe count and clears its error} -body {
    set probes [tardy::refine::probes $slews $loads]
    set rows [linear_rows $slews $loads $probes 5 12 5e-12]
    set left [tardy::characterise::remaining positive_unate $rows $slews $loads $probes \
        [dict create slews {1 2 3.0 4} loads $loads] nokit]
    set before [tardy::characterise::remaining positive_unate $rows $slews $loads $probes \
        [dict create slews $slews loads $loads] nokit]
    list [dict get $left cell_rise probes] [dict get $left cell_rise split] [format %.3f [dict get $left cell_rise worst]] \
        [dict get $before cell_rise split] [format %.3f [dict get $before cell_rise worst]]
} -result {12 3 0.000 0 2.222}

# ------------------------------------------------------------------
# Probe measurements
# ------------------------------------------------------------------

test refine-measure-1 {a probe point missing from the log fails with its deck named} -body {
    tardy::characterise::point_rows "tardy_point 0 1E-10 2E-11 3E-10 4E-11 1.8 0 -1E-15 1E-15\ntardy_done\n" \
        {{0 1e-11 5e-16 1} {9 1.65e-11 5e-16 1}} build/cache/abc/deck.sp
} -returnCodes error -result {build/cache/abc/deck.sp: no result for point 9 at 1.65e-11 s, 5e-16 F}

test refine-measure-2 {a garbled probe line fails with its deck named} -body {
    tardy::characterise::point_rows "tardy_point 9 1E-10 2E-11 garbled 4E-11 1.8 0 -1E-15 1E-15\n" \
        {{9 1.65e-11 5e-16 1}} build/cache/abc/deck.sp
} -returnCodes error -result {build/cache/abc/deck.sp point 9: not a number 'garbled'}

test refine-measure-3 {probe errors stop on a probe without a result} -body {
    set probes [tardy::refine::probes $slews $loads]
    set rows [linear_rows $slews $loads $probes 5]
    dict unset rows 15
    tardy::characterise::probe_errors positive_unate $rows $slews $loads $probes "nokit_cell A to X at tt_aged"
} -returnCodes error -result {nokit_cell A to X at tt_aged: no result for probe point 15}

cleanupTests
