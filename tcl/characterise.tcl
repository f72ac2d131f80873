# ==========================================================================
# characterise.tcl  Stage 4: NLDM tables and pin capacitance
# ==========================================================================

namespace eval tardy::characterise {
    # Maximum step of a transient: a seventieth of the shorter of its
    # input ramp and its expected output transition, never below the
    # floor. A run above the floor whose output transition comes out
    # shorter than fifty of its steps is run once more at the step that
    # the measured transition gives. The floor is the step that the rule
    # was measured against, so a run there is never repeated.
    variable floor_step     2e-12
    variable steps_per_edge 70
    variable repeat_steps   50

    # Stop time: the ramp and three expected delays and transitions
    # after the first edge, which itself lies on the step grid
    variable first_edge     0.1e-9
    variable stop_edges     3

    # Estimated time points (stop time over maximum step) above which a
    # transient planned from the kit's tables stops before it runs. The
    # largest that the tt and ss tables give is 28,558, for the opening
    # edge of the latch, so the limit leaves about twice that.
    variable most_points    60000

    # Repeats of the current stage, for its summary
    variable repeats        {step 0 settle 0}
}

# ------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------

proc tardy::characterise::thresholds {} {
    set header [tardy::kit::liberty_header]
    set result {}
    foreach key {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
                 slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise slew_lower_threshold_pct_fall
                 slew_upper_threshold_pct_fall slew_derate_from_library} {
        dict set result $key [tardy::measured [tardy::kit::header_value $header $key] "kit Liberty $key"]
    }
    return $result
}

# Full duration of the rail-to-rail ramp whose measured slew is the table index
proc tardy::characterise::ramp {slew thresholds} {
    set span [expr {([dict get $thresholds slew_upper_threshold_pct_rise] - [dict get $thresholds slew_lower_threshold_pct_rise]) / 100.0}]
    return [expr {$slew * [dict get $thresholds slew_derate_from_library] / $span}]
}

# ------------------------------------------------------------------
# Step and stop time
# ------------------------------------------------------------------

# Maximum step for an edge of the given duration. The step divides the
# first edge time exactly, because ngspice 45 stops with "Timestep too
# small" when a source edge falls half a step off the step grid (seen at
# 21.463 ns with a 2 ps step), so the step is rounded down to such a
# divisor.
proc tardy::characterise::step_for {duration} {
    variable floor_step
    variable steps_per_edge
    variable first_edge
    set wanted [expr {max($floor_step, $duration / double($steps_per_edge))}]
    return [expr {$first_edge / ceil($first_edge / $wanted - 1e-6)}]
}

proc tardy::characterise::at_floor {step} {
    variable floor_step
    return [expr {$step <= $floor_step * (1 + 1e-6)}]
}

# Stop time of a transient whose input edge starts at the first edge:
# the ramp and three expected delays and transitions, times the factor,
# as a whole even number of steps
proc tardy::characterise::stop_time {ramp expected factor step} {
    variable first_edge
    return [expr {$first_edge + [settle_time $ramp $expected $factor $step]}]
}

proc tardy::characterise::settle_time {ramp expected factor step} {
    variable stop_edges
    lassign $expected delay transition
    set wanted [expr {$factor * ($ramp + $stop_edges * (max($delay, 0.0) + $transition))}]
    return [expr {2 * $step * ceil($wanted / (2 * $step) - 1e-9)}]
}

# Expected delay and transition of one output edge of an arc at a point,
# in seconds: the kit's tables interpolated, or else the nearest point of
# the same table that has been simulated (known, keyed {slew_ns load_pf})
proc tardy::characterise::expected {cell arc edge slew load known} {
    set pin [dict get $arc pin]
    set output [dict get $arc output]
    set result {}
    foreach name [list cell_$edge ${edge}_transition] {
        if {[catch {tardy::kit::estimate $cell $pin $output $name $slew $load} value options]} {
            if {[dict get $options -errorcode] ne {TARDY KIT NONE}} {
                return -options $options $value
            }
            set problem $value
            set value [nearest_known $arc $name $slew $load $known]
            if {$value eq ""} {
                tardy::fail "$problem, and no point of the table has been simulated"
            }
        }
        lappend result $value
    }
    return $result
}

# Value of a table at the simulated point nearest to a point, by the
# relative distance on both axes, or "" where none has been simulated
proc tardy::characterise::nearest_known {arc name slew load known} {
    set column [lsearch [table_names [measure_sense $arc]] $name]
    set best ""
    set closest ""
    dict for {key values} $known {
        lassign $key known_slew known_load
        set distance [expr {abs(log($known_slew * 1e-9 / $slew)) + abs(log($known_load * 1e-12 / $load))}]
        if {$closest eq "" || $distance < $closest} {
            set closest $distance
            set best [lindex $values $column]
        }
    }
    return $best
}

# Steps and expected edges of a point. An input point runs one transient
# per output edge, each with its own step; the opening edge of a latch
# enable runs both edges in one transient, at the step of the faster.
proc tardy::characterise::plan {cell arc slew load thresholds {known {}}} {
    set ramp [ramp $slew $thresholds]
    set expected {}
    set steps {}
    foreach edge [edges [measure_sense $arc]] {
        set edge_expected [expected $cell $arc $edge $slew $load $known]
        lappend expected $edge_expected
        lappend steps [step_for [expr {min($ramp, [lindex $edge_expected 1])}]]
    }
    if {[enable_arc $arc]} {
        set steps [lrepeat 2 [tcl::mathfunc::min {*}$steps]]
    }
    set plan [dict create steps $steps expected $expected]
    check_points $cell $arc $slew $load $thresholds $plan
    return $plan
}

# Stop time, maximum step and measured output edges of each transient of
# a point
proc tardy::characterise::transients {arc slew thresholds factor plan} {
    set ramp [ramp $slew $thresholds]
    set edges [edges [measure_sense $arc]]
    if {[enable_arc $arc]} {
        set stop [lindex [enable_times $ramp $thresholds $factor $plan] end]
        return [list [list $stop [lindex [dict get $plan steps] 0] $edges]]
    }
    set result {}
    foreach edge $edges step [dict get $plan steps] expected [dict get $plan expected] {
        lappend result [list [stop_time $ramp $expected $factor $step] $step [list $edge]]
    }
    return $result
}

# A point whose transient would run more estimated time points than the
# limit stops before it runs, with the tables and values that set it
proc tardy::characterise::check_points {cell arc slew load thresholds plan} {
    variable most_points
    set pin [dict get $arc pin]
    set output [dict get $arc output]
    set edges [edges [measure_sense $arc]]
    foreach transient [transients $arc $slew $thresholds 1 $plan] {
        lassign $transient stop step measured
        set count [expr {round($stop / $step)}]
        if {$count <= $most_points} {
            continue
        }
        set names {}
        set values {}
        foreach edge $measured {
            lassign [lindex [dict get $plan expected] [lsearch $edges $edge]] delay transition
            lappend names cell_$edge ${edge}_transition
            lappend values [format "%.4g ns" [expr {$delay * 1e9}]] [format "%.4g ns" [expr {$transition * 1e9}]]
        }
        set source "kit Liberty"
        if {[catch {tardy::kit::table $cell $pin $output [lindex $names 0]}]} {
            set source "nearest simulated point of the"
        }
        tardy::fail [format "%s %s tables of %s %s to %s at %.4g ns, %.4g pF give %s, which set a transient of %d time points (%.4g ns at a %.4g ps step), above the limit of %d" \
            $source [join $names {, }] $cell $pin $output [expr {$slew * 1e9}] [expr {$load * 1e12}] [join $values {, }] \
            $count [expr {$stop * 1e9}] [expr {$step * 1e12}] $most_points]
    }
}

