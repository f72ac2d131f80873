# ==========================================================================
# characterise.tcl  Stage 4: NLDM tables and pin capacitance
# ==========================================================================

namespace eval tardy::characterise {
    # Maximum time step. Against a 0.5 ps run it moved no delay or
    # transition of inputiso0p_1 A to X by more than 0.3%, where a step
    # tied to the input ramp missed slow-input transitions by up to 35%.
    variable max_step 2e-12
    variable first_edge 0.1e-9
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

# Half period of one point: ramp, then time for the output to settle.
# The load term is generous, and the settle check catches the rest. The
# half period is a whole number of maximum steps, because ngspice 45 stops
# with "Timestep too small" when a source edge falls half a step off that
# grid (seen at 21.463 ns with a 2 ps step).
proc tardy::characterise::half_period {ramp load {factor 1} {step ""} {rate 4e4}} {
    variable max_step
    if {$step eq ""} {
        set step $max_step
    }
    set wanted [expr {$factor * ($ramp + 0.5e-9 + $rate * $load)}]
    return [expr {2 * $step * ceil($wanted / (2 * $step))}]
}

# Settle time per farad of load: 40 ns/pF, or 8 ns at the cell's largest
# kit load where that is less. The slowest output of the six cells (a
# weak cell at its largest load and fastest input) needed 27 ns/pF for
# its delay and two transitions after the input midpoint, and a strong
# cell at 40 ns/pF ran for 38 ns a point.
proc tardy::characterise::settle_rate {cell} {
    set largest [expr {[lindex [tardy::kit::grid $cell] 1 end] * 1e-12}]
    return [expr {min(4e4, 8e-9 / $largest)}]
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
    if {[dict exists $arc type] && [dict get $arc type] eq "rising_edge"} {
        return positive_unate
    }
    return [dict get $arc sense]
}

# A point runs at the stage's maximum step unless another is given
proc tardy::characterise::point_text {index arc slew load thresholds factor {step ""}} {
    variable max_step
    if {$step eq ""} {
        set step $max_step
    }
    if {[dict exists $arc type] && [dict get $arc type] eq "rising_edge"} {
        return [enable_point_text $index $arc $slew $load $thresholds $factor $step]
    }
    return [input_point_text $index [dict get $arc pin] [dict get $arc output] [dict get $arc sense] $slew $load $thresholds $factor $step \
        [expr {[dict exists $arc settle] ? [dict get $arc settle] : 4e4}]]
}

# One grid point: the input rises, then falls, and both output edges,
# their transitions, the settled levels and the input charge are measured.
proc tardy::characterise::input_point_text {index pin output sense slew load thresholds factor step rate} {
    variable first_edge
    set vdd [tardy::kit::get vdd]
    set ramp [ramp $slew $thresholds]
    set half [half_period $ramp $load $factor $step $rate]
    set stop [expr {$first_edge + 2 * $half}]
    set in_rise [expr {$vdd * [dict get $thresholds input_threshold_pct_rise] / 100.0}]
    set in_fall [expr {$vdd * [dict get $thresholds input_threshold_pct_fall] / 100.0}]
    set number tardy::deck::number
    set lines {}
    lappend lines "alter @vin\[pulse\] = \[ 0 $vdd [$number $first_edge] [$number $ramp] [$number $ramp] [$number [expr {$half - $ramp}]] [$number [expr {4 * $stop}]] \]"
    lappend lines "alter cload [$number $load]"
    lappend lines "tran [$number [expr {$stop / 1000.0}]] [$number $stop] 0 [$number $step]"
    foreach {tag input_edge threshold} [list 1 rise $in_rise 2 fall $in_fall] output_edge [edges $sense] {
        lappend lines {*}[edge_measures $tag $pin $threshold $input_edge=1 $output $output_edge $thresholds]
    }
    set mid [expr {$first_edge + $half}]
    lappend lines {*}[point_tail $index $output $mid $stop $first_edge $mid [expr {$stop - 1e-13}]]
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
proc tardy::characterise::enable_point_text {index arc slew load thresholds factor step} {
    variable first_edge
    set vdd [tardy::kit::get vdd]
    set number tardy::deck::number
    set pin [dict get $arc pin]
    set output [dict get $arc output]
    set ramp [ramp $slew $thresholds]
    set fast [ramp 0.01e-9 $thresholds]
    set gap 0.5e-9
    set half [half_period $ramp $load $factor $step [expr {[dict exists $arc settle] ? [dict get $arc settle] : 4e4}]]

    set close1 [on_grid $first_edge $step]
    set data1 [on_grid [expr {$close1 + $ramp + $gap}] $step]
    set open1 [on_grid [expr {$data1 + $fast + $gap}] $step]
    set close2 [expr {$open1 + $half}]
    set data2 [on_grid [expr {$close2 + $ramp + $gap}] $step]
    set open2 [on_grid [expr {$data2 + $fast + $gap}] $step]
    set stop [expr {$open2 + $half}]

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

# Sources of the arc's input and, for a latch enable, of its data input
proc tardy::characterise::stimulus_text {arc vdd} {
    set pin [dict get $arc pin]
    if {[dict exists $arc type] && [dict get $arc type] eq "rising_edge"} {
        return "Vin $pin 0 pwl(0 $vdd 1n $vdd)\nVdata [dict get $arc data] 0 pwl(0 0 1n 0)"
    }
    return "Vin $pin 0 pulse(0 $vdd 0.1n 10p 10p 1n 100n)"
}

proc tardy::characterise::arc_deck {cell corner netlist arc state points thresholds {step ""}} {
    set parsed [tardy::netlist::read $netlist]
    dict set arc settle [settle_rate $cell]
    set blocks {}
    foreach point $points {
        lassign $point index slew load factor
        lappend blocks [point_text $index $arc $slew $load $thresholds $factor $step]
    }
    return [tardy::deck::fill arc [dict create \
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
                [expr {[dict exists $request step] ? [dict get $request step] : ""}]]
            set label "$cell.$corner.[dict get $arc pin].[join $state {}].[llength $points]x[lindex $points 0 3]"
            lappend jobs [dict create name $label deck $deck points [llength $points] reads [list $netlist]]
        }
    }
    return [tardy::pool::run $jobs]
}

# Results of the requests in order, each a dict of point index and values.
# Points whose output has not settled run once more at four times the
# half period, and the run stops if they still have not.
proc tardy::characterise::simulate {requests thresholds} {
    set folders [round $requests $thresholds]
    set results {}
    set repeats {}
    foreach request $requests folder $folders {
        set rows [point_rows [tardy::pool::log_text $folder] [dict get $request points] [file join $folder deck.sp]]
        set sense [measure_sense [dict get $request arc]]
        set again {}
        foreach point [dict get $request points] {
            set index [lindex $point 0]
            if {![settled $sense [dict get $rows $index]]} {
                lappend again [lreplace $point 3 3 4]
            }
        }
        lappend results $rows
        if {[llength $again] > 0} {
            lappend repeats [llength $results] [dict replace $request points $again]
        }
    }
    if {[llength $repeats] > 0} {
        set folders [round [dict values $repeats] $thresholds]
        foreach {position request} $repeats folder $folders {
            set rows [point_rows [tardy::pool::log_text $folder] [dict get $request points] [file join $folder deck.sp]]
            foreach point [dict get $request points] {
                set index [lindex $point 0]
                if {![settled [measure_sense [dict get $request arc]] [dict get $rows $index]]} {
                    tardy::fail "[dict get $request cell] [dict get $request corner] [dict get $request arc pin]: output did not settle at point $index with four times the stop time (deck $folder)"
                }
            }
            lset results $position-1 [dict merge [lindex $results $position-1] $rows]
        }
    }
    return $results
}

# ------------------------------------------------------------------
# Refinement
# ------------------------------------------------------------------

# Table names in the order of the measured values of a point
proc tardy::characterise::table_names {sense} {
    lassign [edges $sense] first second
    return [list cell_$first ${first}_transition cell_$second ${second}_transition]
}

# Error ratio of every probe of one request, by table name, against the
# linear interpolation along its side. rows holds the grid points at
# i * loads + j and the probes from slews * loads on.
proc tardy::characterise::probe_errors {sense rows slews loads probes what} {
    set grid [tables $sense $rows [llength $slews] [llength $loads] $what]
    set first [expr {[llength $slews] * [llength $loads]}]
    set errors {}
    foreach probe $probes {
        set index [expr {$first + [llength $errors]}]
        if {![dict exists $rows $index]} {
            tardy::fail "$what: no result for probe point $index"
        }
        set ratios {}
        foreach name [table_names $sense] column {0 1 2 3} {
            set simulated [lindex [dict get $rows $index] $column]
            set interpolated [tardy::refine::along_side $probe $slews $loads [dict get $grid $name]]
            dict set ratios $name [list [tardy::refine::error_ratio $simulated $interpolated] [expr {$simulated - $interpolated}]]
        }
        lappend errors $ratios
    }
    return $errors
}

# Values that the slew and load axes of one arc gain, from the probes of
# all of its corners and side states. members is a list of {sense rows what}.
proc tardy::characterise::refined_grid {slews loads probes members} {
    set worst [dict create slew {} load {}]
    foreach member $members {
        lassign $member sense rows what
        foreach probe $probes errors [probe_errors $sense $rows $slews $loads $probes $what] {
            set axis [dict get $probe axis]
            set value [dict get $probe value]
            dict for {name entry} $errors {
                set ratio [lindex $entry 0]
                if {![dict exists $worst $axis $value] || $ratio > [dict get $worst $axis $value]} {
                    dict set worst $axis $value $ratio
                }
            }
        }
    }
    return [dict create \
        slews [tardy::refine::merge $slews [tardy::refine::pick [dict get $worst slew]]] \
        loads [tardy::refine::merge $loads [tardy::refine::pick [dict get $worst load]]]]
}

# Points of a refined grid that no grid point or probe simulated: the
# crossings of an added slew with an added load, numbered from first on
proc tardy::characterise::crossings {slews loads refined first} {
    set points {}
    set index $first
    foreach slew [dict get $refined slews] {
        if {$slew in $slews} {
            continue
        }
        foreach load [dict get $refined loads] {
            if {$load in $loads} {
                continue
            }
            lappend points [list $index $slew $load]
            incr index
        }
    }
    return $points
}

# Values of every simulated point of one request, keyed by slew and load
proc tardy::characterise::values_at {rows slews loads probes crossings} {
    set values {}
    set index 0
    foreach slew $slews {
        foreach load $loads {
            dict set values [list $slew $load] [dict get $rows $index]
            incr index
        }
    }
    foreach probe $probes {
        dict set values [list [dict get $probe slew] [dict get $probe load]] [dict get $rows $index]
        incr index
    }
    foreach point $crossings {
        lassign $point index slew load
        if {![dict exists $rows $index]} {
            tardy::fail "no result for the added point $index at $slew ns, $load pF"
        }
        dict set values [list $slew $load] [dict get $rows $index]
    }
    return $values
}

# Delay and transition tables on a refined grid, rows by slew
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

# Probe counts and the worst probe error left after refinement, by table
proc tardy::characterise::remaining {sense rows slews loads probes refined what} {
    set summary {}
    foreach probe $probes errors [probe_errors $sense $rows $slews $loads $probes $what] {
        set axis [dict get $probe axis]
        set split [expr {[dict get $probe value] in [dict get $refined ${axis}s]}]
        dict for {name entry} $errors {
            lassign $entry ratio difference
            if {![dict exists $summary $name]} {
                dict set summary $name [dict create probes 0 split 0 worst 0.0 difference 0.0 slew - load -]
            }
            dict set summary $name probes [expr {[dict get $summary $name probes] + 1}]
            if {$split} {
                dict set summary $name split [expr {[dict get $summary $name split] + 1}]
            } elseif {$ratio > [dict get $summary $name worst]} {
                dict set summary $name worst $ratio
                dict set summary $name difference $difference
                dict set summary $name slew [dict get $probe slew]
                dict set summary $name load [dict get $probe load]
            }
        }
    }
    return $summary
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

# Grid and probes of one cell as {slews loads probes}
proc tardy::characterise::plan {plans cell} {
    return [lmap key {slews loads probes} {dict get $plans $cell $key}]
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
# Stage
# ------------------------------------------------------------------

proc tardy::characterise::run {cells corners} {
    set thresholds [thresholds]

    # Grid points and side-midpoint probes of every arc, in one deck
    set requests {}
    set plans {}
    foreach cell $cells {
        lassign [tardy::kit::grid $cell] slews loads
        set probes [tardy::refine::probes $slews $loads]
        set points {}
        set index 0
        foreach slew $slews {
            foreach load $loads {
                lappend points [list $index [expr {$slew * 1e-9}] [expr {$load * 1e-12}] 1]
                incr index
            }
        }
        foreach probe $probes {
            lappend points [list $index [expr {[dict get $probe slew] * 1e-9}] [expr {[dict get $probe load] * 1e-12}] 1]
            incr index
        }
        dict set plans $cell [dict create slews $slews loads $loads probes $probes]
        foreach corner $corners {
            set netlist [tardy::netlists::path $corner $cell]
            foreach arc [tardy::cells::arcs $cell] {
                foreach state [dict get $arc states] {
                    lappend requests [dict create cell $cell corner $corner netlist $netlist arc $arc state $state points $points]
                }
            }
        }
    }
    set results [simulate $requests $thresholds]

    # One refined grid per cell and arc, shared by every corner and state
    set groups {}
    foreach request $requests rows $results {
        set arc [dict get $request arc]
        set what "[dict get $request cell] [dict get $arc pin] to [dict get $arc output] at [dict get $request corner]"
        dict lappend groups [list [dict get $request cell] [dict get $arc pin] [dict get $arc output]] \
            [list [measure_sense $arc] $rows $what]
    }
    set grids {}
    set added {}
    dict for {key members} $groups {
        set cell [lindex $key 0]
        lassign [plan $plans $cell] slews loads probes
        set refined [refined_grid $slews $loads $probes $members]
        set first [expr {[llength $slews] * [llength $loads] + [llength $probes]}]
        dict set grids $key [dict create refined $refined crossings [crossings $slews $loads $refined $first]]
        set extra_slews [added_values $slews [dict get $refined slews]]
        set extra_loads [added_values $loads [dict get $refined loads]]
        lappend added [list $cell [lindex $key 1] [lindex $key 2] $extra_slews $extra_loads]
        tardy::say [format "refine: %s %s to %s: slew +%d {%s} ns, load +%d {%s} pF" $cell [lindex $key 1] [lindex $key 2] \
            [llength $extra_slews] [join $extra_slews] [llength $extra_loads] [join $extra_loads]]
    }

    # Crossings of added values, simulated on every corner and state
    set extra {}
    set positions {}
    set position 0
    foreach request $requests {
        set arc [dict get $request arc]
        set crossings [dict get $grids [list [dict get $request cell] [dict get $arc pin] [dict get $arc output]] crossings]
        if {[llength $crossings] > 0} {
            set points {}
            foreach point $crossings {
                lassign $point index slew load
                lappend points [list $index [expr {$slew * 1e-9}] [expr {$load * 1e-12}] 1]
            }
            lappend extra [dict replace $request points $points]
            lappend positions $position
        }
        incr position
    }
    if {[llength $extra] > 0} {
        foreach position $positions rows [simulate $extra $thresholds] {
            lset results $position [dict merge [lindex $results $position] $rows]
        }
    }

    # Tables per cell and corner, and what refinement left
    set folder [tardy::stage_begin tables]
    set vdd [tardy::kit::get vdd]
    set grouped {}
    set summary [list [join {cell pin output corner table probes split worst_ratio worst_ps slew_ns load_pf} \t]]
    foreach request $requests rows $results {
        dict with request {}
        set key [list $cell [dict get $arc pin] [dict get $arc output]]
        set what "$cell [dict get $arc pin] to [dict get $arc output] at $corner"
        set refined [dict get $grids $key refined]
        lassign [plan $plans $cell] slews loads probes
        set values [values_at $rows $slews $loads $probes [dict get $grids $key crossings]]
        set left [remaining [measure_sense $arc] $rows $slews $loads $probes $refined $what]
        set capacitance [capacitance $rows [llength $slews] [llength $loads] $vdd]
        set tables [refined_tables [measure_sense $arc] $values [dict get $refined slews] [dict get $refined loads] $what]
        dict for {name figures} $left {
            set fields [lmap field {probes split worst difference slew load} {dict get $figures $field}]
            lassign $fields count split worst difference at_slew at_load
            tardy::say [format "refine: %s %s %s: probes %d, split %d, worst remaining %.3f of the bound (%.2f ps at %s ns, %s pF)" \
                $what [tardy::cells::when_text $state] $name $count $split $worst [expr {$difference * 1e12}] $at_slew $at_load]
            lappend summary [join [list $cell [dict get $arc pin] [dict get $arc output] $corner $name $count $split \
                [format %.4f $worst] [format %.3f [expr {$difference * 1e12}]] $at_slew $at_load] \t]
        }
        dict lappend grouped [list $cell $corner] [dict create pin [dict get $arc pin] output [dict get $arc output] \
            sense [dict get $arc sense] type [arc_type $arc] when [when_of $arc $state] \
            function [dict get $arc function] state $state \
            slews [dict get $refined slews] loads [dict get $refined loads] \
            tables $tables capacitance $capacitance]
    }
    # Latch constraints by bisection, every corner
    set constraints {}
    set searched [list [join {cell corner kind edge enable_slew_ns data_slew_ns value_ps failing_ps runs fallback} \t]]
    foreach cell $cells {
        if {![dict exists [tardy::cells::get $cell] latch]} {
            continue
        }
        set found [tardy::constraint::run $cell $corners $thresholds]
        foreach corner $corners {
            dict set constraints [list $cell $corner] [tardy::constraint::tables $found $corner]
        }
        dict for {key figures} [dict get $found results] {
            lassign $key corner kind edge i j
            lappend searched [join [list $cell $corner $kind $edge [lindex [dict get $found related] $i] \
                [expr {$kind eq "min_pulse_width" ? "-" : [lindex [dict get $found constrained] $j]}] \
                [format %.4f [expr {[dict get $figures value] * 1e12}]] [format %.4f [expr {[dict get $figures failing] * 1e12}]] \
                [dict get $figures runs] [dict get $figures fallback]] \t]
        }
    }
    tardy::write_file [file join $folder constraints.tsv] "[join $searched \n]\n"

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
    set lines {}
    foreach entry $added {
        lassign $entry cell pin output extra_slews extra_loads
        lappend lines [join [list $cell $pin $output [llength $extra_slews] [llength $extra_loads] [join $extra_slews ,] [join $extra_loads ,]] \t]
    }
    tardy::write_file [file join $folder refinement.tsv] "[join $summary \n]\n"
    tardy::write_file [file join $folder added.tsv] "[join [concat [list [join {cell pin output slews_added loads_added slew_values_ns load_values_pf} \t]] $lines] \n]\n"
    tardy::stage_end tables
}

# Delay and transition tables in seconds, rows by slew, columns by load
proc tardy::characterise::tables {sense rows slew_count load_count {what "tables"}} {
    set tables {}
    foreach name [table_names $sense] column {0 1 2 3} {
        set table {}
        for {set i 0} {$i < $slew_count} {incr i} {
            set row {}
            for {set j 0} {$j < $load_count} {incr j} {
                set index [expr {$i * $load_count + $j}]
                if {![dict exists $rows $index]} {
                    tardy::fail "$what: no result for grid point $index"
                }
                lappend row [lindex [dict get $rows $index] $column]
            }
            lappend table $row
        }
        dict set tables $name $table
    }
    return $tables
}

# Charge over swing at the middle slew and the smallest load
proc tardy::characterise::capacitance {rows slew_count load_count vdd} {
    set index [expr {($slew_count / 2) * $load_count}]
    lassign [lrange [dict get $rows $index] 6 7] rising falling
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
