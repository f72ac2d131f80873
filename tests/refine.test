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

test refine-probes-1 {side midpoints and centres of a 3 by 3 grid, each once} -body {
    set probes [tardy::refine::probes [tardy::refine::grid_cells $slews $loads]]
    set counts [dict create slew 0 load 0 {slew load} 0]
    foreach probe $probes {
        dict incr counts [dict get $probe axes]
    }
    set centre [lsearch -inline -exact [lmap probe $probes {list [dict get $probe slew] [dict get $probe load] [dict get $probe axes]}] {3.0 35.0 {slew load}}]
    list $counts $centre
} -result {{slew 6 load 6 {slew load} 4} {3.0 35.0 {slew load}}}

test refine-probes-2 {a midpoint is rounded to six digits} -body {
    tardy::refine::midpoint 0.0230506 0.0531329
} -result 0.0380918

test refine-cells-1 {a slew value added in the last interval makes four new cells} -body {
    tardy::refine::new_cells $slews $loads {1 2 3.0 4} $loads
} -result {{2 3.0 10 20} {2 3.0 20 50} {3.0 4 10 20} {3.0 4 20 50}}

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
# Rounds
# ------------------------------------------------------------------

# Error ratios of every probe of the 3 by 3 grid, all 0.1 but the given ones
proc round_errors {changes} {
    set worst {}
    foreach probe [tardy::refine::probes [tardy::refine::grid_cells $::slews $::loads]] {
        dict set worst [list [dict get $probe slew] [dict get $probe load]] 0.1
    }
    foreach {key ratio} $changes {
        dict set worst $key $ratio
    }
    return $worst
}

proc added {state} {
    set last [lindex [dict get $state history] end]
    list [dict get $last slews] [dict get $last loads]
}

test refine-round-1 {slew sides just above and just below half the bound decide, in both orders} -body {
    set state [tardy::refine::start $slews $loads]
    list [added [tardy::refine::advance $state [round_errors {{1.5 10} 0.501 {3.0 10} 0.499}]]] \
         [added [tardy::refine::advance $state [round_errors {{1.5 10} 0.499 {3.0 10} 0.501}]]]
} -result {{1.5 {}} {3.0 {}}}

test refine-round-2 {a centre above half the bound adds to both axes, a side to its own} -body {
    set state [tardy::refine::start $slews $loads]
    list [added [tardy::refine::advance $state [round_errors {{3.0 35.0} 0.6}]]] \
         [added [tardy::refine::advance $state [round_errors {{4 35.0} 0.6}]]]
} -result {{3.0 35.0} {{} 35.0}}

test refine-round-3 {a round with nothing above half the bound finishes the grid} -body {
    set state [tardy::refine::advance [tardy::refine::start $slews $loads] [round_errors {}]]
    list [dict get $state finished] [dict get $state round] [dict get $state slews] [tardy::refine::needed $state {}]
} -result {1 1 {1 2 4} {{1 10} {1 20} {1 50} {2 10} {2 20} {2 50} {4 10} {4 20} {4 50}}}

test refine-round-4 {a probe with no error or a garbled one fails} -body {
    set state [tardy::refine::start $slews $loads]
    set worst [round_errors {}]
    list [catch {tardy::refine::advance $state [dict remove $worst {3.0 35.0}]} one] $one \
         [catch {tardy::refine::advance $state [dict replace $worst {3.0 35.0} nan]} two] $two
} -result {1 {round 1 has no error for the probe at 3.0 35.0} 1 {probe error 'nan' at 3.0 35.0 is not a number}}

test refine-round-5 {the second round probes only new cells inside a cell that held a probe above half the bound} -body {
    set state [tardy::refine::advance [tardy::refine::start $slews $loads] [round_errors {{3.0 10} 0.7}]]
    set known {}
    foreach point [tardy::refine::grid_points $slews $loads] {
        dict set known $point 1
    }
    foreach probe [tardy::refine::probes [tardy::refine::grid_cells $slews $loads]] {
        dict set known [list [dict get $probe slew] [dict get $probe load]] 1
    }
    tardy::refine::needed $state $known
} -result {{2.5 10} {2.5 20} {2.5 15.0} {3.5 10} {3.5 20} {3.5 15.0}}

test refine-round-8 {a new cell inside a cell within half the bound stays unprobed and out of the next round} -body {
    set state [tardy::refine::advance [tardy::refine::start $slews $loads] [round_errors {{3.0 10} 0.7}]]
    list [dict get $state unprobed] [llength [tardy::refine::probed_cells $state]] [llength [dict get $state fresh]]
} -result {{{2 3.0 20 50} {3.0 4 20 50}} 4 2}

# Values of a made-up cell: delay, transitions and levels at every point,
# from a delay function of slew and load in ps
proc cell_values {function points {bumps {}}} {
    set values {}
    foreach point $points {
        lassign $point slew load
        set delay [expr "([string map [list SLEW $slew LOAD $load] $function]) * 1e-12"]
        if {[dict exists $bumps $point]} {
            set delay [expr {$delay + [dict get $bumps $point]}]
        }
        dict set values $point [list $delay [expr {2 * $delay}] [expr {1.5 * $delay}] [expr {3 * $delay}] 1.8 0 -1e-15 1e-15]
    }
    return $values
}