# The plan of a point to run again, or "" where none is needed. An edge
# run above the floor whose measured transition is shorter than fifty
# steps takes the step of its measured transition; an output that has
# not settled takes four times the stop time. values are the measured
# values of the point (delay1 slew1 delay2 slew2 level1 level2 charge1
# charge2).
proc tardy::characterise::repeat_plan {arc plan values ramp settled} {
    set steps {}
    set faster 0
    foreach step [dict get $plan steps] measured [list [lindex $values 1] [lindex $values 3]] {
        set again [repeat_step $step $ramp $measured]
        if {$again ne ""} {
            set step $again
            set faster 1
        }
        lappend steps $step
    }
    if {[enable_arc $arc]} {
        set steps [lrepeat 2 [tcl::mathfunc::min {*}$steps]]
    }
    if {!$faster && $settled} {
        return ""
    }
    return [dict create steps $steps expected [dict get $plan expected] faster $faster settle [expr {!$settled}]]
}

# Step of the repeat of a run, or "" where the run stands: a run above
# the floor whose measured transition is shorter than fifty steps runs
# once more at the step that the transition gives
proc tardy::characterise::repeat_step {step ramp measured} {
    variable repeat_steps
    if {[at_floor $step] || $measured >= $repeat_steps * $step} {
        return ""
    }
    return [step_for [expr {min($ramp, $measured)}]]
}

proc tardy::characterise::enable_arc {arc} {
    return [expr {[dict exists $arc type] && [dict get $arc type] eq "rising_edge"}]
}

# ------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------

proc tardy::characterise::supplies_text {parsed} {
    set lines {}
    set supplies [tardy::cells::supplies]
    foreach port [dict get $parsed ports] {
        if {[dict exists $supplies $port]} {
            lappend lines "V$port $port 0 [dict get $supplies $port]"
        }
    }
    return [join $lines \n]
}

proc tardy::characterise::sides_text {state} {
    set vdd [tardy::kit::get vdd]
    set lines {}
    foreach {pin level} $state {
        lappend lines "Vside_$pin $pin 0 [expr {$level ? $vdd : 0}]"
    }
    return [join $lines \n]
}

proc tardy::characterise::edges {sense} {
    switch -- $sense {
        positive_unate { return {rise fall} }
        negative_unate { return {fall rise} }
        default { tardy::fail "timing sense $sense is not characterised yet" }
    }
}

# Output edges in the order that a point measures them. The opening
# edge of a latch enable first raises its output, then lowers it.
proc tardy::characterise::measure_sense {arc} {
    if {[enable_arc $arc]} {
        return positive_unate
    }
    return [dict get $arc sense]
}

# A point as deck text, with the steps and stop times of its plan
proc tardy::characterise::point_text {index arc slew load thresholds factor plan} {
    if {[enable_arc $arc]} {
        return [enable_point_text $index $arc $slew $load $thresholds $factor $plan]
    }
    return [input_point_text $index [dict get $arc pin] [dict get $arc output] [dict get $arc sense] $slew $load $thresholds $factor $plan]
}

# One grid point: two transients, the input rising from the operating
# point at its low level and falling from the one at its high level, each
# measuring its output edge, the settled level and the input charge. Each
# edge starts from an operating point because a stack node can take far
# longer than the half period to settle. With both edges in one transient,
# SLEEP to X of isobufsrc_4 at tt_aged (0.378 ns, 1.6 fF) rose in 172.2 ps
# where the same edge from its operating point took 180.3 ps.
proc tardy::characterise::input_point_text {index pin output sense slew load thresholds factor plan} {
    variable first_edge
    set vdd [tardy::kit::get vdd]
    set ramp [ramp $slew $thresholds]
    set number tardy::deck::number
    set lines [list "alter cload [$number $load]"]
    foreach tag {1 2} from [list 0 $vdd] to [list $vdd 0] input_edge {rise fall} output_edge [edges $sense] \
            step [dict get $plan steps] expected [dict get $plan expected] {
        set stop [stop_time $ramp $expected $factor $step]
        set end [expr {$stop - 1e-13}]
        set threshold [expr {$vdd * [dict get $thresholds input_threshold_pct_$input_edge] / 100.0}]
        lappend lines "alter @vin\[pulse\] = \[ $from $to [$number $first_edge] [$number $ramp] [$number $ramp] [$number [expr {4 * $stop}]] [$number [expr {8 * $stop}]] \]"
        lappend lines "tran [$number [expr {$stop / 1000.0}]] [$number $stop] 0 [$number $step]"
        lappend lines {*}[edge_measures $tag $pin $threshold $input_edge=1 $output $output_edge $thresholds]
        lappend lines "meas tran level$tag find v($output) at=[$number $end]"
        lappend lines "meas tran charge$tag integ i(vin) from=[$number $first_edge] to=[$number $end]"
        if {$tag == 1} {
            foreach measure {delay1 slew1 level1 charge1} {
                lappend lines "set tardy_$measure = \"\$&$measure\""
            }
            lappend lines "destroy all"
        }
    }
    lappend lines "echo tardy_point $index \$tardy_delay1 \$tardy_slew1 \$&delay2 \$&slew2 \$tardy_level1 \$&level2 \$tardy_charge1 \$&charge2" "destroy all"
    return [join $lines \n]
}

# Delay and transition of one output edge, triggered at the input
proc tardy::characterise::edge_measures {tag pin threshold trigger output output_edge thresholds} {
    set vdd [tardy::kit::get vdd]
    set number tardy::deck::number
    set out [expr {$vdd * [dict get $thresholds output_threshold_pct_$output_edge] / 100.0}]
    set lower [expr {$vdd * [dict get $thresholds slew_lower_threshold_pct_$output_edge] / 100.0}]
    set upper [expr {$vdd * [dict get $thresholds slew_upper_threshold_pct_$output_edge] / 100.0}]
    if {$output_edge eq "fall"} {
        lassign [list $upper $lower] lower upper
    }
    return [list \
        "meas tran delay$tag trig v($pin) val=[$number $threshold] $trigger targ v($output) val=[$number $out] $output_edge=1" \
        "meas tran slew$tag trig v($output) val=[$number $lower] $output_edge=1 targ v($output) val=[$number $upper] $output_edge=1"]
}

