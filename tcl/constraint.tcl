# ==========================================================================
# constraint.tcl  Latch setup, hold and pulse width searches
# ==========================================================================

namespace eval tardy::constraint {
    # Start brackets. The wide bracket is 6.4 ns, the fallback of every
    # start that misses. The first search of a table brackets 400 ps
    # either side of zero. A hold brackets 60 ps past its capture point
    # where no neighbour has finished. A guess that stays on one side
    # steps out by 4, 16, 64 and 256 ps.
    variable wide          {-3.2e-9 3.2e-9}
    variable pulse_wide    {0 6.4e-9}
    variable near          50e-12
    variable step_out      4e-12
    variable first_half    400e-12
    variable hold_reach    60e-12

    # A search ends on a bracket no wider than the resolution. Once an
    # estimate is good to the pair spacing, probes are placed on either
    # side of it, the passing one further out.
    variable resolution    0.05e-12
    variable pair_below    0.02e-12
    variable pair_above    0.025e-12
    variable most_runs     40
    variable most_crossings 4
    variable most_streak   3

    # Error of an estimate as a share of its distance to the nearest probe
    # that set it, from probes on both sides or on one
    variable share_both    0.1
    variable share_one     0.25
    variable share_least   0.02

    # Far on the passing side a measure settles on a plateau near minus the
    # criterion's own margin (the delay equals its reference, Q stands),
    # where its slope says nothing of the distance to the crossing. A
    # passing probe below this level sets no estimate from one side.
    variable plateau       -0.05

    # A failing probe more than this far past the criterion lies on the
    # steep rise of the delay next to the capture edge
    variable hug_level     0.5

    # Where the latch stops capturing, the resolution time of Q grows as
    # tau times the logarithm of the distance to that edge, on each side.
    # Where the criterion lies at that edge, which the measure cannot
    # show from the side that does not capture, the law places the probes.
    # The seed tau serves until a search of the corner has fitted its own.
    # A finished search fits its constants on the probes within the fit
    # span, leaving out those too close to its bracket to know their
    # distance. Estimates weigh probes less beyond the law span, where the
    # law bends into the plain propagation delay, and take 3 ps as the
    # scatter of a resolution time about the law.
    variable tau_seed      50e-12
    variable fit_span      30e-12
    variable fit_nearest   0.1e-12
    variable law_span      200e-12
    variable time_noise    3e-12
    variable fit_nearest_count 2

    # Stimulus timing in seconds. The reference of a setup puts the data
    # edge this far ahead of the closing enable ramp, and the reference
    # pulse is as much wider than two enable ramps.
    variable write_time 0.3e-9
    variable gap        0.5e-9
    variable settle     1e-9
    variable far        1e-9

    # The lone check starts its first edge this long after time zero and
    # places every later edge from the ramps behind it
    variable lone_lead  1e-9

    # Rounds between the progress lines of a cell's searches
    variable progress_rounds 10

    # A probe of the constraint grid past this share of the bound adds
    # its values. A search from a committed value brackets it from one
    # resolution below, where the failing end of the search that wrote it
    # lay or higher, so that the low end fails wherever the boundary
    # stands.
    variable add_threshold   1.0
    variable committed_below 0.05e-12

    # Every probe and every lone check runs at one maximum step, so the
    # two ends of a final bracket ran at the same step. The boundary moved
    # by 0.08 ps when the step fell from 2 ps to 0.5 ps and by 0.01 ps from
    # 0.5 ps to 0.1 ps.
    variable step       0.25e-12

    # A stored level lies within 10% of VDD of its rail, and past a hold
    # the output moves from its stored level by no more than 10% of VDD
    variable resolved   0.1
    variable excursion  0.1
}

# ------------------------------------------------------------------
# Criteria
# ------------------------------------------------------------------

# The kit's delay degradation of a latch's constraints, as a fraction.
# Every constraint group of the cell must state the same value.
proc tardy::constraint::degradation {cell} {
    set values [regexp -all -inline {violation_delay_degrade_pct\s*:\s*([^;\s]+)\s*;} [tardy::kit::cell_text $cell]]
    if {[llength $values] == 0} {
        tardy::fail "$cell states no violation_delay_degrade_pct in [tardy::kit::path liberty]"
    }
    set found {}
    foreach {- value} $values {
        set number [tardy::measured $value "violation_delay_degrade_pct of $cell"]
        if {!($number > 0 && $number < 100)} {
            tardy::fail "violation_delay_degrade_pct of $cell must lie between 0 and 100, not $value"
        }
        if {$found ne "" && $number != $found} {
            tardy::fail "$cell states violation_delay_degrade_pct $found and $number"
        }
        set found $number
    }
    return [expr {$found / 100.0}]
}

# The measure of one probe against its criterion, negative where it
# passes: for a setup or a pulse width the delay over its reference less
# one and the degradation, for a hold the largest move of the output from
# its stored level as a share of VDD less the excursion. A probe whose
# output does not store the level, or never crosses, has no measure. levels is {final lowest highest crossing}, crossing being
# -1 where the output never crossed its threshold towards the level.
proc tardy::constraint::measure {kind levels check input reference degradation} {
    variable resolved
    variable excursion
    set vdd [tardy::kit::get vdd]
    if {[llength $levels] != 4} {
        tardy::fail "a probe gives four levels, not '$levels'"
    }
    lassign [lmap level $levels {tardy::measured $level "probe level"}] final lowest highest crossing
    set stored [expr {abs($final - $check) <= $resolved * $vdd}]
    switch -- $kind {
        setup_falling - min_pulse_width {
            if {!($reference > 0)} {
                tardy::fail "$kind: the reference delay must be above zero, not '$reference'"
            }
            if {!$stored || $crossing < 0 || $crossing <= $input} {
                return [dict create pass 0 measure "" stored $stored]
            }
            set value [expr {($crossing - $input) / $reference - 1 - $degradation}]
        }
        hold_falling {

            # A hold that lost its level has moved by the whole swing, a
            # figure that says nothing of the distance to the crossing
            if {!$stored} {
                return [dict create pass 0 measure "" stored 0]
            }
            set moved [expr {$check > $vdd / 2.0 ? $check - $lowest : $highest - $check}]
            set value [expr {$moved / $vdd - $excursion}]
        }
        default {
            tardy::fail "constraint kind $kind is not known"
        }
    }
    return [dict create pass [expr {$stored && $value <= 0}] measure $value stored $stored]
}

# ------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------

# A search for the smallest value that passes. It starts from two ends
# that must bracket the boundary (the high end passes, the low end
# fails), or from one guess, and each probe returns a pass or fail with
# the measure of its criterion. prior holds the slope of the measure at
# the boundary of a finished search.
proc tardy::constraint::search_new {low high {prior {}}} {
    if {!($low < $high)} {
        tardy::fail "a search bracket needs its low end below its high end, not $low to $high"
    }
    return [dict create low $low high $high start ends phase ends status active runs 0 probes {} \
        prior $prior next [list $low $high] crossings 0 floor "" placed {}]
}

proc tardy::constraint::search_guess {value {prior {}} {floor ""}} {
    return [dict create low $value high $value start guess phase guess status active runs 0 probes {} \
        prior $prior next [list $value] crossings 0 floor $floor placed {}]
}

proc tardy::constraint::probes {search} {
    if {[dict get $search status] ne "active"} {
        return {}
    }
    return [dict get $search next]
}

# An outcome is 0 or 1, or a dict with pass, measure (empty where the
# probe has none), stored (whether Q ended at the level at stake, the
# pass where it is not given) and time (the resolution time from the
# closing edge, empty where Q never left its final rail)
proc tardy::constraint::outcome_dict {outcome} {
    if {$outcome in {0 1}} {
        return [dict create pass $outcome measure "" stored $outcome time ""]
    }
    if {[catch {dict size $outcome}] || ![dict exists $outcome pass] || [dict get $outcome pass] ni {0 1}} {
        tardy::fail "an outcome must be 0, 1 or a dict with pass 0 or 1, not '$outcome'"
    }
    set result [dict create pass [dict get $outcome pass] measure "" stored [dict get $outcome pass] time ""]
    foreach key {measure time} {
        if {[dict exists $outcome $key] && [dict get $outcome $key] ne ""} {
            dict set result $key [tardy::measured [dict get $outcome $key] "outcome $key"]
        }
    }
    if {[dict exists $outcome stored]} {
        if {[dict get $outcome stored] ni {0 1}} {
            tardy::fail "an outcome's stored must be 0 or 1, not '[dict get $outcome stored]'"
        }
        dict set result stored [dict get $outcome stored]
    }
    return $result
}

proc tardy::constraint::advance {search outcomes} {
    variable most_runs
    set values [probes $search]
    if {[llength $values] == 0} {
        tardy::fail "the search has ended and takes no more outcomes"
    }
    if {[llength $outcomes] != [llength $values]} {
        tardy::fail "the search needs [llength $values] outcome(s), not [llength $outcomes]"
    }
    set parsed [lmap outcome $outcomes {outcome_dict $outcome}]
    set hugging [expr {[dict exists $search hugging] ? [dict get $search hugging] : {}}]
    foreach value $values outcome $parsed {
        dict lappend search probes [dict replace $outcome value $value placed [expr {$value in [dict get $search placed]}] \
            hugged [expr {$value in $hugging}]]
    }
    dict set search placed {}
    dict set search hugging {}
    dict incr search runs [llength $values]

    if {[dict get $search phase] eq "ends"} {
        lassign $parsed at_low at_high
        if {![dict get $at_high pass]} {
            dict set search status above
            return $search
        }
        if {[dict get $at_low pass]} {
            dict set search status below
            return $search
        }
    }
    dict set search phase search
    set search [plan $search]
    if {[dict get $search status] eq "active" && [dict get $search runs] + [llength [dict get $search next]] > $most_runs} {
        tardy::fail "the search did not end within $most_runs runs"
    }
    return $search
}

# Highest failing and lowest passing value among the probes, empty where
# there is none, by the pass of each probe or by whether it stored its
# level (the capture edge). A fail above a pass is not a boundary.
proc tardy::constraint::ends {search {field pass}} {
    set low ""
    set high ""
    foreach probe [dict get $search probes] {
        set value [dict get $probe value]
        if {[dict get $probe $field]} {
            if {$high eq "" || $value < $high} {
                set high $value
            }
        } elseif {$low eq "" || $value > $low} {
            set low $value
        }
    }
    if {$low ne "" && $high ne "" && $low >= $high} {
        tardy::fail "the latch fails at [format %.6g $low] s and passes at [format %.6g $high] s below it, so the search has no single boundary"
    }
    return [list $low $high]
}