# Rounds of one arc on made-up corners, each a delay function and bumps
proc refine_loop {corners} {
    set state [tardy::refine::start $::slews $::loads]
    set values {}
    while {![dict get $state finished]} {
        set points [tardy::refine::needed $state [lindex [concat $values {{}}] 0]]
        set members {}
        set next {}
        foreach corner $corners known [concat $values [lrepeat [llength $corners] {}]] {
            if {$corner eq ""} {
                break
            }
            lassign $corner function bumps
            set known [dict merge $known [cell_values $function $points $bumps]]
            lappend next $known
            lappend members [list positive_unate $known "nokit_cell A to X"]
        }
        set values $next
        set state [tardy::refine::advance $state [tardy::characterise::worst_ratios $members [dict get $state slews] [dict get $state loads] \
            [tardy::refine::probed_cells $state]]]
    }
    return [list $state $values]
}

proc history {state} {
    lmap entry [dict get $state history] {list [dict get $entry round] [dict get $entry slews] [dict get $entry loads]}
}

# A centre lies between grid values on both axes, so it adds its load
# value too, although only the slew curvature put it above half the bound
test refine-round-6 {a curved table gains values in a second round and stops when it fits} -body {
    lassign [refine_loop {{{20 + 12.0 * SLEW * SLEW + 0.5 * LOAD}}}] state
    history $state
} -result {{1 {3.0 1.5} {15.0 35.0}} {2 2.5 {12.5 17.5}} {3 {} {}}}

test refine-round-7 {a kink that no round resolves stops after the third round, and its last cells are probed} -body {
    lassign [refine_loop {{{20 + 60.0 * abs(SLEW - 2.7) + 0.5 * LOAD}}}] state values
    set left [tardy::characterise::remaining positive_unate [lindex $values 0] [dict get $state slews] [dict get $state loads] \
        [tardy::refine::probed_cells $state] nokit]
    set last [lindex [dict get $state history] end]
    list [history $state] [dict get $last probes] [tardy::characterise::misses $left] [format %.3f [dict get $left cell_rise worst]]
} -result {{{1 3.0 {15.0 35.0}} {2 2.5 {12.5 17.5}} {3 2.75 {11.25 13.75}} {4 {} {}}} 58 {cell_rise rise_transition cell_fall fall_transition} 1.500}

test refine-corners-1 {a value that only the aged corner needs is written in all three} -body {
    set linear {20 + 4.0 * SLEW + 0.5 * LOAD}
    lassign [refine_loop [list [list $linear] [list $linear] [list "$linear + 3.0 * SLEW * SLEW"]]] state values
    set out [list [dict get $state slews] [dict get $state loads]]
    set row [lsearch [dict get $state slews] 3.0]
    foreach known $values {
        set tables [tardy::characterise::refined_tables positive_unate $known [dict get $state slews] [dict get $state loads] nokit]
        lappend out [lmap value [lindex [dict get $tables cell_rise] $row] {format %.4g [expr {$value / 1e-12}]}]
    }
    set out
} -result {{1 2 3.0 4} {10 15.0 20 35.0 50} {37 39.5 42 49.5 57} {37 39.5 42 49.5 57} {64 66.5 69 76.5 84}}

# ------------------------------------------------------------------
# Misses
# ------------------------------------------------------------------

test refine-miss-1 {tables just above and just below the full bound, in both orders} -body {
    list [tardy::characterise::misses {cell_rise {worst 1.001} cell_fall {worst 0.999}}] \
         [tardy::characterise::misses {cell_rise {worst 0.999} cell_fall {worst 1.001}}]
} -result {cell_rise cell_fall}

test refine-miss-2 {the misses table is read back, and a garbled one fails} -setup {
    set folder [scratch_build refine-miss-2]
    set header "cell\tcorner\tpin\toutput\twhen\ttable\tratio\tdifference_ps\terror_pct\tslew_ns\tload_pf\n"
    tardy::write_file [file join $folder good.tsv] "${header}nokit_cell\ttt_aged\tA\tX\t!SLEEP\tcell_rise\t1.0222\t9.210\t5.109\t0.378493\t0.00160063\n"
    tardy::write_file [file join $folder bad.tsv] "${header}nokit_cell\ttt_aged\tA\tX\t!SLEEP\tcell_rise\tnan\t9.210\t5.109\t0.378493\t0.00160063\n"
} -body {
    list [dict get [lindex [tardy::characterise::read_misses [file join $folder good.tsv]] 0] error_pct] \
         [catch {tardy::characterise::read_misses [file join $folder bad.tsv]} message] $message \
         [catch {tardy::characterise::read_misses [file join $folder absent.tsv]}]
} -match glob -result {5.109 1 {*bad.tsv line 2, ratio: not a number 'nan'} 1}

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
    set points [tardy::refine::grid_points $slews $loads]
    set known [cell_values {20 + SLEW + LOAD} $points]
    set probes [tardy::refine::probes [tardy::refine::grid_cells $slews $loads]]
    tardy::characterise::probe_errors positive_unate $known $slews $loads $probes "nokit_cell A to X at tt_aged"
} -returnCodes error -result {nokit_cell A to X at tt_aged: no result for the probe at 1.5 ns, 10 pF}

cleanupTests