# Settled levels at the end of each half, input charge of each half, and
# the line that prints every measurement of the point
proc tardy::characterise::point_tail {index output first_end stop charge_start charge_middle charge_end} {
    set number tardy::deck::number
    set lines [list \
        "meas tran level1 find v($output) at=[$number [expr {$first_end - 1e-13}]]" \
        "meas tran level2 find v($output) at=[$number [expr {$stop - 1e-13}]]" \
        "meas tran charge1 integ i(vin) from=[$number $charge_start] to=[$number $charge_middle]" \
        "meas tran charge2 integ i(vin) from=[$number $charge_middle] to=[$number $charge_end]"]
    set values {}
    foreach measure {delay1 slew1 delay2 slew2 level1 level2 charge1 charge2} {
        lappend values "\$&$measure"
    }
    lappend lines "echo tardy_point $index [join $values { }]" "destroy all"
    return $lines
}

# A start time on the grid of two maximum steps, at or after the time given
proc tardy::characterise::on_grid {time step} {
    return [expr {2 * $step * ceil($time / (2 * $step) - 1e-9)}]
}

# One grid point of a latch's opening edge. The latch is closed on the
# level it holds, the data input moves to the other level, and the enable
# rises, once to raise the output and once to lower it. The data input
# always moves with the fastest grid slew, and only while the latch is
# closed, so every measured edge starts from a stored value.
proc tardy::characterise::enable_point_text {index arc slew load thresholds factor plan} {
    set vdd [tardy::kit::get vdd]
    set number tardy::deck::number
    set pin [dict get $arc pin]
    set output [dict get $arc output]
    set ramp [ramp $slew $thresholds]
    set step [lindex [dict get $plan steps] 0]
    lassign [enable_times $ramp $thresholds $factor $plan] fast close1 data1 open1 close2 data2 open2 stop

    set enable {}
    foreach {start from to} [list $close1 $vdd 0 $open1 0 $vdd $close2 $vdd 0 $open2 0 $vdd] {
        lappend enable [$number $start] $from [$number [expr {$start + $ramp}]] $to
    }
    set data {}
    foreach {start from to} [list $data1 0 $vdd $data2 $vdd 0] {
        lappend data [$number $start] $from [$number [expr {$start + $fast}]] $to
    }
    set lines {}
    lappend lines "alter @vin\[pwl\] = \[ 0 $vdd [join $enable { }] [$number [expr {4 * $stop}]] $vdd \]"
    lappend lines "alter @vdata\[pwl\] = \[ 0 0 [join $data { }] [$number [expr {4 * $stop}]] 0 \]"
    lappend lines "alter cload [$number $load]"
    lappend lines "tran [$number [expr {$stop / 1000.0}]] [$number $stop] 0 [$number $step]"
    set in_rise [expr {$vdd * [dict get $thresholds input_threshold_pct_rise] / 100.0}]
    foreach tag {1 2} output_edge {rise fall} {
        lappend lines {*}[edge_measures $tag $pin $in_rise rise=$tag $output $output_edge $thresholds]
    }
    lappend lines {*}[point_tail $index $output $close2 $stop $open1 $close2 $open2]
    return [join $lines \n]
}

# Data ramp and edge times of a latch enable point: the two closing, data
# and opening edges, and the stop time
proc tardy::characterise::enable_times {ramp thresholds factor plan} {
    variable first_edge
    set fast [ramp 0.01e-9 $thresholds]
    set gap 0.5e-9
    set step [lindex [dict get $plan steps] 0]
    set half 0.0
    foreach expected [dict get $plan expected] {
        set half [expr {max($half, [settle_time $ramp $expected $factor $step])}]
    }

    set close1 [on_grid $first_edge $step]
    set data1 [on_grid [expr {$close1 + $ramp + $gap}] $step]
    set open1 [on_grid [expr {$data1 + $fast + $gap}] $step]
    set close2 [expr {$open1 + $half}]
    set data2 [on_grid [expr {$close2 + $ramp + $gap}] $step]
    set open2 [on_grid [expr {$data2 + $fast + $gap}] $step]
    return [list $fast $close1 $data1 $open1 $close2 $data2 $open2 [expr {$open2 + $half}]]
}

# Sources of the arc's input and, for a latch enable, of its data input
proc tardy::characterise::stimulus_text {arc vdd} {
    set pin [dict get $arc pin]
    if {[enable_arc $arc]} {
        return "Vin $pin 0 pwl(0 $vdd 1n $vdd)\nVdata [dict get $arc data] 0 pwl(0 0 1n 0)"
    }
    return "Vin $pin 0 pulse(0 $vdd 0.1n 10p 10p 1n 100n)"
}

# A deck of points, each {index slew load factor plan}. The kind names
# the deck's purpose in its title, so that decks of other purposes never
# share a cache entry.
proc tardy::characterise::arc_deck {cell corner netlist arc state points thresholds {kind arc}} {
    set parsed [tardy::netlist::read $netlist]
    set blocks {}
    foreach point $points {
        lassign $point index slew load factor plan
        lappend blocks [point_text $index $arc $slew $load $thresholds $factor $plan]
    }
    return [tardy::deck::fill arc [dict create KIND $kind \
        CELL $cell CORNER $corner PIN [dict get $arc pin] OUTPUT [dict get $arc output] \
        STATE [expr {$state eq "" ? "no side inputs" : [tardy::cells::when_text $state]}] \
        HEADER [tardy::deck::header] NETLIST [tardy::deck::path $netlist] \
        SUPPLIES [supplies_text $parsed] SIDES [sides_text $state] \
        STIMULUS [stimulus_text $arc [tardy::kit::get vdd]] INSTANCE [tardy::deck::instance $parsed] \
        POINTS [join $blocks \n\n]]]
}

# ------------------------------------------------------------------
# Results
# ------------------------------------------------------------------