# Next probes of a search, or its end
proc tardy::constraint::plan {search} {
    variable resolution
    variable pair_below
    variable pair_above
    variable most_crossings
    variable most_streak
    variable step_out
    variable hug_level
    lassign [ends $search] low high
    if {$low ne "" && $high ne "" && $high - $low <= $resolution * (1 + 1e-9)} {
        return [dict replace $search status done next {} low $low high $high]
    }
    set guess [estimate $search $low $high]
    if {[llength $guess] > 0} {
        lassign $guess estimated error
    } else {
        lassign {"" ""} estimated error
    }

    # One side only: a pair across a good estimate, or a step across it,
    # or away by doubling distances, a fixed count of times
    if {$low eq "" || $high eq ""} {
        if {[dict get $search crossings] >= $most_crossings} {
            return [dict replace $search status [expr {$low eq "" ? "below" : "above"}] next {}]
        }
        dict incr search crossings
        set known [expr {$low eq "" ? $high : $low}]
        set away [expr {$low eq "" ? -1 : 1}]
        set floor [dict get $search floor]
        if {$estimated ne "" && $error <= $pair_below} {
            set next {}
            foreach value [list [expr {$estimated - $pair_below}] [expr {$estimated + $pair_above}]] {
                if {($low eq "" || $value > $low) && ($high eq "" || $value < $high) && ($floor eq "" || $value >= $floor)} {
                    lappend next $value
                }
            }
            if {[llength $next] > 0} {
                return [dict replace $search next $next placed $next]
            }
        }
        set step [expr {$step_out * 4 ** ([dict get $search crossings] - 1)}]
        if {$estimated ne ""} {
            set step [expr {min($step, abs($estimated + $away * ($error + $resolution) - $known))}]
        }
        set value [expr {$known + $away * $step}]
        if {$floor ne "" && $value < $floor} {
            if {$known <= $floor} {
                return [dict replace $search status below next {}]
            }
            set value $floor
        }
        return [dict replace $search next [list $value]]
    }

    # Estimates that keep landing on one side are set aside for a halving
    if {[streak $search] >= $most_streak} {
        return [dict replace $search next [list [expr {($low + $high) / 2.0}]]]
    }

    # A bracket of two resolutions closes with one probe on either side
    if {$high - $low <= 2 * $resolution * (1 + 1e-9)} {
        set from [expr {$high - $resolution}]
        set to [expr {$low + $resolution}]
        set value [expr {$estimated eq "" ? ($low + $high) / 2.0 : min(max($estimated + ($pair_above - $pair_below) / 2.0, $from), $to)}]
        return [dict replace $search next [list $value]]
    }

    # A failing end far into the delay's rise lies within a few hundredths
    # of a picosecond of the capture edge, where the crossing hugs it, so
    # the next probe goes two resolutions past it, which either closes
    # the bracket soon or gives a second point on the steep part
    set failing [lindex [measured_probes $search 0] 0]
    if {[dict exists $search law] && [llength $failing] > 0 && [lindex $failing 0] == $low && [lindex $failing 2] > $hug_level
            && !([dict exists [lindex [dict get $search probes] end] hugged] && [dict get [lindex [dict get $search probes] end] hugged])} {
        set value [expr {$low + 2 * $resolution}]
        return [dict replace $search next [list $value] hugging [list $value]]
    }

    # Across a good estimate the passing side is probed first, just past
    # it, and the failing side next, one resolution below the new passing
    # end, so that two runs close the bracket where the estimate holds
    # and a miss is seen after one
    if {$estimated ne "" && $error <= $pair_below} {
        set above [expr {$estimated + $pair_above}]
        set below [expr {max($estimated - $pair_below, $high - $resolution)}]
        if {$above < $high && ($above - $low <= $resolution || $high - $estimated > $pair_above + $resolution / 2.0)} {
            return [dict replace $search next [list $above] placed [list $above]]
        }
        if {$below > $low && $below < $high} {
            return [dict replace $search next [list $below] placed [list $below]]
        }
    }

    # The estimate, or halving where there is none inside the bracket or
    # where estimates keep landing on one side
    set value [expr {($low + $high) / 2.0}]
    if {$estimated ne "" && [streak $search] < $most_streak} {
        set inner [expr {max(1e-3 * ($high - $low), 1e-3 * $resolution)}]
        if {$estimated > $low + $inner && $estimated < $high - $inner} {
            set value $estimated
            dict set search placed [list $value]
        }
    }
    return [dict replace $search next [list $value]]
}

# Count of the latest probes in a row that an estimate placed and that
# fell on one side
proc tardy::constraint::streak {search} {
    set count 0
    set side ""
    foreach probe [lreverse [dict get $search probes]] {
        if {![dict get $probe placed]} {
            break
        }
        if {$side ne "" && [dict get $probe pass] != $side} {
            break
        }
        set side [dict get $probe pass]
        incr count
    }
    return $count
}

# ------------------------------------------------------------------
# Estimates
# ------------------------------------------------------------------

# Probes that carry a measure, as {value measure}, nearest the bracket
# first on the given side (1 passing, 0 failing)
proc tardy::constraint::measured_probes {search pass} {
    set found {}
    foreach probe [dict get $search probes] {
        if {[dict get $probe pass] == $pass && [dict get $probe measure] ne ""} {
            set measure [dict get $probe measure]
            lappend found [list [dict get $probe value] [straightened $search $measure] $measure]
        }
    }
    return [lsort -real -index 0 [expr {$pass ? "-increasing" : "-decreasing"}] $found]
}

# A delay measure taken onto a scale on which it is close to a straight
# line near the capture edge, where the delay grows as tau times the
# logarithm of the distance: exp(-delay / tau) falls in a line to zero at
# the edge. The result is zero at the criterion and falls as the measure
# does. A search without a law (a hold) keeps its measure.
proc tardy::constraint::straightened {search measure} {
    variable tau_seed
    if {![dict exists $search law]} {
        return $measure
    }
    lassign [dict get $search law] reference scale
    set tau [expr {[dict exists $search prior tau] ? [dict get $search prior tau] : $tau_seed}]
    return [expr {exp(-$scale * $reference / $tau) - exp(-($measure + $scale) * $reference / $tau)}]
}

# Where the measure crosses zero, with its likely error, as {value error},
# or empty. Between the bracket's ends the line through them is taken, or
# the parabola in the measure through a third probe where it falls inside;
# from one side the line through its two nearest probes, or through the
# nearest with the slope of a finished search.
proc tardy::constraint::measure_estimate {search low high} {
    variable share_both
    variable share_one
    variable share_least
    variable plateau
    set passing [measured_probes $search 1]
    set failing [measured_probes $search 0]
    set slope ""
    if {[dict exists $search prior slope]} {
        set slope [dict get $search prior slope]
    }
    set nearest_pass [lindex $passing 0]
    set nearest_fail [lindex $failing 0]

    # Both sides, each end with its measure. Where estimates keep landing
    # on one side, the measure of the end that stays is halved for each
    # further landing (the Illinois rule), because on a curved measure the
    # line alone creeps up on the crossing from one side.
    if {$low ne "" && $high ne "" && [lindex $nearest_pass 0] == $high && [lindex $nearest_fail 0] == $low} {
        lassign $nearest_fail x0 y0
        lassign $nearest_pass x1 y1
        if {!($y0 > $y1)} {
            return {}
        }
        set streak [streak $search]
        if {$streak >= 2} {
            set scale [expr {0.5 ** ($streak - 1)}]
            if {[dict get [lindex [dict get $search probes] end] pass]} {
                set y0 [expr {$y0 * $scale}]
            } else {
                set y1 [expr {$y1 * $scale}]
            }
        }
        set line [expr {$x0 - $y0 * ($x1 - $x0) / ($y1 - $y0)}]
        set third [lindex [lsort -real -index 0 [lmap point [concat [lrange $passing 1 1] [lrange $failing 1 1]] {
            list [expr {min(abs([lindex $point 0] - $low), abs([lindex $point 0] - $high))}] {*}$point
        }]] 0]
        set distance [expr {min($line - $low, $high - $line)}]
        if {[llength $third] >= 3 && $streak < 2} {
            lassign $third - x2 y2
            set curve [inverse_quadratic $x0 $y0 $x1 $y1 $x2 $y2]
            if {$curve ne "" && $curve > $low && $curve < $high} {
                set distance [expr {min($curve - $low, $high - $curve)}]
                return [list $curve [expr {max(abs($curve - $line), $share_least * $distance)}]]
            }
        }
        return [list $line [expr {$share_both * $distance}]]
    }

    # One side, from its two nearest probes or from one with the slope,
    # passing probes only off their plateau
    set passing [lmap point $passing {expr {[lindex $point 2] >= $plateau ? $point : [continue]}}]
    foreach side [list $passing $failing] {
        if {[llength $side] >= 2} {
            lassign [lindex $side 0] x0 y0
            lassign [lindex $side 1] x1 y1
            if {$y0 != $y1 && ($y1 - $y0) / ($x1 - $x0) < 0} {
                set value [expr {$x0 - $y0 * ($x1 - $x0) / ($y1 - $y0)}]
            } elseif {$slope ne ""} {
                set value [expr {$x0 - $y0 / $slope}]
            } else {
                continue
            }
        } elseif {[llength $side] == 1 && $slope ne ""} {
            lassign [lindex $side 0] x0 y0
            set value [expr {$x0 - $y0 / $slope}]
        } else {
            continue
        }
        if {($low ne "" && $value <= $low) || ($high ne "" && $value >= $high)} {
            continue
        }
        return [list $value [expr {$share_one * abs($value - $x0)}]]
    }
    return {}
}

# The estimate inside the bracket with the smaller error, from the
# measure or from the resolution times, as {value error} or empty. The
# resolution times place the capture edge, so they are asked only while
# the highest failing probe did not store the level, where the criterion
# lies at that edge as far as the probes can tell.
proc tardy::constraint::estimate {search low high} {
    set candidates [list [measure_estimate $search $low $high]]
    set edge 1
    foreach probe [dict get $search probes] {
        if {$low ne "" && [dict get $probe value] == $low && [dict get $probe stored]} {
            set edge 0
        }
    }
    if {$edge} {
        lappend candidates [time_fit $search $low $high]
    }
    set best {}
    foreach candidate $candidates {
        if {[llength $candidate] == 0} {
            continue
        }
        lassign $candidate x error
        if {($low ne "" && $x <= $low) || ($high ne "" && $x >= $high)} {
            continue
        }
        if {[llength $best] == 0 || $error < [lindex $best 1]} {
            set best [list $x $error]
        }
    }
    return $best
}

# Value at which the parabola in the measure through three probes gives
# zero (inverse quadratic interpolation), or empty where two measures are
# equal
proc tardy::constraint::inverse_quadratic {x0 y0 x1 y1 x2 y2} {
    if {$y0 == $y1 || $y0 == $y2 || $y1 == $y2} {
        return ""
    }
    return [expr {$x0 * $y1 * $y2 / (($y0 - $y1) * ($y0 - $y2)) + $x1 * $y0 * $y2 / (($y1 - $y0) * ($y1 - $y2)) \
        + $x2 * $y0 * $y1 / (($y2 - $y0) * ($y2 - $y1))}]
}

# Probes nearest the capture edge on one side (1 stored, 0 not) that
# carry a field, nearest first
proc tardy::constraint::nearest {search pass field {count 2}} {
    set chosen {}
    foreach probe [dict get $search probes] {
        if {$field eq "time" && [dict get $probe time] ne "" && [dict get $probe time] <= 0} {
            continue
        }
        if {[dict get $probe stored] == $pass && [dict get $probe $field] ne ""} {
            lappend chosen [list [dict get $probe value] $probe]
        }
    }
    set order [expr {$pass ? "-increasing" : "-decreasing"}]
    return [lmap pair [lrange [lsort -real $order -index 0 $chosen] 0 [expr {$count - 1}]] {lindex $pair 1}]
}

# Estimate from the resolution times: the capture edge x0 at which
# t = a - tau ln|x - x0|, with its own a on each side, fits the timed
# probes best. tau, the offset between the two sides and the two a come
# with weights from the prior of a finished search, or from the seed, so
# that a few probes give an answer and many overrule it. Probes far from
# x0 weigh less, because there the law bends into the plain propagation
# delay. The error is the reach of x0 over which the misfit grows by one.
proc tardy::constraint::time_fit {search low high} {
    variable tau_seed
    variable fit_span
    variable time_noise
    variable near
    variable fit_nearest_count
    set prior [dict get $search prior]

    # The probes nearest the boundary on each side, because the law holds
    # best there
    set points {}
    set sides {0 0}
    foreach pass {0 1} {
        foreach probe [nearest $search $pass time $fit_nearest_count] {
            lappend points [list [expr {[dict get $probe value] * 1e12}] [expr {[dict get $probe time] * 1e12}] $pass]
            lset sides $pass 1
        }
    }
    if {[llength $points] == 0} {
        return {}
    }

    # Prior rows, in picoseconds and scaled by their spread
    set rows {}
    if {[dict exists $prior tau]} {
        set tau [expr {[dict get $prior tau] * 1e12}]
        lappend rows [list 0 0 [expr {1.0 / (0.1 * $tau)}] [expr {$tau / (0.1 * $tau)}]]
    } else {
        set tau [expr {$tau_seed * 1e12}]
        lappend rows [list 0 0 [expr {1.0 / (0.3 * $tau)}] [expr {$tau / (0.3 * $tau)}]]
    }
    if {[dict exists $prior delay_pass] && [dict exists $prior delay_fail]} {
        foreach name {delay_pass delay_fail} row {{1 0 0} {0 1 0}} {
            lappend rows [concat [lmap value $row {expr {$value / 15.0}}] [expr {[dict get $prior $name] * 1e12 / 15.0}]]
        }
    } elseif {[dict exists $prior offset]} {
        lappend rows [list [expr {-1 / 8.0}] [expr {1 / 8.0}] 0 [expr {[dict get $prior offset] * 1e12 / 8.0}]]
    } else {
        lappend rows [list [expr {-1 / 30.0}] [expr {1 / 30.0}] 0 0.0]
    }

    # Places of x0 to try: close to both ends of a bracket, or out from
    # the one end there is
    set places {}
    set powers {}
    for {set power -7.0} {$power <= -0.3} {set power [expr {$power + 0.25}]} {
        lappend powers $power
    }
    if {$low ne "" && $high ne ""} {
        set width [expr {($high - $low) * 1e12}]
        foreach power $powers {
            lappend places [expr {$low * 1e12 + $width * 10 ** $power}] [expr {$high * 1e12 - $width * 10 ** $power}]
        }
        lappend places [expr {($low + $high) * 0.5e12}]
    } else {
        set known [expr {($low ne "" ? $low : $high) * 1e12}]
        set away [expr {$low ne "" ? 1 : -1}]
        for {set power -3.0} {$power <= log10(4 * $near * 1e12)} {set power [expr {$power + 0.1}]} {
            lappend places [expr {$known + $away * 10 ** $power}]
        }
    }

    # Misfit at each place, then a finer look around the best
    set tried {}
    foreach place $places {
        set misfit [time_misfit $points $rows $place]
        if {$misfit ne ""} {
            lappend tried [list $place $misfit]
        }
    }
    if {[llength $tried] < 3} {
        return {}
    }
    set tried [lsort -real -index 0 $tried]
    set best 0
    for {set i 1} {$i < [llength $tried]} {incr i} {
        if {[lindex $tried $i 1] < [lindex $tried $best 1]} {
            set best $i
        }
    }
    set from [lindex $tried [expr {max($best - 1, 0)}] 0]
    set to [lindex $tried [expr {min($best + 1, [llength $tried] - 1)}] 0]
    for {set i 1} {$i < 24} {incr i} {
        set place [expr {$from + ($to - $from) * $i / 24.0}]
        set misfit [time_misfit $points $rows $place]
        if {$misfit ne ""} {
            lappend tried [list $place $misfit]
        }
    }
    set least [tcl::mathfunc::min {*}[lmap entry $tried {lindex $entry 1}]]
    set x [lindex [lsearch -inline -real -index 1 $tried $least] 0]
    set reach [expr {($to - $from) / 24.0}]
    foreach entry $tried {
        if {[lindex $entry 1] <= $least + 1} {
            set reach [expr {max($reach, abs([lindex $entry 0] - $x))}]
        }
    }

    # A misfit that stays low across every place tried says nothing, and
    # nor does a best place pressed against an end of the bracket, which
    # only says that the edge lies beyond it
    set spread [expr {[lindex [lsort -real -index 0 $tried] end 0] - [lindex [lsort -real -index 0 $tried] 0 0]}]
    if {$reach >= 0.45 * $spread} {
        return {}
    }
    if {$low ne "" && $high ne "" && min($x - $low * 1e12, $high * 1e12 - $x) < 1e-3 * ($high - $low) * 1e12} {
        return {}
    }
    return [list [expr {$x * 1e-12}] [expr {$reach * 1e-12}]]
}

# Weighted misfit of the law at one place of x0, in units of the spread
# of each row, or empty where a probe sits on it
proc tardy::constraint::time_misfit {points rows place} {
    variable law_span
    variable time_noise
    set span [expr {$law_span * 1e12}]
    set noise [expr {$time_noise * 1e12}]
    foreach point $points {
        lassign $point value time pass
        set distance [expr {abs($value - $place)}]
        if {$distance < 1e-6} {
            return ""
        }
        set weight [expr {1.0 / ($noise * (1 + ($distance / $span) ** 2))}]
        lappend rows [list [expr {$pass * $weight}] [expr {(1 - $pass) * $weight}] [expr {-log($distance) * $weight}] [expr {$time * $weight}]]
    }
    set solved [least_squares $rows]
    if {[llength $solved] != 3} {
        return ""
    }
    set misfit 0.0
    foreach row $rows {
        set model 0.0
        foreach coefficient [lrange $row 0 end-1] value $solved {
            set model [expr {$model + $coefficient * $value}]
        }
        set misfit [expr {$misfit + ($model - [lindex $row end]) ** 2}]
    }
    return $misfit
}

# Constants of a finished search for the searches that start from it:
# tau and the two intercepts of the resolution time, by least squares
# over the probes within the fit span of the capture edge, and the slope
# of the measure at the crossing, from the nearest probes with measures
# either side that lie at least half a picosecond apart, or the nearest
# pair
proc tardy::constraint::fit {search} {
    variable fit_span
    variable fit_nearest
    set model {}
    set passing [measured_probes $search 1]
    set failing [measured_probes $search 0]
    if {[llength $passing] > 0 && [llength $failing] > 0} {
        lassign [lindex $passing 0] x1 y1
        lassign [lindex $failing 0] x0 y0
        foreach pair $passing {
            if {[lindex $pair 0] - $x0 >= 0.5e-12} {
                lassign $pair x1 y1
                break
            }
        }
        if {$x1 > $x0 && $y0 > $y1} {
            dict set model slope [expr {($y1 - $y0) / ($x1 - $x0)}]
        }
    }

    # The capture edge lies between the highest probe that did not store
    # and the lowest that did. Probes that store on both sides of one that
    # did not give no edge to fit, and the search's result stands alone.
    if {[catch {ends $search stored} edges]} {
        return $model
    }
    lassign $edges edge_low edge_high
    if {$edge_low eq "" || $edge_high eq "" || $edge_high - $edge_low > 1e-12} {
        return $model
    }
    set boundary [expr {($edge_low + $edge_high) / 2.0}]
    set rows {}
    foreach probe [dict get $search probes] {
        set distance [expr {abs([dict get $probe value] - $boundary)}]
        if {$distance > $fit_span || $distance < $fit_nearest || [dict get $probe time] eq ""} {
            continue
        }
        set stored [dict get $probe stored]
        lappend rows [list $stored [expr {1 - $stored}] [expr {-log($distance * 1e12)}] [expr {[dict get $probe time] * 1e12}]]
    }
    set passes [llength [lsearch -all -index 0 $rows 1]]
    set fails [expr {[llength $rows] - $passes}]
    if {$passes >= 1 && $fails >= 1 && [llength $rows] >= 3} {
        set solved [least_squares $rows]
        if {[llength $solved] == 3 && [lindex $solved 2] > 0} {
            lassign $solved pass fail tau
            dict set model delay_pass [expr {$pass * 1e-12}]
            dict set model delay_fail [expr {$fail * 1e-12}]
            dict set model tau [expr {$tau * 1e-12}]
        }
    }
    return $model
}

# Least squares by normal equations. Each row holds the coefficients
# and then the observed value, in units near one (picoseconds). Empty
# when the system is singular.
proc tardy::constraint::least_squares {rows} {
    set count [expr {[llength [lindex $rows 0]] - 1}]
    set matrix {}
    for {set i 0} {$i < $count} {incr i} {
        set line {}
        for {set j 0} {$j <= $count} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        lappend matrix $line
    }

    # Gauss-Jordan with partial pivoting
    for {set column 0} {$column < $count} {incr column} {
        set pivot $column
        for {set i $column} {$i < $count} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        set scale [lindex $matrix $pivot $column]
        if {abs($scale) < 1e-12 * max(1.0, abs([lindex $matrix $column $column]))} {
            return {}
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column [lmap value $swap {expr {$value / $scale}}]
        for {set i 0} {$i < $count} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [lindex $matrix $i $column]
            lset matrix $i [lmap value [lindex $matrix $i] top [lindex $matrix $column] {expr {$value - $factor * $top}}]
        }
    }
    return [lmap line $matrix {lindex $line end}]
}

# The passing end of a finished search
proc tardy::constraint::result {search what} {
    switch -- [dict get $search status] {
        done  { return [dict get $search high] }
        above { tardy::fail "$what: not bracketed, the latch still fails at the high end [dict get $search high] s" }
        below { tardy::fail "$what: not bracketed, the latch already passes at the low end [dict get $search low] s" }
        default { tardy::fail "$what: the search has not ended" }
    }
}

# A whole search against a rule, a command that takes a value and
# returns an outcome
proc tardy::constraint::run_rule {search rule} {
    while {[dict get $search status] eq "active"} {
        set outcomes {}
        foreach value [probes $search] {
            lappend outcomes [{*}$rule $value]
        }
        set search [advance $search $outcomes]
    }
    return $search
}
proc tardy::constraint::wide_search {kind} {
    variable wide
    variable pulse_wide
    return [dict replace [search_new {*}[expr {$kind eq "min_pulse_width" ? $pulse_wide : $wide}]] start wide]
}

# A pulse width is never searched below zero
proc tardy::constraint::near_search {value kind {half ""} {prior {}}} {
    variable near
    if {$half eq ""} {
        set half $near
    }
    set low [expr {$value - $half}]
    if {$kind eq "min_pulse_width"} {
        set low [expr {max($low, 0.0)}]
    }
    set search [dict replace [search_new $low [expr {$value + $half}] $prior] start near]
    dict set search near 1
    if {$kind eq "min_pulse_width"} {
        dict set search floor 0.0
    }
    return $search
}

# A start that does not bracket the boundary starts again wide, counting
# the runs already made
proc tardy::constraint::fall_back {search kind} {
    if {([dict exists $search near] || [dict get $search start] eq "guess") && [dict get $search status] in {above below}} {
        set wide [wide_search $kind]
        dict set wide prior [dict get $search prior]
        dict set wide runs [dict get $search runs]
        dict set wide fallback 1
        return $wide
    }
    return $search
}

# ------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------

# Time from the start of a straight ramp to its threshold crossing
proc tardy::constraint::to_threshold {ramp edge thresholds} {
    set share [expr {[dict get $thresholds input_threshold_pct_$edge] / 100.0}]
    return [expr {$edge eq "rise" ? $share * $ramp : (1 - $share) * $ramp}]
}

# Corner points of one probe as {enable data stop check closing input}.
# The enable starts high with the data input at the level the latch must
# hold, so the operating point writes that level before anything moves.
# check is the level that a pass must store, closing the time at which
# the enable crosses its threshold for the last time, and input the
# crossing that a delay is taken from (the data edge of a setup or hold,
# the opening enable edge of a pulse).
proc tardy::constraint::waveforms {kind edge enable_slew data_slew value thresholds} {
    variable write_time
    variable gap
    variable settle
    set vdd [tardy::kit::get vdd]
    set enable_ramp [tardy::characterise::ramp $enable_slew $thresholds]
    set data_ramp [tardy::characterise::ramp $data_slew $thresholds]
    set new [expr {$edge eq "rise" ? $vdd : 0}]
    set old [expr {$edge eq "rise" ? 0 : $vdd}]
    set enable_lead [to_threshold $enable_ramp fall $thresholds]
    set data_lead [to_threshold $data_ramp $edge $thresholds]

    switch -- $kind {
        setup_falling - hold_falling {
            set offset [expr {$kind eq "setup_falling" ? -$value : $value}]
            set closing [expr {max($write_time + $enable_lead, $write_time + $data_lead - $offset)}]
            set enable_start [expr {$closing - $enable_lead}]
            set data_start [expr {$closing + $offset - $data_lead}]
            set enable [list 0 $vdd $enable_start $vdd [expr {$enable_start + $enable_ramp}] 0]
            set data [list 0 $old $data_start $old [expr {$data_start + $data_ramp}] $new]
            set stop [expr {max($enable_start + $enable_ramp, $data_start + $data_ramp) + $settle}]
            set check [expr {$kind eq "setup_falling" ? $new : $old}]
            set closed $closing
            set input [expr {$closing + $offset}]
        }
        min_pulse_width {
            set close $write_time
            set data_start [expr {$close + $enable_ramp + $gap}]
            set rising [expr {$data_start + $data_ramp + $gap + [to_threshold $enable_ramp rise $thresholds]}]
            set first [expr {$rising - [to_threshold $enable_ramp rise $thresholds]}]
            set last [expr {$rising + $value - $enable_lead}]
            set enable [list 0 $vdd $close $vdd [expr {$close + $enable_ramp}] 0 $first 0]
            if {$last >= $first + $enable_ramp} {
                lappend enable [expr {$first + $enable_ramp}] $vdd $last $vdd
            } else {

                # A pulse narrower than its ramp never reaches VDD
                set apex [expr {($first + $last + $enable_ramp) / 2.0}]
                lappend enable $apex [expr {$vdd * ($apex - $first) / $enable_ramp}]
            }
            lappend enable [expr {$last + $enable_ramp}] 0
            set data [list 0 $old $data_start $old [expr {$data_start + $data_ramp}] $new]
            set stop [expr {$last + $enable_ramp + $settle}]
            set check $new
            set closed [expr {$last + $enable_lead}]
            set input $rising
        }
        default {
            tardy::fail "constraint kind $kind is not known"
        }
    }
    return [list $enable $data $stop $check $closed $input]
}