proc tardy::characterise::parse_points {text deck} {
    set rows {}
    foreach line [split $text \n] {
        if {![string match tardy_point* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 10} {
            tardy::fail "$deck: garbled point line: $line"
        }
        set values {}
        foreach word [lrange $words 2 end] {
            lappend values [tardy::measured $word "$deck point [lindex $words 1]"]
        }
        dict set rows [lindex $words 1] $values
    }
    return $rows
}

# Results of one deck, which must hold every point that it was given
proc tardy::characterise::point_rows {text points deck} {
    set rows [parse_points $text $deck]
    foreach point $points {
        set index [lindex $point 0]
        if {![dict exists $rows $index]} {
            tardy::fail "$deck: no result for point $index at [tardy::deck::number [lindex $point 1]] s, [tardy::deck::number [lindex $point 2]] F"
        }
    }
    return $rows
}

proc tardy::characterise::settled {sense values} {
    set vdd [tardy::kit::get vdd]
    lassign [edges $sense] first
    set targets [expr {$first eq "rise" ? [list $vdd 0] : [list 0 $vdd]}]
    foreach level [lrange $values 4 5] target $targets {
        if {abs($level - $target) > 0.01 * $vdd} {
            return 0
        }
    }
    return 1
}

# Jobs of one round: one deck per cell, corner, arc and side state
proc tardy::characterise::round {requests thresholds} {
    set jobs {}
    foreach request $requests {
        dict with request {
            set deck [arc_deck $cell $corner $netlist $arc $state $points $thresholds \
                [expr {[dict exists $request kind] ? [dict get $request kind] : "arc"}]]
            set label "$cell.$corner.[dict get $arc pin].[join $state {}].[llength $points]x[lindex $points 0 3]"
            lappend jobs [dict create name $label deck $deck points [llength $points] reads [list $netlist]]
        }
    }
    return [tardy::pool::run $jobs]
}

# Results of the requests in order, each a dict of point index and
# values. Each point is planned from the edges expected there, unless it
# brings a plan. A point that the step rule or the settle check sends
# back runs once more and that run is kept, but a repeat whose output
# has still not settled stops the run.
proc tardy::characterise::simulate {requests thresholds} {
    variable repeats
    set planned {}
    foreach request $requests {
        set known [expr {[dict exists $request known] ? [dict get $request known] : {}}]
        set points {}
        foreach point [dict get $request points] {
            lassign $point index slew load factor plan
            if {$plan eq ""} {
                set plan [plan [dict get $request cell] [dict get $request arc] $slew $load $thresholds $known]
            }
            lappend points [list $index $slew $load $factor $plan]
        }
        lappend planned [dict replace $request points $points]
    }

    set results {}
    set again {}
    foreach request $planned folder [round $planned $thresholds] {
        set rows [point_rows [tardy::pool::log_text $folder] [dict get $request points] [file join $folder deck.sp]]
        lappend results $rows
        set points [repeats_of $request $rows $thresholds]
        if {[llength $points] > 0} {
            lappend again [llength $results] [dict replace $request points $points]
        }
    }
    if {[llength $again] == 0} {
        return $results
    }

    # Repeats, counted by cause
    foreach {position request} $again {
        foreach point [dict get $request points] {
            set plan [lindex $point 4]
            foreach cause {faster settle} key {step settle} {
                if {[dict get $plan $cause]} {
                    dict incr repeats $key
                }
            }
            tardy::pool::count_repeat
        }
    }
    foreach {position request} $again folder [round [dict values $again] $thresholds] {
        set rows [point_rows [tardy::pool::log_text $folder] [dict get $request points] [file join $folder deck.sp]]
        foreach point [dict get $request points] {
            set index [lindex $point 0]
            if {![settled [measure_sense [dict get $request arc]] [dict get $rows $index]]} {
                tardy::fail "[dict get $request cell] [dict get $request corner] [dict get $request arc pin]: output did not settle at point $index with four times the stop time (deck $folder)"
            }
        }
        lset results $position-1 [dict merge [lindex $results $position-1] $rows]
    }
    return $results
}

# Points of one request that run again, each with its new plan, and with
# four times the stop time where its output has not settled
proc tardy::characterise::repeats_of {request rows thresholds} {
    set arc [dict get $request arc]
    set sense [measure_sense $arc]
    set again {}
    foreach point [dict get $request points] {
        lassign $point index slew load factor plan
        set values [dict get $rows $index]
        set settled [settled $sense $values]
        set repeat [repeat_plan $arc $plan $values [ramp $slew $thresholds] $settled]
        if {$repeat ne ""} {
            lappend again [list $index $slew $load [expr {$settled ? $factor : 4}] $repeat]
        }
    }
    return $again
}

proc tardy::characterise::reset_repeats {} {
    variable repeats {step 0 settle 0}
}

# ------------------------------------------------------------------
# Refinement
# ------------------------------------------------------------------

# Table names in the order of the measured values of a point
proc tardy::characterise::table_names {sense} {
    lassign [edges $sense] first second
    return [list cell_$first ${first}_transition cell_$second ${second}_transition]
}

# Delay and transition tables on a grid, rows by slew, from the values of
# every simulated point keyed {slew load}
proc tardy::characterise::refined_tables {sense values slews loads what} {
    set tables {}
    foreach name [table_names $sense] column {0 1 2 3} {
        set table {}
        foreach slew $slews {
            set row {}
            foreach load $loads {
                if {![dict exists $values [list $slew $load]]} {
                    tardy::fail "$what: no simulated point at $slew ns, $load pF for $name"
                }
                lappend row [lindex [dict get $values [list $slew $load]] $column]
            }
            lappend table $row
        }
        dict set tables $name $table
    }
    return $tables
}

# Error of every probe of one corner and side state against the bilinear
# interpolation of its tables, keyed {slew load}, then by table name, as
# {ratio difference}
proc tardy::characterise::probe_errors {sense values slews loads probes what} {
    set tables [refined_tables $sense $values $slews $loads $what]
    set errors {}
    foreach probe $probes {
        set key [list [dict get $probe slew] [dict get $probe load]]
        if {![dict exists $values $key]} {
            tardy::fail "$what: no result for the probe at [lindex $key 0] ns, [lindex $key 1] pF"
        }
        foreach name [table_names $sense] column {0 1 2 3} {
            set simulated [lindex [dict get $values $key] $column]
            set interpolated [tardy::refine::interpolate $slews $loads [dict get $tables $name] {*}$key]
            dict set errors $key $name [list [tardy::refine::error_ratio $simulated $interpolated] [expr {$simulated - $interpolated}]]
        }
    }
    return $errors
}

# Worst error ratio of each probe of the given cells over every member
# (corner and side state) and table. members is a list of {sense values
# what}.
proc tardy::characterise::worst_ratios {members slews loads cells} {
    set probes [tardy::refine::probes $cells]
    set worst {}
    foreach member $members {
        lassign $member sense values what
        dict for {key tables} [probe_errors $sense $values $slews $loads $probes $what] {
            dict for {name entry} $tables {
                set ratio [lindex $entry 0]
                if {![dict exists $worst $key] || $ratio > [dict get $worst $key]} {
                    dict set worst $key $ratio
                }
            }
        }
    }
    return $worst
}

# What refinement left in the tables of one member, over the probes of
# the given cells: per table the probe count and the worst probe with its
# error and point
proc tardy::characterise::remaining {sense values slews loads cells what} {
    set probes [tardy::refine::probes $cells]
    set summary {}
    foreach name [table_names $sense] {
        dict set summary $name [dict create probes [llength $probes] worst 0.0 difference 0.0 simulated 0.0 slew - load -]
    }
    dict for {key tables} [probe_errors $sense $values $slews $loads $probes $what] {
        dict for {name entry} $tables {
            lassign $entry ratio difference
            if {$ratio > [dict get $summary $name worst]} {
                dict set summary $name worst $ratio
                dict set summary $name difference $difference
                dict set summary $name simulated [lindex [dict get $values $key] [lsearch [table_names $sense] $name]]
                dict set summary $name slew [lindex $key 0]
                dict set summary $name load [lindex $key 1]
            }
        }
    }
    return $summary
}

# Tables whose worst remaining probe lies past the full bound
proc tardy::characterise::misses {summary} {
    set missed {}
    dict for {name figures} $summary {
        if {[dict get $figures worst] > 1.0} {
            lappend missed $name
        }
    }
    return $missed
}

proc tardy::characterise::arc_type {arc} {
    return [expr {[dict exists $arc type] ? [dict get $arc type] : "combinational"}]
}

# The when of an arc: its own where it names one, else its side state
proc tardy::characterise::when_of {arc state} {
    if {[dict exists $arc when]} {
        return [dict get $arc when]
    }
    return [tardy::cells::when_text $state]
}

# ------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------

# Grid values in ns and pF as the simulator's seconds and farads
proc tardy::characterise::point_list {points} {
    set list {}
    set index 0
    foreach point $points {
        lassign $point slew load
        lappend list [list $index [expr {$slew * 1e-9}] [expr {$load * 1e-12}] 1]
        incr index
    }
    return $list
}

# Refinement of every cell and arc in rounds. Each round simulates the
# points that every unfinished arc needs, on every corner and side state,
# in one pool call. Returns the members with their values and the groups
# with their finished refinement.
proc tardy::characterise::refine_all {cells corners thresholds} {
    set groups {}
    set members {}
    foreach cell $cells {
        lassign [tardy::kit::grid $cell] slews loads
        set own [cell_corners $cell $corners]
        foreach arc [tardy::cells::arcs $cell] {
            set key [list $cell [dict get $arc pin] [dict get $arc output]]
            set indices {}
            set taken {}
            foreach corner $own {
                set netlist [tardy::netlists::path $corner $cell]
                set take [expr {[tardy::configuration::corner $corner grid] eq "take"}]
                foreach state [dict get $arc states] {
                    if {$take} {
                        lappend taken [llength $members]
                    } else {
                        lappend indices [llength $members]
                    }
                    lappend members [dict create cell $cell corner $corner netlist $netlist arc $arc state $state values {}]
                }
            }
            dict set groups $key [dict create refine [tardy::refine::start $slews $loads] members $indices taken $taken \
                kit [list $slews $loads]]
        }
    }

    while 1 {
        set requests {}
        set asked {}
        set active 0
        dict for {key group} $groups {
            if {[dict get $group refine finished]} {
                continue
            }
            incr active
            set first [lindex [dict get $group members] 0]
            set points [tardy::refine::needed [dict get $group refine] [dict get [lindex $members $first] values]]
            if {[llength $points] == 0} {
                continue
            }
            foreach index [dict get $group members] {
                set member [lindex $members $index]
                lappend requests [dict create cell [dict get $member cell] corner [dict get $member corner] \
                    netlist [dict get $member netlist] arc [dict get $member arc] state [dict get $member state] \
                    points [point_list $points] known [dict get $member values]]
                lappend asked [list $index $points]
            }
        }
        if {$active == 0} {
            break
        }
        if {[llength $requests] > 0} {
            foreach entry $asked rows [simulate $requests $thresholds] {
                lassign $entry index points
                set values [dict get [lindex $members $index] values]
                set position 0
                foreach point $points {
                    dict set values $point [dict get $rows $position]
                    incr position
                }
                lset members $index [dict replace [lindex $members $index] values $values]
            }
        }

        # One round of every unfinished arc
        dict for {key group} $groups {
            set state [dict get $group refine]
            if {[dict get $state finished]} {
                continue
            }
            set inputs {}
            foreach index [dict get $group members] {
                set member [lindex $members $index]
                lappend inputs [list [measure_sense [dict get $member arc]] [dict get $member values] \
                    "[join $key { }] at [dict get $member corner]"]
            }
            set state [tardy::refine::advance $state [worst_ratios $inputs [dict get $state slews] [dict get $state loads] \
                [tardy::refine::probed_cells $state]]]
            dict set groups $key refine $state
            set last [lindex [dict get $state history] end]
            tardy::say [format "refine: %s %s to %s round %d: %d new probes, %d above half the bound, worst %.3f; slew +{%s} ns, load +{%s} pF" \
                {*}$key [dict get $last round] [dict get $last probes] [dict get $last above] [dict get $last worst] \
                [join [dict get $last slews]] [join [dict get $last loads]]]
        }
    }

    # A corner that takes the grid runs every point and probe that the
    # refined corners ran, on the finished grid, in one more pool call
    set requests {}
    set asked {}
    dict for {key group} $groups {
        if {[llength [dict get $group taken]] == 0} {
            continue
        }
        set first [lindex [dict get $group members] 0]
        set points [lsort -real -index 0 [lsort -real -index 1 [dict keys [dict get [lindex $members $first] values]]]]
        foreach index [dict get $group taken] {
            set member [lindex $members $index]
            lappend requests [dict create cell [dict get $member cell] corner [dict get $member corner] \
                netlist [dict get $member netlist] arc [dict get $member arc] state [dict get $member state] \
                points [point_list $points] known {}]
            lappend asked [list $index $points]
        }
    }
    if {[llength $requests] > 0} {
        foreach entry $asked rows [simulate $requests $thresholds] {
            lassign $entry index points
            set values {}
            set position 0
            foreach point $points {
                dict set values $point [dict get $rows $position]
                incr position
            }
            lset members $index [dict replace [lindex $members $index] values $values]
        }
    }
    return [dict create groups $groups members $members]
}

# Corners of one cell among those of a run. A corner that takes its grid
# needs a corner of its group that refines it in the same run.
proc tardy::characterise::cell_corners {cell corners} {
    set own {}
    foreach corner [tardy::configuration::cell_corners $cell] {
        if {$corner in $corners} {
            lappend own $corner
        }
    }
    if {[llength $own] == 0} {
        set own $corners
    }
    foreach corner $own {
        if {[tardy::configuration::corner $corner grid] ne "take"} {
            continue
        }
        set refining 0
        foreach other $own {
            if {[tardy::configuration::corner $other grid] eq "refine"
                    && [same_group $corner $other]} {
                set refining 1
            }
        }
        if {!$refining} {
            tardy::fail "$cell at $corner (configuration [join [tardy::configuration::naming $cell $corner] {, }]) takes the grid of its group, which this run does not refine for the cell; build it together with a configuration that refines that group"
        }
    }
    return $own
}

# Corners of one grid group share a process and a kit Liberty
proc tardy::characterise::same_group {first second} {
    foreach key {process liberty} {
        if {[tardy::configuration::corner $first $key] ne [tardy::configuration::corner $second $key]} {
            return 0
        }
    }
    return 1
}

proc tardy::characterise::check {cells corners} {
    if {[auto_execok ngspice] eq ""} {
        tardy::fail "ngspice is not on PATH"
    }
    thresholds
    foreach cell $cells {
        check_kit $cell
        foreach corner [cell_corners $cell $corners] {
            tardy::netlists::path $corner $cell
        }
        if {[dict exists [tardy::cells::get $cell] latch]} {
            committed_constraints $cell [cell_corners $cell $corners] 0
        }
    }
}

# The kit values of a cell that set a step or stop time, read and checked
# before anything is simulated: the tables of every arc, with the time
# points of each transient at the kit's grid points, and a latch's
# constraint slews
proc tardy::characterise::check_kit {cell} {
    set thresholds [thresholds]
    lassign [tardy::kit::grid $cell] slews loads
    foreach arc [tardy::cells::arcs $cell] {
        foreach slew $slews {
            foreach load $loads {
                plan $cell $arc [expr {$slew * 1e-9}] [expr {$load * 1e-12}] $thresholds
            }
        }
    }
    if {[dict exists [tardy::cells::get $cell] latch]} {
        foreach value [concat {*}[tardy::constraint::grid $cell]] {
            if {$value <= 0} {
                tardy::fail "kit constraint index of $cell: transition $value is not above zero"
            }
        }
    }
}

# Cells with candidate tables at one corner
proc tardy::characterise::cells_at {corner} {
    set found {}
    foreach cell [cells_with_tables] {
        if {[file exists [tardy::build tables $corner $cell.tcl]]} {
            lappend found $cell
        }
    }
    return $found
}

# Cells with candidate tables, in the order of the cell data
proc tardy::characterise::cells_with_tables {} {
    set found {}
    foreach cell [tardy::cells::names] {
        if {[file exists [tardy::build tables cells $cell.tcl]]} {
            lappend found $cell
        }
    }
    if {[llength $found] == 0} {
        tardy::fail "no cell has candidate tables under [tardy::build tables]; run the characterise stage"
    }
    return $found
}

# Characterises the given cells and keeps the other cells' tables.
# Returns the cells whose tables changed.
proc tardy::characterise::run {cells corners} {
    variable repeats
    set thresholds [thresholds]
    reset_repeats
    set before $tardy::pool::stats
    set refined [refine_all $cells $corners $thresholds]
    set after $tardy::pool::stats
    tardy::say [format "characterise: refinement %d decks, %d points, %.1f s of simulation; %d point(s) repeated by the step rule, %d by the settle check" \
        [expr {[dict get $after decks] - [dict get $before decks]}] [expr {[dict get $after points] - [dict get $before points]}] \
        [expr {[dict get $after seconds] - [dict get $before seconds]}] [dict get $repeats step] [dict get $repeats settle]]
    set groups [dict get $refined groups]
    set vdd [tardy::kit::get vdd]

    # Tables per cell and corner, and what refinement left
    set grouped {}
    set summaries {}
    foreach member [dict get $refined members] {
        dict with member {}
        set key [list $cell [dict get $arc pin] [dict get $arc output]]
        set what "$cell [dict get $arc pin] to [dict get $arc output] at $corner"
        set refinement [dict get $groups $key refine]
        set slews [dict get $refinement slews]
        set loads [dict get $refinement loads]
        set sense [measure_sense $arc]
        set tables [refined_tables $sense $values $slews $loads $what]
        set left [remaining $sense $values $slews $loads [tardy::refine::probed_cells $refinement] $what]
        lassign [dict get $groups $key kit] kit_slews kit_loads
        set capacitance [capacitance [dict get $values [list [lindex $kit_slews [expr {[llength $kit_slews] / 2}]] [lindex $kit_loads 0]]] $vdd]
        set when [tardy::cells::when_text $state]
        dict for {name figures} $left {
            dict with figures {}
            set flag [expr {$name in [misses $left] ? "past the bound" : ($worst > $tardy::refine::threshold ? "above half the bound" : "within half the bound")}]
            tardy::say [format "refine: %s %s %s: %d probes, worst %.3f of the bound (%.2f ps at %s ns, %s pF), %s" \
                $what $when $name $probes $worst [expr {$difference * 1e12}] $slew $load $flag]
        }
        dict lappend summaries $cell [dict create pin [dict get $arc pin] output [dict get $arc output] corner $corner \
            when $when left $left]
        dict lappend grouped [list $cell $corner] [dict create pin [dict get $arc pin] output [dict get $arc output] \
            sense [dict get $arc sense] type [arc_type $arc] when [when_of $arc $state] \
            function [dict get $arc function] state $state \
            slews $slews loads $loads tables $tables capacitance $capacitance]
    }
    # Latch constraint searches, every corner
    set constraints {}
    set searches {}
    set constraint_rounds {}
    set constraint_left {}
    foreach cell $cells {
        if {![dict exists [tardy::cells::get $cell] latch]} {
            continue
        }
        set own [cell_corners $cell $corners]
        set found [tardy::constraint::run $cell $own $thresholds [committed_constraints $cell $own]]
        foreach corner $own {
            dict set constraints [list $cell $corner] [tardy::constraint::tables $found $corner]
        }
        lassign [dict get $found kit] kit_related kit_constrained
        set related [dict get $found related]
        set constrained [dict get $found constrained]
        dict for {key figures} [dict get $found results] {
            lassign $key corner kind edge enable data

            # Where the point lies: on the kit's grid, on the written
            # index of its table, or off it
            lassign [tardy::constraint::table_index $found $kind [expr {$kind eq "min_pulse_width" ? "rise" : $edge}]] own_related own_constrained
            set on_own [expr {[lsearch -exact -real $own_related $enable] >= 0
                && ($kind eq "min_pulse_width" || [lsearch -exact -real $own_constrained $data] >= 0)}]
            if {[lsearch -exact -real $kit_related $enable] >= 0 && [lsearch -exact -real $kit_constrained $data] >= 0} {
                set placed kit
            } elseif {$on_own} {
                set placed grid
            } else {
                set placed probe
            }
            dict lappend searches $cell [list $cell $corner $kind $edge $enable [expr {$kind eq "min_pulse_width" ? "-" : $data}] \
                [format %.4f [expr {[dict get $figures value] * 1e12}]] [format %.4f [expr {[dict get $figures failing] * 1e12}]] \
                [dict get $figures runs] [dict get $figures fallback] [dict get $figures start] $placed]
        }
        dict set constraint_rounds $cell [dict create history [dict get $found history] \
            enable [added_values $kit_related $related] data [added_values $kit_constrained $constrained]]
        dict for {entry figures} [dict get $found left] {
            lassign $entry corner table
            dict lappend constraint_left $cell [dict replace $figures corner $corner table $table]
        }
    }

    # Candidate tables, replacing only the files of these cells, less
    # the corners that only configurations outside this run give them
    set kept [kept_tables $cells $corners]
    set folder [tardy::stage_begin tables $cells]
    dict for {key entries} $grouped {
        lassign $key cell corner
        lassign [tardy::kit::grid $cell] slews loads
        set pins {}
        foreach entry $entries {
            if {![dict exists $pins [dict get $entry pin]]} {
                dict set pins [dict get $entry pin] [dict get $entry capacitance]
            }
        }
        set data [dict create cell $cell corner $corner slews $slews loads $loads pins $pins arcs $entries]
        if {[dict exists $constraints $key]} {
            dict set data constraints [dict get $constraints $key]
        }
        tardy::write_file [file join $folder $corner $cell.tcl] "$data\n"
    }

    # Refinement record of each cell
    foreach cell $cells {
        set rounds {}
        dict for {key group} $groups {
            if {[lindex $key 0] eq $cell} {
                lassign [dict get $group kit] kit_slews kit_loads
                set state [dict get $group refine]
                lappend rounds [dict create pin [lindex $key 1] output [lindex $key 2] history [dict get $state history] \
                    slews [added_values $kit_slews [dict get $state slews]] loads [added_values $kit_loads [dict get $state loads]]]
            }
        }
        set record [dict create rounds $rounds left [expr {[dict exists $summaries $cell] ? [dict get $summaries $cell] : {}}] \
            searches [expr {[dict exists $searches $cell] ? [dict get $searches $cell] : {}}] \
            constraint_rounds [expr {[dict exists $constraint_rounds $cell] ? [dict get $constraint_rounds $cell] : {}}] \
            constraint_left [expr {[dict exists $constraint_left $cell] ? [dict get $constraint_left $cell] : {}}]]
        if {[dict exists $kept $cell]} {
            set record [keep_record $folder $cell $record [dict get $kept $cell]]
        }
        tardy::write_file [file join $folder cells $cell.tcl] "$record\n"
    }
    write_summaries $folder
    set changed [tardy::changed_cells tables $cells]
    tardy::stage_end tables

    set missed [read_misses]
    foreach miss $missed {
        tardy::say [format "refine: %s %s to %s at %s %s is %.2f ps (%.2f%%) from a probe at %s ns, %s pF after refinement, %.3f of the bound" \
            {*}[lmap field {cell pin output corner table difference_ps error_pct slew_ns load_pf ratio} {dict get $miss $field}]]
    }
    foreach miss [read_constraint_misses] {
        tardy::say [format "constraints: %s %s at %s is %.2f ps from a search at enable slew %s ns, data slew %s ns after refinement, %.3f of the bound" \
            {*}[lmap field {cell table corner difference_ps enable_slew_ns data_slew_ns worst_ratio} {dict get $miss $field}]]
    }
    return $changed
}

# The committed constraint tables of a latch by corner, where every
# configuration of the run that names it samples a larger one, because
# such a run must write the grid that the larger one refined. Empty where
# the run refines the grid itself.
proc tardy::characterise::committed_constraints {cell corners {say 1}} {
    set owners {}
    foreach name [tardy::configuration::in_use] {
        if {$cell in [tardy::configuration::get $name cells]} {
            lappend owners $name
        }
    }
    if {[llength $owners] == 0} {
        return {}
    }
    foreach name $owners {
        if {[tardy::configuration::get $name sample] eq ""} {
            return {}
        }
    }
    set committed {}
    foreach corner $corners {
        foreach name $owners {
            if {$corner in [tardy::configuration::get $name corners]} {
                set path [tardy::source_path libs $name $corner [tardy::publish::library_name $corner].lib]
                dict set committed $corner [tardy::constraint::committed $path $cell]
                if {$say} {
                    tardy::say "constraints: $cell at $corner takes the grids of [tardy::configuration::get $name sample] and starts from the values of $path"
                }
                break
            }
        }
    }
    return $committed
}

# ------------------------------------------------------------------
# Corners of other configurations
# ------------------------------------------------------------------

# Tables of the given cells at corners of the corner table that this run
# does not give them, by cell and corner. They are kept, because only
# configurations outside this run name them.
proc tardy::characterise::kept_tables {cells corners} {
    set kept {}
    foreach cell $cells {
        set own [cell_corners $cell $corners]
        foreach path [lsort [glob -nocomplain [tardy::build tables * $cell.tcl]]] {
            set corner [file tail [file dirname $path]]
            if {$corner ni [tardy::configuration::corner_names] || $corner in $own} {
                continue
            }
            dict set kept $cell $corner [tardy::read_file $path]
        }
    }
    return $kept
}

# Writes the kept tables of one cell beside this run's and returns its
# record with the probes and searches of the kept corners. A kept table
# whose group this run refined must lie on the grid that the run wrote,
# or it would break the one grid of the group, so the stage then stops
# before its output replaces the last one.
proc tardy::characterise::keep_record {folder cell record kept} {
    set old {}
    set path [tardy::build tables cells $cell.tcl]
    if {[file exists $path]} {
        set old [tardy::read_file $path]
    }
    dict for {corner text} $kept {
        set owners [tardy::configuration::outside $corner]
        foreach other [glob -nocomplain -directory $folder -type d *] {
            set refined [file tail $other]
            if {$refined ni [tardy::configuration::corner_names] || [dict exists $kept $refined]
                    || ![same_group $corner $refined] || ![file exists [file join $other $cell.tcl]]} {
                continue
            }
            if {[grid_of $text] ne [grid_of [tardy::read_file [file join $other $cell.tcl]]]} {
                tardy::fail "characterise: this run gave $cell a new grid at $refined, and its tables at $corner, which only $owners, lie on the old one, so the stage stops rather than remove them; run those configurations together with this run's"
            }
        }
        tardy::write_file [file join $folder $corner $cell.tcl] $text
        tardy::say "characterise: kept the tables of $cell at $corner, which only $owners"
        foreach key {left searches constraint_left} {
            if {[catch {dict get $old $key} entries]} {
                continue
            }
            foreach entry $entries {
                set place [expr {$key eq "searches" ? [lindex $entry 1] : [dict get $entry corner]}]
                if {$place eq $corner} {
                    dict lappend record $key $entry
                }
            }
        }
    }
    return $record
}

# Index values of every arc of a table file, by pin, output and when,
# and of a latch's constraint tables
proc tardy::characterise::grid_of {text} {
    set grid {}
    foreach arc [dict get $text arcs] {
        dict set grid [list [dict get $arc pin] [dict get $arc output] [dict get $arc when]] \
            [list [dict get $arc slews] [dict get $arc loads]]
    }
    if {[dict exists $text constraints]} {
        dict set grid constraints [list [dict get $text constraints related] [dict get $text constraints constrained] \
            [expr {[dict exists $text constraints indices] ? [dict get $text constraints indices] : {}}]]
    }
    return [lsort -stride 2 -index 0 $grid]
}

# Corners with tables that the given corners do not hold, in the order
# of the corner table
proc tardy::characterise::kept_corners {corners} {
    set found {}
    foreach corner [tardy::configuration::corner_names] {
        if {$corner ni $corners && [llength [glob -nocomplain [tardy::build tables $corner *.tcl]]] > 0} {
            lappend found $corner
        }
    }
    return $found
}

proc tardy::characterise::added_values {index refined} {
    set added {}
    foreach value $refined {
        if {$value ni $index} {
            lappend added $value
        }
    }
    return $added
}

# ------------------------------------------------------------------
# Summaries
# ------------------------------------------------------------------

# The tab-separated summaries of the stage, written anew from the record
# of every cell that has tables, so that a run on some cells keeps the
# other cells' rows
proc tardy::characterise::write_summaries {folder} {
    set refinement [list [join {cell pin output corner when table probes worst_ratio worst_ps slew_ns load_pf} \t]]
    set rounds [list [join {cell pin output round probes above_half worst_ratio slews_added loads_added} \t]]
    set added [list [join {cell pin output slews_added loads_added slew_values_ns load_values_pf} \t]]
    set misses [list [join {cell corner pin output when table ratio difference_ps error_pct slew_ns load_pf} \t]]
    set searched [list [join {cell corner kind edge enable_slew_ns data_slew_ns value_ps failing_ps runs fallback start placed} \t]]
    set constraint_rounds [list [join {cell round probes past_bound worst_ratio enable_added data_added} \t]]
    set constraint_left [list [join {cell corner table probes worst_ratio difference_ps simulated_ps enable_slew_ns data_slew_ns} \t]]
    foreach path [lsort [glob -nocomplain [file join $folder cells *.tcl]]] {
        set record [tardy::read_file $path]
        foreach key {rounds left searches constraint_rounds constraint_left} {
            if {[catch {dict exists $record $key} present] || !$present} {
                tardy::fail "$path has no $key"
            }
        }
        set cell [file rootname [file tail $path]]
        foreach arc [dict get $record rounds] {
            dict with arc {}
            foreach entry $history {
                lappend rounds [join [list $cell $pin $output [dict get $entry round] [dict get $entry probes] [dict get $entry above] \
                    [format %.4f [dict get $entry worst]] [values_field [dict get $entry slews]] [values_field [dict get $entry loads]]] \t]
            }
            lappend added [join [list $cell $pin $output [llength $slews] [llength $loads] [values_field $slews] [values_field $loads]] \t]
        }
        foreach entry [dict get $record left] {
            set missed [misses [dict get $entry left]]
            dict for {name figures} [dict get $entry left] {
                set fields [list $cell [dict get $entry pin] [dict get $entry output] [dict get $entry corner] \
                    [when_field [dict get $entry when]] $name [dict get $figures probes] [format %.4f [dict get $figures worst]] \
                    [format %.3f [expr {[dict get $figures difference] * 1e12}]] [dict get $figures slew] [dict get $figures load]]
                lappend refinement [join $fields \t]
                if {$name in $missed} {
                    set simulated [dict get $figures simulated]
                    lappend misses [join [list $cell [dict get $entry corner] [dict get $entry pin] [dict get $entry output] \
                        [when_field [dict get $entry when]] $name [format %.4f [dict get $figures worst]] \
                        [format %.3f [expr {[dict get $figures difference] * 1e12}]] \
                        [format %.3f [expr {100.0 * abs([dict get $figures difference]) / abs($simulated)}]] \
                        [dict get $figures slew] [dict get $figures load]] \t]
                }
            }
        }
        foreach fields [dict get $record searches] {
            lappend searched [join $fields \t]
        }
        set history [expr {[dict size [dict get $record constraint_rounds]] ? [dict get $record constraint_rounds history] : {}}]
        foreach entry $history {
            lappend constraint_rounds [join [list $cell [dict get $entry round] [dict get $entry probes] [dict get $entry above] \
                [format %.4f [dict get $entry worst]] [values_field [dict get $entry slews]] [values_field [dict get $entry loads]]] \t]
        }
        foreach entry [dict get $record constraint_left] {
            lappend constraint_left [join [list $cell [dict get $entry corner] [string map {" " /} [dict get $entry table]] \
                [dict get $entry probes] [format %.4f [dict get $entry worst]] [format %.3f [expr {[dict get $entry difference] * 1e12}]] \
                [format %.3f [expr {[dict get $entry simulated] * 1e12}]] [dict get $entry enable] [dict get $entry data]] \t]
        }
    }
    foreach {name rows} [list refinement.tsv $refinement rounds.tsv $rounds added.tsv $added misses.tsv $misses constraints.tsv $searched \
            constraint_rounds.tsv $constraint_rounds constraint_refinement.tsv $constraint_left] {
        tardy::write_file [file join $folder $name] "[join $rows \n]\n"
    }
}

# Index values as one field of a summary, - where there are none
proc tardy::characterise::values_field {values} {
    return [expr {[llength $values] == 0 ? "-" : [join $values ,]}]
}

# A side state as one field of a summary, - where there is none
proc tardy::characterise::when_field {when} {
    return [expr {$when eq "" ? "-" : $when}]
}

# Arcs whose refined tables still hold a probe past the full bound, from
# build/tables/misses.tsv, as dicts
proc tardy::characterise::read_misses {{path ""}} {
    if {$path eq ""} {
        set path [tardy::build tables misses.tsv]
    }
    set header {cell corner pin output when table ratio difference_ps error_pct slew_ns load_pf}
    set missed {}
    foreach {number fields} [tardy::read_table $path $header misses characterise] {
        set miss {}
        foreach key $header value $fields {
            dict set miss $key $value
        }
        foreach key {ratio difference_ps error_pct slew_ns load_pf} {
            tardy::measured [dict get $miss $key] "$path line $number, $key"
        }
        lappend missed $miss
    }
    return $missed
}

# Latch constraint tables whose worst probe after refinement lies past
# the bound, from build/tables/constraint_refinement.tsv, as dicts
proc tardy::characterise::read_constraint_misses {{path ""}} {
    if {$path eq ""} {
        set path [tardy::build tables constraint_refinement.tsv]
    }
    set header {cell corner table probes worst_ratio difference_ps simulated_ps enable_slew_ns data_slew_ns}
    set missed {}
    foreach {number fields} [tardy::read_table $path $header "constraint refinement" characterise] {
        set row {}
        foreach key $header value $fields {
            dict set row $key $value
        }
        foreach key {worst_ratio difference_ps simulated_ps enable_slew_ns data_slew_ns} {
            tardy::measured [dict get $row $key] "$path line $number, $key"
        }
        if {![string is integer -strict [dict get $row probes]] || [dict get $row probes] < 1} {
            tardy::fail "$path line $number: probes '[dict get $row probes]' is not a count of at least 1"
        }
        if {[dict get $row table] ni [constraint_table_names]} {
            tardy::fail "$path line $number: '[dict get $row table]' is not a constraint table ([join [constraint_table_names] {, }])"
        }
        if {[dict get $row worst_ratio] > 1.0} {
            lappend missed $row
        }
    }
    return $missed
}

proc tardy::characterise::constraint_table_names {} {
    return {setup_falling/rise_constraint setup_falling/fall_constraint hold_falling/rise_constraint
        hold_falling/fall_constraint min_pulse_width/rise_constraint}
}

# Charge over swing of one point: the input rises, then falls
proc tardy::characterise::capacitance {values vdd} {
    lassign [lrange $values 6 7] rising falling
    return [dict create rise [expr {abs($rising) / $vdd}] fall [expr {abs($falling) / $vdd}]]
}

# Candidate tables of one cell and corner
proc tardy::characterise::load_tables {corner cell} {
    set path [tardy::build tables $corner $cell.tcl]
    set data [tardy::read_file $path]
    foreach key {cell corner slews loads pins arcs} {
        if {[catch {dict exists $data $key} present] || !$present} {
            tardy::fail "$path has no $key"
        }
    }
    return $data
}