# The value of a reference run: the data edge far ahead of the closing
# enable for a setup, a pulse far wider than its ramps for a pulse width
proc tardy::constraint::reference_value {kind enable_slew data_slew thresholds} {
    variable far
    set enable_ramp [tardy::characterise::ramp $enable_slew $thresholds]
    set data_ramp [tardy::characterise::ramp $data_slew $thresholds]
    switch -- $kind {
        setup_falling   { return [expr {$enable_ramp + $data_ramp + $far}] }
        min_pulse_width { return [expr {2 * $enable_ramp + $far}] }
        default         { tardy::fail "constraint kind $kind has no reference run" }
    }
}

proc tardy::constraint::pwl_text {points stop} {
    set words {}
    foreach {time level} $points {
        lappend words [tardy::deck::number $time] [tardy::deck::number $level]
    }
    lappend words [tardy::deck::number [expr {4 * $stop}]] [tardy::deck::number [lindex $points end]]
    return "\[ [join $words { }] \]"
}

# Control lines that report the final, lowest and highest output level,
# the last crossing of the output threshold towards the checked level, interpolated between time points, or -1 where there is none (an
# output that never stood on the far side of its threshold). A failed
# meas would print an error line, so the crossing is found with vector
# operations. The last two figures are the last times at which the output
# stood outside the band of either rail, from which the resolution time
# is taken.
proc tardy::constraint::measure_text {output check stop thresholds tag} {
    variable resolved
    set number tardy::deck::number
    set vdd [tardy::kit::get vdd]
    set edge [expr {$check > $vdd / 2.0 ? "rise" : "fall"}]
    set level [$number [expr {[dict get $thresholds output_threshold_pct_$edge] / 100.0 * $vdd}]]
    set before [expr {$edge eq "rise" ? "lt" : "gt"}]
    return [join [list \
        "meas tran level find v($output) at=[$number [expr {$stop - 1e-13}]]" \
        "meas tran lowest min v($output)" \
        "meas tran highest max v($output)" \
        "let index = vector(length(time))" \
        "let last = vecmax(index * (v($output) $before $level))" \
        "let crossing = -1" \
        "if last < length(time) - 1" \
        "if v($output)\[last\] $before $level" \
        "let crossing = time\[last\] + ($level - v($output)\[last\]) * (time\[last + 1\] - time\[last\]) / (v($output)\[last + 1\] - v($output)\[last\])" \
        "end" \
        "end" \
        "let settle_high = vecmax(time * (v($output) lt [$number [expr {(1 - $resolved) * $vdd}]]))" \
        "let settle_low = vecmax(time * (v($output) gt [$number [expr {$resolved * $vdd}]]))" \
        "echo $tag \$&level \$&lowest \$&highest \$&crossing \$&settle_high \$&settle_low"] \n]
}

# Outcome of one probe: pass, measure and stored as measure gives them,
# and the resolution time of a setup or pulse width from the band of the
# rail where Q ends. levels is the probe's six figures.
proc tardy::constraint::probe_outcome {kind levels check input closing reference degradation} {
    variable resolved
    set outcome [measure $kind [lrange $levels 0 3] $check $input $reference $degradation]
    if {[llength $levels] != 6} {
        tardy::fail "a probe gives six figures, not '$levels'"
    }
    lassign $levels final - - - settle_high settle_low
    set vdd [tardy::kit::get vdd]
    set settled ""
    if {abs($final - $vdd) <= $resolved * $vdd} {
        set settled $settle_high
    } elseif {abs($final) <= $resolved * $vdd} {
        set settled $settle_low
    }
    set time ""
    if {$kind ne "hold_falling" && $settled ne "" && $settled > 0} {
        set time [expr {$settled - $closing}]
    }
    return [dict replace $outcome time $time]
}

# One probe of a constraint deck
proc tardy::constraint::probe_text {index output kind edge enable_slew data_slew value load thresholds} {
    variable step
    lassign [waveforms $kind $edge $enable_slew $data_slew $value $thresholds] enable data stop check
    set number tardy::deck::number
    return [join [list \
        "alter @venable\[pwl\] = [pwl_text $enable $stop]" \
        "alter @vdata\[pwl\] = [pwl_text $data $stop]" \
        "alter cload [$number $load]" \
        "tran [$number [expr {$stop / 1000.0}]] [$number $stop] 0 [$number $step]" \
        [measure_text $output $check $stop $thresholds "tardy_probe $index"] \
        "destroy all"] \n]
}

# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

# Output of a constraint deck by probe index: the final, lowest and
# highest level, the last crossing and the two band times. Every probe
# given must have exactly one line.
proc tardy::constraint::probe_levels {text indices deck} {
    set levels {}
    foreach line [split $text \n] {
        if {![string match tardy_probe* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 8 || ![string is integer -strict [lindex $words 1]]} {
            tardy::fail "$deck: garbled probe line: $line"
        }
        set index [lindex $words 1]
        if {[dict exists $levels $index]} {
            tardy::fail "$deck: probe $index is reported twice"
        }
        dict set levels $index [lmap word [lrange $words 2 end] {tardy::measured $word "$deck probe $index"}]
    }
    foreach index $indices {
        if {![dict exists $levels $index]} {
            tardy::fail "$deck: no output level for probe $index"
        }
    }
    return $levels
}

proc tardy::constraint::deck {cell corner netlist count probes} {
    set parsed [tardy::netlist::read $netlist]
    set latch [tardy::cells::latch_arcs $cell]
    set enable [dict get [lindex $latch 1] pin]
    set data [dict get [lindex $latch 0] pin]
    set output [dict get [lindex $latch 0] output]
    return [tardy::deck::fill constraint [dict create \
        CELL $cell CORNER $corner COUNT $count \
        HEADER [tardy::deck::header] NETLIST [tardy::deck::path $netlist] \
        SUPPLIES [tardy::characterise::supplies_text $parsed] VDD [tardy::kit::get vdd] \
        ENABLE $enable DATA $data OUTPUT $output INSTANCE [tardy::deck::instance $parsed] \
        PROBES [join $probes \n\n]]]
}

# ------------------------------------------------------------------
# Searches of one cell
# ------------------------------------------------------------------

# The kit's constraint index values of a latch: the related (enable)
# and the constrained (data) pin transitions of its setup table, and
# the enable transitions of its pulse width table
proc tardy::constraint::grid {cell} {
    set text [tardy::kit::cell_text $cell]
    if {![regexp {rise_constraint\s*\("[^"]*"\)\s*\{\s*index_1\("([^"]+)"\);\s*index_2\("([^"]+)"\);} $text -> related constrained]} {
        tardy::fail "no constraint table with two indices for $cell in the kit Liberty"
    }
    if {![regexp {min_pulse_width} $text]} {
        tardy::fail "no min_pulse_width table for $cell in the kit Liberty"
    }
    set grid {}
    foreach list [list $related $constrained] {
        lappend grid [lmap value [split $list ,] {tardy::measured [string trim $value] "kit constraint index of $cell"}]
    }
    return $grid
}

# Searches at one point of the grid: setup and hold of both data edges,
# and at the fastest data slew the pulse width of both levels, whose data
# input moves with that slew. A key is {kind edge enable data} in ns.
proc tardy::constraint::point_keys {enable data first_data} {
    set keys {}
    foreach kind {setup_falling hold_falling} {
        foreach edge {rise fall} {
            lappend keys [list $kind $edge $enable $data]
        }
    }
    if {$data == $first_data} {
        foreach edge {rise fall} {
            lappend keys [list min_pulse_width $edge $enable $data]
        }
    }
    return $keys
}

# Searches of every table at the given points
proc tardy::constraint::points_keys {points first_data} {
    set keys {}
    foreach point $points {
        lappend keys {*}[point_keys {*}$point $first_data]
    }
    return $keys
}

# Enable and data slews of one search in seconds
proc tardy::constraint::slews {key} {
    lassign $key kind edge enable data
    return [list [expr {$enable * 1e-9}] [expr {$data * 1e-9}]]
}

# Key of the reference run that a search needs, or empty for a hold. The
# data edge of a setup's reference settles long before the enable closes,
# so one reference serves the enable slews of a data slew and edge, and it
# runs with the fastest enable slew. A pulse width's reference depends on
# its enable slew alone.
proc tardy::constraint::reference_key {item related constrained} {
    lassign $item corner kind edge enable data
    switch -- $kind {
        setup_falling   { return [list $corner $kind $edge [lindex $related 0] $data] }
        min_pulse_width { return [list $corner $kind $edge $enable [lindex $constrained 0]] }
        default         { return "" }
    }
}

# Runs every active search of every corner for one round. searches is a
# dict of {corner kind edge enable data} and search state, references a
# dict of reference delays by reference key. A setup or pulse width
# search whose reference has not run yet runs it with its first probes,
# and the runs of the first search that asked for it count it.
proc tardy::constraint::round {cell netlists searches related constrained load thresholds degradation {references_name ""}} {
    if {$references_name ne ""} {
        upvar 1 $references_name references
    } else {
        set references {}
    }
    set batches {}
    set asked {}
    dict for {key search} $searches {
        lassign $key corner kind edge
        lassign [slews [lrange $key 1 end]] slew_e slew_d
        set reference [reference_key $key $related $constrained]
        if {$reference ne "" && ![dict exists $references $reference] && ![dict exists $asked $reference]} {
            lassign $reference - - - reference_e reference_d
            set reference_e [expr {$reference_e * 1e-9}]
            set reference_d [expr {$reference_d * 1e-9}]
            dict set asked $reference $key
            dict lappend batches $corner [list $key reference $kind $edge $reference_e $reference_d \
                [reference_value $kind $reference_e $reference_d $thresholds]]
        }
        foreach value [probes $search] {
            dict lappend batches $corner [list $key probe $kind $edge $slew_e $slew_d $value]
        }
    }

    # One deck per worker and corner, so that a round loads the models
    # as few times as it can while every worker has a share
    set jobs {}
    set members {}
    set workers [tardy::pool::workers]
    dict for {corner entries} $batches {
        set size [expr {int(ceil([llength $entries] / double($workers)))}]
        for {set start 0} {$start < [llength $entries]} {incr start $size} {
            set part [lrange $entries $start [expr {$start + $size - 1}]]
            set texts {}
            set index 0
            foreach entry $part {
                lassign $entry key role kind edge slew_e slew_d value
                lappend texts [probe_text $index Q $kind $edge $slew_e $slew_d $value $load $thresholds]
                incr index
            }
            set netlist [dict get $netlists $corner]
            lappend jobs [dict create name "$cell.$corner.constraints.[llength $jobs]" \
                deck [deck $cell $corner $netlist [llength $part] $texts] points [llength $part] reads [list $netlist]]
            lappend members $part
        }
    }

    # References first, because every probe's measure needs its own
    set levels {}
    foreach folder [tardy::pool::run $jobs] part $members {
        set found [probe_levels [tardy::pool::log_text $folder] [indices [llength $part]] [file join $folder deck.sp]]
        set index 0
        foreach entry $part {
            lappend levels $entry [dict get $found $index]
            incr index
        }
    }
    set vdd [tardy::kit::get vdd]
    foreach {entry measured} $levels {
        lassign $entry key role kind edge slew_e slew_d value
        if {$role ne "reference"} {
            continue
        }
        lassign [waveforms $kind $edge $slew_e $slew_d $value $thresholds] - - - check - input
        lassign $measured final - - crossing
        if {abs($final - $check) > $tardy::constraint::resolved * $vdd || !($crossing > $input)} {
            tardy::fail "$cell $key: the reference run at [format %.4g [expr {$value * 1e12}]] ps did not switch the output"
        }
        dict set references [reference_key $key $related $constrained] [expr {$crossing - $input}]
        dict set searches $key runs [expr {[dict get $searches $key runs] + 1}]
    }
    dict for {key search} $searches {
        set reference [reference_key $key $related $constrained]
        if {$reference ne ""} {
            dict set searches $key reference [dict get $references $reference]
            dict set searches $key law [list [dict get $references $reference] [expr {1.0 + $degradation}]]
        }
    }
    set outcomes {}
    foreach {entry measured} $levels {
        lassign $entry key role kind edge slew_e slew_d value
        if {$role eq "reference"} {
            continue
        }
        lassign [waveforms $kind $edge $slew_e $slew_d $value $thresholds] - - - check closing input
        set reference [expr {$kind eq "hold_falling" ? 1.0 : [dict get $searches $key reference]}]
        dict lappend outcomes $key [probe_outcome $kind $measured $check $input $closing $reference $degradation]
    }
    dict for {key search} $searches {
        if {[dict get $search status] eq "active"} {
            if {[catch {advance $search [dict get $outcomes $key]} advanced]} {
                tardy::fail "$cell $key: $advanced"
            }
            dict set searches $key $advanced
        }
    }
    return $searches
}

proc tardy::constraint::indices {count} {
    set indices {}
    for {set index 0} {$index < $count} {incr index} {
        lappend indices $index
    }
    return $indices
}

# One round of every active search, after which a start that missed its
# boundary starts again wide with its reference
proc tardy::constraint::step {cell netlists searches related constrained load thresholds degradation {references_name ""}} {
    if {$references_name ne ""} {
        upvar 1 $references_name references
    } else {
        set references {}
    }
    set searches [round $cell $netlists $searches $related $constrained $load $thresholds $degradation references]
    dict for {key search} $searches {
        set again [fall_back $search [lindex $key 1]]
        if {$again ne $search && [dict exists $search reference]} {
            dict set again reference [dict get $search reference]
        }
        dict set searches $key $again
    }
    return $searches
}

# Runs rounds until every search has ended. Every round adds a run to
# each active search, and a search ends within a fixed count of runs.
proc tardy::constraint::finish {cell netlists searches related constrained load thresholds degradation} {
    variable most_runs
    set limit [expr {2 * $most_runs + 2}]
    set references {}
    for {set rounds 0} {$rounds < $limit} {incr rounds} {
        if {[llength [lsearch -all -exact [lmap search [dict values $searches] {dict get $search status}] active]] == 0} {
            return $searches
        }
        set searches [step $cell $netlists $searches $related $constrained $load $thresholds $degradation references]
    }
    tardy::fail "$cell: constraint searches did not end within $limit rounds"
}

# ------------------------------------------------------------------
# Starts
# ------------------------------------------------------------------

# Position {i j} of a key on the kit's grid, or empty off it
proc tardy::constraint::kit_position {key kit} {
    lassign $key - - enable data
    lassign $kit related constrained
    set i [lsearch -exact -real $related $enable]
    set j [lsearch -exact -real $constrained $data]
    if {$i < 0 || $j < 0} {
        return ""
    }
    return [list $i $j]
}

# Key at a position of the kit's grid, or empty outside it
proc tardy::constraint::kit_key {kind edge i j kit} {
    lassign $kit related constrained
    if {$i < 0 || $j < 0 || $i >= [llength $related] || $j >= [llength $constrained]} {
        return ""
    }
    return [list $kind $edge [lindex $related $i] [lindex $constrained $j]]
}

# Searches of a kit grid point that must finish before it starts: the
# preceding enable slew and the preceding data slew of the kit's grid
proc tardy::constraint::before {key kit} {
    set position [kit_position $key $kit]
    if {$position eq ""} {
        return {}
    }
    lassign $key kind edge
    lassign $position i j
    set keys {}
    if {$i > 0} {
        lappend keys [kit_key $kind $edge [expr {$i - 1}] $j $kit]
    }
    if {$j > 0} {
        lappend keys [kit_key $kind $edge $i [expr {$j - 1}] $kit]
    }
    return $keys
}

# Every search that must finish before this one starts: its kit
# neighbours, and for a hold the setup of the same point, whose boundary
# marks where the latch captures the new value and the hold search begins
proc tardy::constraint::needs {key kit} {
    set keys [before $key $kit]
    lassign $key kind edge enable data
    if {$kind eq "hold_falling"} {
        lappend keys [list setup_falling $edge $enable $data]
    }
    return $keys
}

proc tardy::constraint::value_of {results corner kind edge enable data} {
    set key [list $corner $kind $edge $enable $data]
    if {![dict exists $results $key]} {
        tardy::fail "$corner $kind $edge at enable slew $enable ns, data slew $data ns has not been searched"
    }
    return [dict get $results $key value]
}

# Value of a finished search at a kit grid position, or empty
proc tardy::constraint::found {results corner kind edge i j kit} {
    set key [kit_key $kind $edge $i $j $kit]
    if {$key eq "" || ![dict exists $results [list $corner {*}$key]]} {
        return ""
    }
    return [dict get $results [list $corner {*}$key] value]
}

# Constants of finished neighbours: the mean slope of the measure of
# those that have one, and tau and the offset between the two sides of
# the resolution time of the last that has them
proc tardy::constraint::neighbour_prior {results corner neighbours} {
    set prior {}
    set slopes {}
    foreach neighbour $neighbours {
        set model [dict get $results [list $corner {*}$neighbour] model]
        if {[dict exists $model slope]} {
            lappend slopes [dict get $model slope]
        }
        if {[dict exists $model tau]} {
            dict set prior tau [dict get $model tau]
        }
        if {[dict exists $model delay_pass] && [dict exists $model delay_fail]} {
            dict set prior offset [expr {[dict get $model delay_fail] - [dict get $model delay_pass]}]
        }
    }
    if {[llength $slopes] > 0} {
        dict set prior slope [expr {[tcl::mathop::+ {*}$slopes] / [llength $slopes]}]
    }
    return $prior
}

# Median tau of the finished searches of one corner, or empty. Tau is a
# property of the latch's loop at a corner, not of the slews.
proc tardy::constraint::corner_tau {results corner} {
    set taus {}
    dict for {key result} $results {
        if {[lindex $key 0] eq $corner && [dict exists $result model tau]} {
            lappend taus [dict get $result model tau]
        }
    }
    if {[llength $taus] == 0} {
        return ""
    }
    return [lindex [lsort -real $taus] [expr {[llength $taus] / 2}]]
}

# Where a search of the first corner at a kit grid point starts. With
# finished neighbours on both axes one probe is placed on their plane, or
# one step on along an axis with two, and a single neighbour gets a
# bracket of 300 ps either side. The first search of a table brackets
# 400 ps either side of zero and falls back to the wide bracket.
proc tardy::constraint::start_first {results corner key kit} {
    variable first_half
    variable hold_reach
    lassign $key kind edge enable data
    lassign [kit_position $key $kit] i j
    set row      [found $results $corner $kind $edge [expr {$i - 1}] $j $kit]
    set column   [found $results $corner $kind $edge $i [expr {$j - 1}] $kit]
    set diagonal [found $results $corner $kind $edge [expr {$i - 1}] [expr {$j - 1}] $kit]
    set row2     [found $results $corner $kind $edge [expr {$i - 2}] $j $kit]
    set column2  [found $results $corner $kind $edge $i [expr {$j - 2}] $kit]
    set prior [neighbour_prior $results $corner [before $key $kit]]
    set tau [corner_tau $results $corner]
    if {$tau ne ""} {
        dict set prior tau $tau
    }

    # A hold is the setup's capture point mirrored, plus the margin by
    # which the neighbours' holds lay past theirs
    if {$kind eq "hold_falling"} {
        set capture [expr {-[value_of $results $corner setup_falling $edge $enable $data]}]
        set offsets {}
        foreach neighbour [before $key $kit] {
            lassign $neighbour - - near_enable near_data
            lappend offsets [expr {[value_of $results $corner hold_falling $edge $near_enable $near_data] \
                + [value_of $results $corner setup_falling $edge $near_enable $near_data]}]
        }
        if {[llength $offsets] == 0} {
            set search [dict replace [search_new $capture [expr {$capture + $hold_reach}] $prior] start capture]
            dict set search near 1
            return $search
        }
        set mean [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
        return [search_guess [expr {max($capture, $capture + $mean)}] $prior]
    }

    # A guess where neighbours on both axes or two along one place the
    # value, a bracket where one neighbour leaves its step unknown
    set floor [expr {$kind eq "min_pulse_width" ? 0.0 : ""}]
    if {$row ne "" && $column ne "" && $diagonal ne ""} {
        return [search_guess [expr {$row + $column - $diagonal}] $prior $floor]
    } elseif {$row ne "" && $row2 ne ""} {
        return [search_guess [expr {2 * $row - $row2}] $prior $floor]
    } elseif {$column ne "" && $column2 ne ""} {
        return [search_guess [expr {2 * $column - $column2}] $prior $floor]
    } elseif {$row ne "" || $column ne ""} {
        set value [expr {$row ne "" ? $row : $column}]
        set half 300e-12
    } else {
        set value [expr {$kind eq "min_pulse_width" ? $first_half : 0.0}]
        set half $first_half
    }
    return [near_search $value $kind $half $prior]
}

# Where a search of a later corner at a kit grid point starts: one probe
# at the value of the same point of the first corner, moved by the
# difference between the corners at the finished neighbours, with the
# constants fitted there. A hold moves with the setup of its own point
# instead.
proc tardy::constraint::start_later {results first corner key kit} {
    lassign $key kind edge enable data
    lassign [kit_position $key $kit] i j
    set base [dict get $results [list $first {*}$key]]
    set prior [dict get $base model]
    set shifts {}
    set delays {}
    foreach neighbour [before $key $kit] {
        set own [dict get $results [list $corner {*}$neighbour]]
        set theirs [dict get $results [list $first {*}$neighbour]]
        lappend shifts [expr {[dict get $own value] - [dict get $theirs value]}]
        foreach name {delay_pass delay_fail} {
            if {[dict exists $own model $name] && [dict exists $theirs model $name]} {
                dict lappend delays $name [expr {[dict get $own model $name] - [dict get $theirs model $name]}]
            }
        }
    }
    dict for {name moves} $delays {
        if {[dict exists $prior $name]} {
            dict set prior $name [expr {[dict get $prior $name] + [tcl::mathop::+ {*}$moves] / [llength $moves]}]
        }
    }
    set tau [corner_tau $results $corner]
    if {$tau ne ""} {
        dict set prior tau $tau
    }
    set value [dict get $base value]
    set diagonal [kit_key $kind $edge [expr {$i - 1}] [expr {$j - 1}] $kit]
    if {$kind eq "hold_falling"} {
        set value [expr {$value + [value_of $results $first setup_falling $edge $enable $data] \
            - [value_of $results $corner setup_falling $edge $enable $data]}]
    } elseif {[llength $shifts] == 2 && $diagonal ne "" && [dict exists $results [list $corner {*}$diagonal]]} {

        # The difference between the corners taken on the plane of three
        # neighbours
        set across [expr {[dict get $results [list $corner {*}$diagonal] value] - [dict get $results [list $first {*}$diagonal] value]}]
        set value [expr {$value + [lindex $shifts 0] + [lindex $shifts 1] - $across}]
    } elseif {[llength $shifts] > 0} {
        set value [expr {$value + [tcl::mathop::+ {*}$shifts] / [llength $shifts]}]
    }
    if {$kind eq "min_pulse_width"} {
        return [search_guess [expr {max($value, 0.0)}] $prior 0.0]
    }
    return [search_guess $value $prior]
}

# Keys of the grid points of the cell of the given axes that holds a
# point, along the enable slew alone for a pulse width
proc tardy::constraint::cell_keys {key axes} {
    lassign $key kind edge enable data
    lassign $axes related constrained
    set i [tardy::refine::interval $related $enable]
    set datas [list $data]
    if {$kind ne "min_pulse_width"} {
        set j [tardy::refine::interval $constrained $data]
        set datas [lrange $constrained $j $j+1]
    }
    set keys {}
    foreach near_enable [lrange $related $i $i+1] {
        foreach near_data $datas {
            lappend keys [list $kind $edge $near_enable $near_data]
        }
    }
    return $keys
}

# One searched table of a corner read at a point by bilinear
# interpolation over the grid of the given axes. A pulse width is read
# along the enable slew at the fastest data slew.
proc tardy::constraint::table_value {results corner kind edge axes enable data} {
    lassign $axes related constrained
    if {$kind eq "min_pulse_width"} {
        set first [lindex $constrained 0]
        set rows [lmap near $related {
            set value [value_of $results $corner $kind $edge $near $first]
            list $value $value
        }]
        return [tardy::refine::interpolate $related {0.0 1.0} $rows $enable 0.0]
    }
    set rows [lmap near_enable $related {
        lmap near_data $constrained {value_of $results $corner $kind $edge $near_enable $near_data}
    }]
    return [tardy::refine::interpolate $related $constrained $rows $enable $data]
}

# Where a search off the kit's grid starts: one probe where the finished
# grid of the given axes places it. At the first corner that is the
# interpolated table, and a hold lies past the setup of its own point by
# the interpolated margin of hold and setup. A later corner moves the
# first corner's value by the interpolated difference between the
# corners, and a hold moves with the setup of its own point. A hold
# whose point has no setup is placed as any other table.
proc tardy::constraint::start_between {results first corner key axes} {
    lassign $key kind edge enable data
    set setup_first [list $first setup_falling $edge $enable $data]
    set setup_own [list $corner setup_falling $edge $enable $data]
    set alone [expr {$kind eq "hold_falling" && !([dict exists $results $setup_first] && [dict exists $results $setup_own])}]
    if {$corner eq $first} {
        set prior [neighbour_prior $results $corner [cell_keys $key $axes]]
        if {$kind eq "hold_falling" && !$alone} {
            set capture [expr {-[value_of $results $corner setup_falling $edge $enable $data]}]
            set margin [expr {[table_value $results $corner hold_falling $edge $axes $enable $data] \
                + [table_value $results $corner setup_falling $edge $axes $enable $data]}]
            set value [expr {max($capture, $capture + $margin)}]
        } else {
            set value [table_value $results $corner $kind $edge $axes $enable $data]
        }
    } else {
        set base [dict get $results [list $first {*}$key]]
        set prior [dict get $base model]
        if {$kind eq "hold_falling" && !$alone} {
            set value [expr {[dict get $base value] + [value_of $results $first setup_falling $edge $enable $data] \
                - [value_of $results $corner setup_falling $edge $enable $data]}]
        } else {
            set value [expr {[dict get $base value] + [table_value $results $corner $kind $edge $axes $enable $data] \
                - [table_value $results $first $kind $edge $axes $enable $data]}]
        }
    }
    set tau [corner_tau $results $corner]
    if {$tau ne ""} {
        dict set prior tau $tau
    }
    if {$kind eq "min_pulse_width"} {
        return [search_guess [expr {max($value, 0.0)}] $prior 0.0]
    }
    return [search_guess $value $prior]
}

# ------------------------------------------------------------------
# Refinement
# ------------------------------------------------------------------

# Runs the searches of the given keys on every corner to their end.
# A search of a later corner starts from the same point of the first
# corner, and within a corner a kit grid point starts once its kit
# neighbours have finished. A point off the kit's grid starts from the
# finished grid of the given axes. results, counts and references are
# the caller's, and rounds counts the rounds of every call.
proc tardy::constraint::search_points {context keys axes results_name counts_name references_name rounds_name} {
    variable most_runs
    variable progress_rounds
    upvar 1 $results_name results $counts_name counts $references_name references $rounds_name rounds
    dict with context {}
    lassign $kit related constrained
    set waiting {}
    set scheduled {}
    foreach corner $order {
        foreach key $keys {
            lappend waiting [list $corner {*}$key]
            dict set scheduled [list $corner {*}$key] 1
        }
    }
    set searches {}
    set limit [expr {[llength $waiting] * ($most_runs + 2)}]
    for {set taken 0} {[llength $waiting] + [dict size $searches] > 0} {incr taken} {
        if {$taken >= $limit} {
            tardy::fail "$cell: constraint searches did not end within $limit rounds"
        }

        # Start every search whose neighbours, and at a later corner the
        # same point of the first, have finished
        set still {}
        foreach item $waiting {
            set corner [lindex $item 0]
            set key [lrange $item 1 end]
            set ready 1
            set needed [lmap neighbour [needs $key $kit] {list $corner {*}$neighbour}]
            if {$corner ne $first} {
                lappend needed [list $first {*}$key]
            }

            # A search from a committed value needs no other
            if {[dict exists $context committed]} {
                set needed {}
            }
            # A search waits only for those of this call
            foreach other $needed {
                if {![dict exists $results $other] && [dict exists $scheduled $other]} {
                    set ready 0
                }
            }
            if {!$ready} {
                lappend still $item
            } elseif {[dict exists $context committed]} {
                dict set searches $item [start_committed [dict get $context committed] $corner $key]
            } elseif {[kit_position $key $kit] eq ""} {
                dict set searches $item [start_between $results $first $corner $key $axes]
            } elseif {$corner eq $first} {
                dict set searches $item [start_first $results $corner $key $kit]
            } else {
                dict set searches $item [start_later $results $first $corner $key $kit]
            }
        }
        set waiting $still
        if {[dict size $searches] == 0} {
            tardy::fail "$cell: constraint searches wait on one another"
        }

        set searches [step $cell $netlists $searches $related $constrained $load $thresholds $degradation references]
        incr rounds

        # Finished searches
        dict for {item search} $searches {
            lassign $item corner kind edge enable data
            if {[dict get $search status] eq "active"} {
                continue
            }
            set what "$cell $corner $kind $edge at enable slew $enable ns, data slew $data ns"
            set value [result $search $what]
            dict set results $item [dict create value $value failing [dict get $search low] runs [dict get $search runs] \
                fallback [expr {[dict exists $search fallback] ? 1 : 0}] start [dict get $search start] model [fit $search] \
                reference [expr {[dict exists $search reference] ? [dict get $search reference] : ""}]]
            dict incr counts $corner,searches
            dict incr counts $corner,runs [dict get $search runs]
            dict incr counts $corner,fallbacks [dict get $results $item fallback]
            dict unset searches $item
        }

        # Progress, counting the runs of searches still active
        if {$rounds % $progress_rounds == 0 && [llength $waiting] + [dict size $searches] > 0} {
            set runs 0
            foreach corner $order {
                if {[dict exists $counts $corner,runs]} {
                    incr runs [dict get $counts $corner,runs]
                }
            }
            dict for {item search} $searches {
                incr runs [dict get $search runs]
            }
            tardy::say [format "constraints: %s: round %d, searches done %d of %d so far, runs %d so far" \
                $cell $rounds [dict size $results] [expr {[dict size $results] + [llength $waiting] + [dict size $searches]}] $runs]
        }
    }
}

# Error of every probe of the given cells against the tables of the
# given corners, as a share of the bound of 5% of the simulated value or
# 2 ps. Returns the worst share at each probe point, keyed {enable data},
# and by corner and table the probes and the worst probe with its point,
# its simulated value and the table less that value. A pulse width is
# judged as written, the larger of its two levels, on the sides along
# the enable slew at the fastest data slew.
proc tardy::constraint::probe_errors {results corners axes cells} {
    lassign $axes related constrained
    set first [lindex $constrained 0]
    set worst {}
    set tables {}
    foreach probe [tardy::refine::probes $cells] {
        set enable [dict get $probe slew]
        set data [dict get $probe load]
        dict set worst [list $enable $data] 0.0
        foreach corner $corners {
            set checks {}
            foreach kind {setup_falling hold_falling} {
                foreach edge {rise fall} {
                    lappend checks "$kind ${edge}_constraint" [value_of $results $corner $kind $edge $enable $data] \
                        [table_value $results $corner $kind $edge $axes $enable $data]
                }
            }
            if {$data == $first && [lsearch -exact -real $related $enable] < 0} {
                set written [lmap near $related {pulse_width $results $corner $near $first}]
                lappend checks "min_pulse_width rise_constraint" [pulse_width $results $corner $enable $first] \
                    [tardy::refine::interpolate $related {0.0 1.0} [lmap value $written {list $value $value}] $enable 0.0]
            }
            foreach {table simulated interpolated} $checks {
                set ratio [tardy::refine::error_ratio $simulated $interpolated]
                if {$ratio > [dict get $worst [list $enable $data]]} {
                    dict set worst [list $enable $data] $ratio
                }
                set entry [list $corner $table]
                set count [expr {[dict exists $tables $entry] ? [dict get $tables $entry probes] + 1 : 1}]
                if {![dict exists $tables $entry] || $ratio > [dict get $tables $entry worst]} {
                    dict set tables $entry [dict create worst $ratio difference [expr {$interpolated - $simulated}] \
                        enable $enable data $data simulated $simulated]
                }
                dict set tables $entry probes $count
            }
        }
    }
    return [list $worst $tables]
}

# The written pulse width at one enable slew, the larger of both levels
proc tardy::constraint::pulse_width {results corner enable data} {
    return [expr {max([value_of $results $corner min_pulse_width rise $enable $data], \
        [value_of $results $corner min_pulse_width fall $enable $data])}]
}

# The constraint tables of a latch in a committed Liberty sample, in
# seconds, as the tables of one corner give them
proc tardy::constraint::committed {path cell} {
    if {![file exists $path]} {
        tardy::fail "$cell: the committed sample $path is missing; write it with make samples from a make run"
    }
    set text [tardy::read_file $path]
    if {![regexp {time_unit\s*:\s*"1ns"} $text]} {
        tardy::fail "$path: the time unit is not 1ns"
    }
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        tardy::fail "$path holds no cell $cell"
    }
    set body [string range $text $start [tardy::kit::close_brace $text [string first "\{" $text $start]]]
    lassign [tardy::cells::latch_arcs $cell] data_arc enable_arc
    set data [dict get $data_arc pin]
    set enable [dict get $enable_arc pin]
    set indices {}
    set tables {}
    foreach kind {setup_falling hold_falling min_pulse_width} {
        foreach edge [expr {$kind eq "min_pulse_width" ? "rise" : "rise fall"}] {
            set pin [expr {$kind eq "min_pulse_width" ? $enable : $data}]
            lassign [tardy::kit::constraint_table $cell $pin $enable $kind ${edge}_constraint $body $path] related constrained rows
            set rows [lmap row $rows {lmap value $row {expr {$value * 1e-9}}}]
            if {$kind eq "min_pulse_width"} {
                set rows [lindex $rows 0]
            }
            set index [list [lmap value $related {expr {double($value)}}] [lmap value $constrained {expr {double($value)}}]]
            foreach axis $index {
                if {$axis ne [lsort -real -unique $axis]} {
                    tardy::fail "$path: the index of $cell $kind ${edge}_constraint does not ascend"
                }
            }
            dict set indices $kind $edge $index
            dict set tables $kind $edge $rows
        }
    }
    return [dict create indices $indices tables $tables]
}

# Where a search starts from a committed table: a setup or hold brackets
# the committed value from one resolution below it, so that one failing
# and one passing run end the search where the value still holds. A pulse width
# starts with one probe at the committed value, the larger of its two
# levels.
proc tardy::constraint::start_committed {committed corner key} {
    variable committed_below
    lassign $key kind edge enable data
    set table [dict get $committed $corner]
    if {$kind eq "min_pulse_width"} {
        set i [lsearch -exact -real [lindex [dict get $table indices min_pulse_width rise] 0] $enable]
        return [search_guess [lindex [dict get $table tables min_pulse_width rise] $i] {} 0.0]
    }
    lassign [dict get $table indices $kind $edge] related constrained
    set i [lsearch -exact -real $related $enable]
    set j [lsearch -exact -real $constrained $data]
    set value [lindex [dict get $table tables $kind $edge] $i $j]
    set search [dict replace [search_new [expr {$value - $committed_below}] $value] start committed]
    dict set search near 1
    return $search
}

# Searches of every table on every corner, with one grid refined in
# rounds as the delay grids are. The kit's grid is searched first, then
# the midpoint of every side and the centre of every cell. A probe past
# the bound on a corner that refines adds its values, at most two per
# axis and round, and the new cells inside a cell that held such a probe
# are probed in the next round. A corner that takes its grid searches
# every point alongside and adds nothing. tt_extracted, or the first
# corner, is searched first, and a search of another corner starts from
# the same point there.
proc tardy::constraint::run {cell corners thresholds {committed {}}} {
    variable add_threshold
    set kit [grid $cell]
    set degradation [degradation $cell]
    set load [expr {[lindex [lindex [tardy::kit::grid $cell] 1] 0] * 1e-12}]
    set netlists {}
    foreach corner $corners {
        dict set netlists $corner [tardy::netlists::path $corner $cell]
    }
    set first [expr {"tt_extracted" in $corners ? "tt_extracted" : [lindex $corners 0]}]
    set order [concat [list $first] [lsearch -all -inline -not -exact $corners $first]]
    set refining [lmap corner $order {
        if {[tardy::configuration::corner $corner grid] ne "refine"} continue
        set corner
    }]
    if {[llength $refining] == 0} {
        tardy::fail "$cell: none of the corners [join $corners {, }] refines the constraint grid"
    }
    set context [dict create cell $cell netlists $netlists order $order first $first kit $kit \
        load $load thresholds $thresholds degradation $degradation]

    set results {}
    set counts {}
    set references {}
    set rounds 0

    # Committed grids are searched from their values and not refined
    if {[dict size $committed] > 0} {
        set indices ""
        foreach corner $order {
            if {![dict exists $committed $corner]} {
                tardy::fail "$cell: no committed constraint tables at $corner"
            }
            if {$indices eq ""} {
                set indices [dict get $committed $corner indices]
            } elseif {[dict get $committed $corner indices] ne $indices} {
                tardy::fail "$cell: the committed constraint grids of $corner differ from those of $first"
            }
        }
        dict set context committed $committed
        set keys {}
        dict for {kind edges} $indices {
            dict for {edge index} $edges {
                lassign $index enables datas
                foreach enable $enables {
                    if {$kind eq "min_pulse_width"} {
                        foreach level {rise fall} {
                            lappend keys [list $kind $level $enable [lindex $kit 1 0]]
                        }
                        continue
                    }
                    foreach data $datas {
                        lappend keys [list $kind $edge $enable $data]
                    }
                }
            }
        }
        search_points $context $keys $kit results counts references rounds
        report_counts $cell $order $counts $references
        lassign [union_axes $indices] related constrained
        return [dict create related $related constrained $constrained indices $indices kit $kit results $results \
            degradation $degradation history {} left {}]
    }

    set searched {}
    set state [tardy::refine::start {*}$kit]
    set previous $kit
    while {![dict get $state finished]} {
        set axes [list [dict get $state slews] [dict get $state loads]]

        # New grid points from the last grid, then the probes of the new
        # cells from this one
        set points {}
        foreach point [tardy::refine::grid_points {*}$axes] {
            if {![dict exists $searched $point]} {
                lappend points $point
                dict set searched $point 1
            }
        }
        search_points $context [points_keys $points [lindex $kit 1 0]] $previous results counts references rounds
        set probes {}
        foreach probe [tardy::refine::probes [dict get $state fresh]] {
            set point [list [dict get $probe slew] [dict get $probe load]]
            if {![dict exists $searched $point]} {
                lappend probes $point
                dict set searched $point 1
            }
        }
        search_points $context [points_keys $probes [lindex $kit 1 0]] $axes results counts references rounds

        lassign [probe_errors $results $refining $axes [tardy::refine::probed_cells $state]] worst
        set state [tardy::refine::advance $state $worst $add_threshold]
        set last [lindex [dict get $state history] end]
        tardy::say [format "constraints: %s round %d: %d new probes, %d past the bound, worst %.3f; enable +{%s} ns, data +{%s} ns" \
            $cell [dict get $last round] [dict get $last probes] [dict get $last above] [dict get $last worst] \
            [join [dict get $last slews]] [join [dict get $last loads]]]
        set previous $axes
    }

    # Each table is written on the values of the refined grid that a
    # greedy choice needs to hold every searched point of it within the
    # bound, and judged there
    set axes [list [dict get $state slews] [dict get $state loads]]
    set samples [samples_of $results]
    set indices [written_indices $samples $order $axes $kit]

    # A table that still misses gains, once, the slews of its worst point
    # that its index lacks, with the new points and the probes of its new
    # cells searched on every corner
    foreach {kind edge} {setup_falling rise setup_falling fall hold_falling rise hold_falling fall min_pulse_width rise} {
        set old [dict get $indices $kind $edge]
        set worst ""
        dict for {corner figures} [index_errors $samples $order $kind $edge {*}$old] {
            if {[dict get $figures worst] > 1.0 && ($worst eq "" || [dict get $figures worst] > [dict get $worst worst])} {
                set worst $figures
            }
        }
        if {$worst eq ""} {
            continue
        }
        lassign $old related constrained
        set related [lsort -real -unique [concat $related [dict get $worst enable]]]
        if {$kind ne "min_pulse_width"} {
            set constrained [lsort -real -unique [concat $constrained [dict get $worst data]]]
        }
        set new [list $related $constrained]
        tardy::say [format "constraints: %s %s %s_constraint misses by %.3f of the bound at %s ns, %s ns; enable {%s} ns, data {%s} ns" \
            $cell $kind $edge [dict get $worst worst] [dict get $worst enable] [dict get $worst data] [join $related] [join $constrained]]
        set data_axis [expr {$kind eq "min_pulse_width" ? [lindex $kit 1] : ""}]
        search_points $context [table_keys $results $first [lindex $kit 1 0] $kind $edge [table_points $new $kind]] \
            [list [lindex $old 0] [expr {$data_axis ne "" ? $data_axis : [lindex $old 1]}]] results counts references rounds
        set probes [table_points $new $kind [new_cells $old $new $kind]]
        search_points $context [table_keys $results $first [lindex $kit 1 0] $kind $edge $probes] \
            [list $related [expr {$data_axis ne "" ? $data_axis : $constrained}]] results counts references rounds
        dict set indices $kind $edge $new
        set samples [samples_of $results]
    }
    set left {}
    dict for {kind edges} $indices {
        dict for {edge index} $edges {
            dict for {corner figures} [index_errors $samples $order $kind $edge {*}$index] {
                dict set left [list $corner "$kind ${edge}_constraint"] $figures
            }
        }
    }
    report_counts $cell $order $counts $references
    return [dict create related [lindex $axes 0] constrained [lindex $axes 1] indices $indices kit $kit results $results \
        degradation $degradation history [dict get $state history] left $left]
}

proc tardy::constraint::report_counts {cell corners counts references} {
    foreach corner $corners {
        set shared [llength [lsearch -all -index 0 [dict keys $references] $corner]]
        tardy::say [format "constraints: %s %s: searches %d, runs %d (%d of them references), fallbacks to the wide bracket %d" \
            $cell $corner [dict get $counts $corner,searches] [dict get $counts $corner,runs] $shared [dict get $counts $corner,fallbacks]]
    }
}

# Constraint tables of one corner in seconds: setup and hold by edge with
# rows by enable slew and columns by data slew, and the pulse width by
# enable slew, the larger of writing either level
proc tardy::constraint::tables {found corner} {
    set results [dict get $found results]
    set first [lindex [dict get $found kit] 1 0]
    set tables {}
    foreach kind {setup_falling hold_falling} {
        foreach edge {rise fall} {
            lassign [dict get $found indices $kind $edge] related constrained
            dict set tables $kind $edge [lmap enable $related {
                lmap data $constrained {value_of $results $corner $kind $edge $enable $data}
            }]
        }
    }
    lassign [dict get $found indices min_pulse_width rise] related
    dict set tables min_pulse_width rise [lmap enable $related {pulse_width $results $corner $enable $first}]
    lassign [union_axes [dict get $found indices]] related constrained
    return [dict create related $related constrained $constrained indices [dict get $found indices] tables $tables \
        degradation [dict get $found degradation]]
}

# Index {related constrained} of one written table, its own where the
# tables carry one, else the grid that every table shares
proc tardy::constraint::table_index {found kind edge} {
    if {[dict exists $found indices $kind $edge]} {
        return [dict get $found indices $kind $edge]
    }
    if {$kind eq "min_pulse_width"} {
        return [list [dict get $found related] {}]
    }
    return [list [dict get $found related] [dict get $found constrained]]
}

# Every enable and data slew of a set of table indices, ascending
proc tardy::constraint::union_axes {indices} {
    set related {}
    set constrained {}
    dict for {kind edges} $indices {
        dict for {edge index} $edges {
            lappend related {*}[lindex $index 0]
            lappend constrained {*}[lindex $index 1]
        }
    }
    return [list [lsort -real -unique $related] [lsort -real -unique $constrained]]
}

# ------------------------------------------------------------------
# Written grids
# ------------------------------------------------------------------

# Searched values of every table by corner, kind and edge, as a list of
# {enable data value}. The pulse width is kept as written, the larger of
# its two levels, under the edge rise.
proc tardy::constraint::samples_of {results} {
    set samples {}
    dict for {key figures} $results {
        lassign $key corner kind edge enable data
        if {$kind eq "min_pulse_width"} {
            if {$edge ne "rise"} {
                continue
            }
            set value [pulse_width $results $corner $enable $data]
        } else {
            set value [dict get $figures value]
        }
        dict lappend samples [list $corner $kind $edge] [list $enable $data $value]
    }
    return $samples
}

# Error of one table on an index at every searched point off it, by
# corner, as the probes and the worst share of the bound of 5% of the
# searched value or 2 ps, with its point, its searched value and the
# table less that value. A pulse width is read along the enable slew.
proc tardy::constraint::index_errors {samples corners kind edge related constrained} {
    set errors {}
    foreach corner $corners {
        set grid {}
        foreach sample [dict get $samples [list $corner $kind $edge]] {
            lassign $sample enable data value
            dict set grid [list $enable $data] $value
        }
        set first [lindex [lindex [dict get $samples [list $corner $kind $edge]] 0] 1]
        if {$kind eq "min_pulse_width"} {
            set row [lmap enable $related {
                if {![dict exists $grid [list $enable $first]]} {
                    tardy::fail "$corner $kind has no search at enable slew $enable ns"
                }
                set value [dict get $grid [list $enable $first]]
                list $value $value
            }]
        } else {
            set rows [lmap enable $related {
                lmap data $constrained {
                    if {![dict exists $grid [list $enable $data]]} {
                        tardy::fail "$corner $kind $edge has no search at enable slew $enable ns, data slew $data ns"
                    }
                    dict get $grid [list $enable $data]
                }
            }]
        }
        set figures [dict create probes 0 worst 0.0 difference 0.0 enable "" data "" simulated 0.0]
        dict for {point value} $grid {
            lassign $point enable data
            set on_enable [expr {[lsearch -exact -real $related $enable] >= 0}]
            if {$kind eq "min_pulse_width"} {
                if {$on_enable} {
                    continue
                }
                set table [tardy::refine::interpolate $related {0.0 1.0} $row $enable 0.0]
            } else {
                if {$on_enable && [lsearch -exact -real $constrained $data] >= 0} {
                    continue
                }
                set table [tardy::refine::interpolate $related $constrained $rows $enable $data]
            }
            set share [tardy::refine::error_ratio $value $table]
            dict incr figures probes
            if {[dict get $figures enable] eq "" || $share > [dict get $figures worst]} {
                set figures [dict replace $figures worst $share difference [expr {$table - $value}] \
                    enable $enable data $data simulated $value]
            }
        }
        dict set errors $corner $figures
    }
    return $errors
}

# Grid points of one table's index, or with cells given the probes of
# those cells: side midpoints and centres, and for a pulse width the
# midpoints of its enable intervals
proc tardy::constraint::table_points {index kind {cells ""}} {
    lassign $index related constrained
    if {$cells eq ""} {
        if {$kind eq "min_pulse_width"} {
            return [lmap enable $related {list $enable ""}]
        }
        return [tardy::refine::grid_points $related $constrained]
    }
    if {$kind eq "min_pulse_width"} {
        return [lmap cell $cells {list [tardy::refine::midpoint {*}[lrange $cell 0 1]] ""}]
    }
    return [lmap probe [tardy::refine::probes $cells] {list [dict get $probe slew] [dict get $probe load]}]
}

# Cells of a new index that the old one did not have, as {low high} of
# the enable slew alone for a pulse width
proc tardy::constraint::new_cells {old new kind} {
    if {$kind ne "min_pulse_width"} {
        return [tardy::refine::new_cells {*}$old {*}$new]
    }
    set cells {}
    foreach low [lrange [lindex $new 0] 0 end-1] high [lrange [lindex $new 0] 1 end] {
        set i [lsearch -exact -real [lindex $old 0] $low]
        if {$i < 0 || [lindex $old 0 $i+1] != $high} {
            lappend cells [list $low $high]
        }
    }
    return $cells
}

# Searches of one table at the given points that have not run, a pulse
# width at the fastest data slew for both levels
proc tardy::constraint::table_keys {results first first_data kind edge points} {
    set keys {}
    foreach point $points {
        lassign $point enable data
        foreach level [expr {$kind eq "min_pulse_width" ? {rise fall} : [list $edge]}] {
            set key [list $kind $level $enable [expr {$kind eq "min_pulse_width" ? $first_data : $data}]]
            if {![dict exists $results [list $first {*}$key]] && $key ni $keys} {
                lappend keys $key
            }
        }
    }
    return $keys
}

# Worst share of the bound of one table on an index over every corner
proc tardy::constraint::index_worst {samples corners kind edge related constrained} {
    set worst 0.0
    dict for {corner figures} [index_errors $samples $corners $kind $edge $related $constrained] {
        set worst [expr {max($worst, [dict get $figures worst])}]
    }
    return $worst
}

# The index of each table: from the kit's index values, the value of the
# refined grid whose addition lowers the worst error of the table most
# is added, one at a time, until every searched point of every corner
# lies within the bound or no value is left. Enable slews are tried
# before data slews and lower values first, and only a lower error
# displaces an earlier choice. The pulse width takes enable slews only.
proc tardy::constraint::written_indices {samples corners axes kit} {
    set indices {}
    foreach {kind edge} {setup_falling rise setup_falling fall hold_falling rise hold_falling fall min_pulse_width rise} {
        set related [lindex $kit 0]
        set constrained [expr {$kind eq "min_pulse_width" ? {} : [lindex $kit 1]}]
        set worst [index_worst $samples $corners $kind $edge $related $constrained]
        while {$worst > 1.0} {
            set best ""
            foreach enable [lindex $axes 0] {
                if {[lsearch -exact -real $related $enable] >= 0} {
                    continue
                }
                set trial [index_worst $samples $corners $kind $edge [lsort -real [concat $related $enable]] $constrained]
                if {$best eq "" || $trial < [lindex $best 0]} {
                    set best [list $trial enable $enable]
                }
            }
            if {$kind ne "min_pulse_width"} {
                foreach data [lindex $axes 1] {
                    if {[lsearch -exact -real $constrained $data] >= 0} {
                        continue
                    }
                    set trial [index_worst $samples $corners $kind $edge $related [lsort -real [concat $constrained $data]]]
                    if {$best eq "" || $trial < [lindex $best 0]} {
                        set best [list $trial data $data]
                    }
                }
            }
            if {$best eq ""} {
                break
            }
            lassign $best worst axis value
            if {$axis eq "enable"} {
                set related [lsort -real [concat $related $value]]
            } else {
                set constrained [lsort -real [concat $constrained $value]]
            }
        }
        dict set indices $kind $edge [list $related $constrained]
    }
    return $indices
}

# A written table of setup or hold in seconds read at the given enable
# and data slews, each of which must be an index value of the table, as
# the kit's grid is of every refined one
proc tardy::constraint::at_values {found kind edge related constrained} {
    lassign [table_index $found $kind $edge] own_related own_constrained
    set table [dict get $found tables $kind $edge]
    if {[llength $table] != [llength $own_related] || [llength [lsort -unique [lmap row $table {llength $row}]]] != 1
            || [llength [lindex $table 0]] != [llength $own_constrained]} {
        tardy::fail "$kind ${edge}_constraint does not fit its index of [llength $own_related] by [llength $own_constrained]"
    }
    return [lmap enable $related {
        set i [lsearch -exact -real $own_related $enable]
        lmap data $constrained {
            set j [lsearch -exact -real $own_constrained $data]
            if {$i < 0 || $j < 0} {
                tardy::fail "$kind ${edge}_constraint has no index value at enable slew $enable ns, data slew $data ns"
            }
            lindex $table $i $j
        }
    }]
}

# ------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------

# Sources of one lone transient of a setup, hold or pulse width, as a
# dict of the enable and data source texts, the stop time, the level
# that a pass must store (check), the input crossing that a delay is
# taken from (input), the last crossing of the closing enable edge
# (closing) and the start of every ramp (starts). The first ramp starts
# at the lone lead. The closing edge of a setup is placed behind the
# longer of the leads of its value and of its reference run, so that a
# lone setup and its reference close at the same time.
proc tardy::constraint::lone_stimulus {kind edge enable_slew data_slew value thresholds} {
    variable lone_lead
    set vdd [tardy::kit::get vdd]
    set number tardy::deck::number
    set enable_ramp [tardy::characterise::ramp $enable_slew $thresholds]
    set data_ramp [tardy::characterise::ramp $data_slew $thresholds]
    set enable_lead [to_threshold $enable_ramp fall $thresholds]
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] old new
    switch -- $kind {
        setup_falling - hold_falling {
            set data_lead [to_threshold $data_ramp $edge $thresholds]
            set offset [expr {$kind eq "setup_falling" ? -$value : $value}]
            set lead [expr {max($enable_lead, $data_lead - $offset)}]
            if {$kind eq "setup_falling"} {
                set lead [expr {max($lead, $data_lead + [reference_value $kind $enable_slew $data_slew $thresholds])}]
            }
            set closing [expr {$lone_lead + $lead}]
            set enable_start [expr {$closing - $enable_lead}]
            set data_start [expr {$closing + $offset - $data_lead}]
            set stop [expr {max($enable_start + $enable_ramp, $data_start + $data_ramp) + 4e-9}]
            set enable_wave "pulse($vdd 0 [$number $enable_start] [$number $enable_ramp] [$number $enable_ramp] [$number [expr {10 * $stop}]] [$number [expr {20 * $stop}]])"
            set data_wave "pulse($old $new [$number $data_start] [$number $data_ramp] [$number $data_ramp] [$number [expr {10 * $stop}]] [$number [expr {20 * $stop}]])"
            set check [expr {$kind eq "setup_falling" ? $new : $old}]
            set input [expr {$closing + $offset}]
            set starts [list $enable_start $data_start]
        }
        min_pulse_width {

            # Closed at the lone lead, data moved 0.5 ns after the closing
            # ramp, and the pulse opened a lone lead after the data ramp,
            # crossing its rising threshold at input
            set rise_lead [to_threshold $enable_ramp rise $thresholds]
            set data_start [expr {$lone_lead + $enable_ramp + 0.5e-9}]
            set opening [expr {$data_start + $data_ramp + $lone_lead}]
            set input [expr {$opening + $rise_lead}]
            set shutting [expr {$input + $value - $enable_lead}]
            set points [list 0 $vdd $lone_lead $vdd [expr {$lone_lead + $enable_ramp}] 0 $opening 0]
            if {$shutting >= $opening + $enable_ramp} {
                lappend points [expr {$opening + $enable_ramp}] $vdd $shutting $vdd
            } else {
                set apex [expr {($opening + $shutting + $enable_ramp) / 2.0}]
                lappend points $apex [expr {$vdd * ($apex - $opening) / $enable_ramp}]
            }
            lappend points [expr {$shutting + $enable_ramp}] 0
            set stop [expr {$shutting + $enable_ramp + 4e-9}]
            set enable_wave "pwl([join [lmap point $points {$number $point}] { }])"
            set data_wave "pwl(0 $old [$number $data_start] $old [$number [expr {$data_start + $data_ramp}]] $new)"
            set check $new
            set closing [expr {$shutting + $enable_lead}]
            set starts [list $lone_lead $data_start $opening $shutting]
        }
        default {
            tardy::fail "a lone check takes setup_falling, hold_falling or min_pulse_width, not $kind"
        }
    }
    return [dict create enable $enable_wave data $data_wave stop $stop check $check input $input closing $closing starts $starts]
}

# Pool job of one lone transient, from a deck of its own, so that no
# deck or cache entry of the search serves it, with the level that a
# pass must store and the input crossing
proc tardy::constraint::lone_job {cell netlist kind edge enable_slew data_slew value thresholds {load 0.5e-15}} {
    variable step
    set number tardy::deck::number
    set parsed [tardy::netlist::read $netlist]
    set latch [tardy::cells::latch_arcs $cell]
    set stimulus [lone_stimulus $kind $edge $enable_slew $data_slew $value $thresholds]
    set stop [dict get $stimulus stop]
    set output [dict get [lindex $latch 0] output]
    set deck [tardy::deck::fill latch_check [dict create \
        CELL $cell KIND $kind EDGE $edge VALUE [$number $value] \
        HEADER [tardy::deck::header] NETLIST [tardy::deck::path $netlist] \
        SUPPLIES [tardy::characterise::supplies_text $parsed] \
        ENABLE [dict get [lindex $latch 1] pin] DATA [dict get [lindex $latch 0] pin] OUTPUT $output \
        ENABLE_WAVE [dict get $stimulus enable] DATA_WAVE [dict get $stimulus data] LOAD [$number $load] \
        INSTANCE [tardy::deck::instance $parsed] STOP [$number $stop] STEP [$number $step] \
        MEASURE [measure_text $output [dict get $stimulus check] $stop $thresholds tardy_lone]]]
    return [dict create job [dict create name "$cell.lone.$kind.$edge" deck $deck points 1 reads [list $netlist]] \
        check [dict get $stimulus check] input [dict get $stimulus input]]
}

# Levels {final lowest highest crossing} of a finished lone transient,
# from its one line of six figures
proc tardy::constraint::lone_levels {folder} {
    set deck [file join $folder deck.sp]
    set lines [lsearch -all -inline -regexp [split [tardy::pool::log_text $folder] \n] {^tardy_lone(\s|$)}]
    if {[llength $lines] == 0} {
        tardy::fail "$deck: no output level"
    }
    set words [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $lines] > 1 || [llength $words] != 7} {
        tardy::fail "$deck: garbled output level line: [join $lines { / }]"
    }
    return [lmap level [lrange $words 1 4] {tardy::measured $level "$deck output level"}]
}

# Levels, check level and input crossing of one lone transient
proc tardy::constraint::lone_check {cell netlist kind edge enable_slew data_slew value thresholds {load 0.5e-15}} {
    set lone [lone_job $cell $netlist $kind $edge $enable_slew $data_slew $value $thresholds $load]
    set folder [lindex [tardy::pool::run [list [dict get $lone job]]] 0]
    return [dict create levels [lone_levels $folder] check [dict get $lone check] input [dict get $lone input]]
}

# Delay of a lone reference run from its input crossing
proc tardy::constraint::lone_reference {cell kind edge far} {
    set crossing [lindex [dict get $far levels] 3]
    if {!($crossing > [dict get $far input])} {
        tardy::fail "$cell $kind $edge: the lone reference run did not switch the output"
    }
    return [expr {$crossing - [dict get $far input]}]
}

# The measure of a lone check at a value against the lone reference run
# of the same slews, as measure gives it
proc tardy::constraint::lone_measure {cell netlist kind edge enable_slew data_slew value thresholds {load 0.5e-15}} {
    set reference 1.0
    if {$kind ne "hold_falling"} {
        set far [lone_check $cell $netlist $kind $edge $enable_slew $data_slew \
            [reference_value $kind $enable_slew $data_slew $thresholds] $thresholds $load]
        set reference [lone_reference $cell $kind $edge $far]
    }
    set lone [lone_check $cell $netlist $kind $edge $enable_slew $data_slew $value $thresholds $load]
    return [dict replace [measure $kind [dict get $lone levels] [dict get $lone check] [dict get $lone input] $reference [degradation $cell]] \
        reference $reference levels [dict get $lone levels]]
}
