# ==========================================================================
# constraint.tcl  Latch setup, hold and pulse width searches
# ==========================================================================

namespace eval tardy::constraint {
    # Start brackets. The wide bracket is 6.4 ns, the fallback of every
    # start that misses. The first search of a table brackets 400 ps
    # either side of zero. A hold brackets 60 ps past its capture point,
    # or 10 ps either side of where its neighbours' margins place it. A
    # guess that stays on one side steps out by 100, 200 and 400 ps.
    variable wide          {-3.2e-9 3.2e-9}
    variable pulse_wide    {0 6.4e-9}
    variable near          50e-12
    variable first_half    400e-12
    variable hold_reach    60e-12
    variable hold_half     10e-12

    # A search ends on a bracket no wider than the resolution whose two
    # ends ran at the fine step, which takes over once the estimate is
    # within the switch distance. The final pair sits either side of the
    # estimate, its passing end further out, so that the written value
    # clears the boundary of a lone check by a little.
    variable resolution    0.05e-12
    variable pair_below    0.02e-12
    variable pair_above    0.025e-12
    variable switch        0.2e-12
    variable most_runs     40
    variable most_crossings 3

    # Resolution time grows as tau times the logarithm of the distance to
    # the boundary. The seed tau serves until a search of the corner has
    # fitted its own. A finished search fits its constants on the probes
    # within the fit span, leaving out those too close to its bracket to
    # know their distance. Estimates weigh probes less beyond the law
    # span, where the law bends into the plain propagation delay, and
    # take 3 ps as the scatter of a resolution time about the law.
    variable tau_seed      50e-12
    variable fit_span      30e-12
    variable fit_nearest   0.1e-12
    variable law_span      200e-12
    variable time_noise    3e-12
    variable fit_nearest_count 2

    # Error of a margin estimate as a share of its distance to the
    # nearest probe that set it, from two sides or from one
    variable share_level   0.05
    variable share_one     0.5

    # Stimulus timing in seconds. A latch left near its metastable point
    # may not resolve within the settle time, and then counts as a fail
    # on either side, which moves a boundary only to the safe side.
    variable write_time 0.3e-9
    variable gap        0.5e-9
    variable settle     1e-9

    # The boundary moved by 0.08 ps when the maximum step fell from 2 ps
    # to 0.5 ps and by 0.01 ps from 0.5 ps to 0.1 ps. Searches start at
    # 0.5 ps and end at 0.25 ps, the step of the lone check.
    variable max_step   0.5e-12
    variable fine_step  0.25e-12
    variable lone_step  0.25e-12

    # An output counts as storing a level within 10% of VDD of its rail
    variable resolved 0.1
}

# ------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------

# A search for the smallest value that passes. It starts from two ends
# that must bracket the boundary (the high end passes, the low end
# fails), or from one guess, and each probe returns a pass or fail with
# the resolution time of the output and, for a hold, the margin of its
# dip. prior holds fitted constants of a finished search.
proc tardy::constraint::search_new {low high {prior {}}} {
    if {!($low < $high)} {
        tardy::fail "a search bracket needs its low end below its high end, not $low to $high"
    }
    return [dict create low $low high $high start ends phase ends status active runs 0 probes {} \
        prior $prior next [list $low $high] fine 0 crossings 0 floor "" placed {}]
}

proc tardy::constraint::search_guess {value {prior {}} {floor ""}} {
    return [dict create low $value high $value start guess phase guess status active runs 0 probes {} \
        prior $prior next [list $value] fine 0 crossings 0 floor $floor placed {}]
}

proc tardy::constraint::probes {search} {
    if {[dict get $search status] ne "active"} {
        return {}
    }
    return [dict get $search next]
}

# 1 when the probes of this round run at the fine step
proc tardy::constraint::fine {search} {
    return [dict get $search fine]
}

# An outcome is 0 or 1, or a dict with pass, time (seconds from the
# closing edge, empty where the output never left its final rail) and
# margin (volts to spare in a hold's dip, empty where there is none)
proc tardy::constraint::outcome_dict {outcome} {
    if {$outcome in {0 1}} {
        return [dict create pass $outcome time "" margin ""]
    }
    if {[catch {dict size $outcome}] || ![dict exists $outcome pass] || [dict get $outcome pass] ni {0 1}} {
        tardy::fail "an outcome must be 0, 1 or a dict with pass 0 or 1, not '$outcome'"
    }
    set result [dict create pass [dict get $outcome pass] time "" margin ""]
    foreach key {time margin} {
        if {[dict exists $outcome $key] && [dict get $outcome $key] ne ""} {
            dict set result $key [tardy::measured [dict get $outcome $key] "outcome $key"]
        }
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
    foreach value $values outcome $parsed {
        dict lappend search probes [dict replace $outcome value $value fine [dict get $search fine] \
            placed [expr {$value in [dict get $search placed]}]]
    }
    dict set search placed {}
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

# Highest failing and lowest passing value among the probes of one step,
# empty where there is none. A fail above a pass is not a boundary.
proc tardy::constraint::ends {search fine} {
    set low ""
    set high ""
    foreach probe [dict get $search probes] {
        if {[dict get $probe fine] != $fine} {
            continue
        }
        set value [dict get $probe value]
        if {[dict get $probe pass]} {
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
    variable switch
    variable most_crossings
    variable near
    lassign [ends $search 1] fine_low fine_high
    if {$fine_low ne "" && $fine_high ne "" && $fine_high - $fine_low <= $resolution * (1 + 1e-9)} {
        return [dict replace $search status done next {} low $fine_low high $fine_high]
    }
    lassign [ends $search 0] low high
    set fine [dict get $search fine]

    # At the fine step its ends stand in for the coarse ones, and a coarse
    # end on the wrong side of a fine one is dropped
    if {$fine} {
        if {$fine_low ne ""} {
            set low $fine_low
        } elseif {$low >= $fine_high} {
            set low [expr {$fine_high - $resolution}]
        }
        if {$fine_high ne ""} {
            set high $fine_high
        } elseif {$high <= $fine_low} {
            set high [expr {$fine_low + $resolution}]
        }
    }
    set guess [estimate $search $low $high $fine]
    set streak [streak $search]

    # One side only: cross to the other side past the estimate, or step
    # away by doubling distances, a fixed count of times
    if {$low eq "" || $high eq ""} {
        if {[dict get $search crossings] >= $most_crossings} {
            return [dict replace $search status [expr {$low eq "" ? "below" : "above"}] next {}]
        }
        dict incr search crossings
        set known [expr {$low eq "" ? $high : $low}]
        set away [expr {$low eq "" ? -1 : 1}]
        set step [expr {$near * 2 ** [dict get $search crossings]}]
        if {[llength $guess] > 0} {
            lassign $guess value error
            set step [expr {min($step, abs($value + $away * ($error + $resolution) - $known))}]
        }
        set value [expr {$known + $away * $step}]
        if {[dict get $search floor] ne "" && $value < [dict get $search floor]} {
            if {$known <= [dict get $search floor]} {
                return [dict replace $search status below next {}]
            }
            set value [dict get $search floor]
        }
        return [dict replace $search next [list $value]]
    }

    # The fine step takes over once the estimate or the bracket is close
    if {[llength $guess] > 0} {
        lassign $guess estimated error side
    } else {
        lassign {"" "" ""} estimated error side
    }
    set sure [expr {$side eq "both" && $streak < 2}]
    if {!$fine && (($sure && $error <= $switch) || $high - $low <= $switch)} {
        set fine 1
        dict set search fine 1
    }

    # Near the end a fine probe just past the estimate needs only one on
    # the other side, otherwise a pair sits either side of the estimate
    if {$fine && $sure && $error <= $pair_below} {
        if {$fine_high ne "" && $fine_high > $estimated && $fine_high - $estimated <= $resolution - $pair_below} {
            return [dict replace $search next [list [expr {$fine_high - $resolution}]] placed [list [expr {$fine_high - $resolution}]]]
        }
        if {$fine_low ne "" && $fine_low < $estimated && $estimated - $fine_low <= $resolution - $pair_above} {
            return [dict replace $search next [list [expr {$fine_low + $resolution}]] placed [list [expr {$fine_low + $resolution}]]]
        }
        set next {}
        foreach value [list [expr {$estimated - $pair_below}] [expr {$estimated + $pair_above}]] {
            if {$value > $low && $value < $high} {
                lappend next $value
            }
        }
        if {[llength $next] > 0} {
            return [dict replace $search next $next placed $next]
        }
    }

    # An estimate within one resolution of a fine end is tried there
    if {$fine && $estimated ne "" && $error <= $resolution} {
        if {$fine_high ne "" && $estimated < $fine_high && $estimated >= $fine_high - $resolution && $fine_high - $resolution > $low} {
            return [dict replace $search next [list [expr {$fine_high - $resolution}]] placed [list [expr {$fine_high - $resolution}]]]
        }
        if {$fine_low ne "" && $estimated > $fine_low && $estimated <= $fine_low + $resolution && $fine_low + $resolution < $high} {
            return [dict replace $search next [list [expr {$fine_low + $resolution}]] placed [list [expr {$fine_low + $resolution}]]]
        }
    }

    # A fine end that is still missing is sought one resolution from the
    # other once the bracket is that narrow
    if {$fine && $fine_high eq "" && $fine_low ne "" && $high - $fine_low <= 2 * $resolution} {
        return [dict replace $search next [list [expr {$fine_low + $resolution}]]]
    }
    if {$fine && $fine_low eq "" && $fine_high ne "" && $fine_high - $low <= 2 * $resolution} {
        return [dict replace $search next [list [expr {$fine_high - $resolution}]]]
    }

    # Secant step, past the estimate by its error where the probes of one
    # side set it, or halving where there is no estimate inside the bracket
    set value [expr {($low + $high) / 2.0}]
    if {$estimated ne ""} {
        if {$side eq "pass"} {
            set estimated [expr {$estimated - $error}]
        } elseif {$side eq "fail"} {
            set estimated [expr {$estimated + $error}]
        }

        # Probes that keep landing on one side step out to the geometric
        # mean of the estimate's step and the far end's distance, and
        # halve the bracket after four
        if {$streak >= 2 && $streak < 4} {
            set closest [expr {[dict get [lindex [dict get $search probes] end] pass] ? $high : $low}]
            set far [expr {$closest == $high ? $low : $high}]
            set toward [expr {$far > $closest ? 1 : -1}]
            set step [expr {sqrt(abs($estimated - $closest) * abs($far - $closest))}]
            set estimated [expr {$closest + $toward * $step}]
        }
        set inner [expr {max(1e-3 * ($high - $low), 1e-3 * $resolution)}]
        if {$streak < 4 && $estimated > $low + $inner && $estimated < $high - $inner} {
            set value $estimated
            dict set search placed [list $value]
        }
    }
    return [dict replace $search next [list $value]]
}

# Count of the latest probes at the present step in a row that an
# estimate placed and that fell on one side
proc tardy::constraint::streak {search} {
    set count 0
    set side ""
    foreach probe [lreverse [dict get $search probes]] {
        if {[dict get $probe fine] != [dict get $search fine] || ![dict get $probe placed]} {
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

# Probes nearest the boundary on one side that carry a field, nearest first
proc tardy::constraint::nearest {search pass field {count 2}} {
    set chosen {}
    foreach probe [dict get $search probes] {
        if {$field eq "time" && [dict get $probe time] ne "" && [dict get $probe time] <= 0} {
            continue
        }
        if {[dict get $probe pass] == $pass && [dict get $probe $field] ne ""} {
            lappend chosen [list [dict get $probe value] $probe]
        }
    }
    set order [expr {$pass ? "-increasing" : "-decreasing"}]
    return [lmap pair [lrange [lsort -real $order -index 0 $chosen] 0 [expr {$count - 1}]] {lindex $pair 1}]
}

# Estimate of the boundary, its likely error and the side of the probes
# that set it (fail, pass or both), or empty. A hold's
# dip margin falls in a straight line through the boundary. The
# resolution time follows t = a - tau ln|x - x0| on each side, with its
# own a on each side.
proc tardy::constraint::estimate {search low high {fine 0}} {
    if {$fine} {
        set probes {}
        foreach probe [dict get $search probes] {
            if {[dict get $probe fine]} {
                lappend probes $probe
            }
        }
        set own [dict replace $search probes $probes]
        set guess [estimate_from $own $low $high]
        if {[llength $guess] > 0} {
            return $guess
        }
    }
    return [estimate_from $search $low $high]
}

proc tardy::constraint::estimate_from {search low high} {
    variable share_level
    variable share_one
    set prior [dict get $search prior]
    set candidates {}

    # Dip margin
    set failing [nearest $search 0 margin]
    set passing [nearest $search 1 margin]
    if {[llength $failing] > 0 && [llength $passing] > 0} {
        set f [lindex $failing 0]
        set p [lindex $passing 0]
        lassign [list [dict get $f value] [dict get $f margin] [dict get $p value] [dict get $p margin]] xf mf xp mp
        if {$mf < 0 && $mp >= 0} {

            # A dip on both sides sets the boundary alone
            set x [expr {$xf + ($xp - $xf) * (-$mf) / ($mp - $mf)}]
            return [list $x [expr {$share_level * min($x - $xf, $xp - $x)}] both]
        }
    }
    foreach side [list $failing $passing] name {fail pass} {
        if {[llength $side] == 2} {
            lassign $side one two
            set m1 [dict get $one margin]
            set m2 [dict get $two margin]
            if {$m1 != $m2} {
                set x1 [dict get $one value]
                set x2 [dict get $two value]
                set x [expr {$x1 - $m1 * ($x1 - $x2) / ($m1 - $m2)}]
                lappend candidates [list $x [expr {$share_one * abs($x - $x1)}] $name]
            }
        } elseif {[llength $side] == 1 && [dict exists $prior slope] && [dict get $prior slope] > 0} {
            set one [lindex $side 0]
            set x [expr {[dict get $one value] - [dict get $one margin] / [dict get $prior slope]}]
            lappend candidates [list $x [expr {$share_one * abs($x - [dict get $one value])}] $name]
        }
    }

    # Resolution time
    set timed [time_fit $search $low $high]
    if {[llength $timed] > 0} {
        lappend candidates $timed
    }

    # The closest estimate inside the bracket
    set best {}
    foreach candidate $candidates {
        lassign $candidate x error
        if {($low ne "" && $x <= $low) || ($high ne "" && $x >= $high)} {
            continue
        }
        if {[llength $best] == 0 || $error < [lindex $best 1]} {
            set best $candidate
        }
    }
    return $best
}

# Estimate from the resolution times: the boundary x0 at which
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

    # A misfit that stays low across every place tried says nothing
    set spread [expr {[lindex [lsort -real -index 0 $tried] end 0] - [lindex [lsort -real -index 0 $tried] 0 0]}]
    if {$reach >= 0.45 * $spread} {
        return {}
    }
    set side [expr {[lindex $sides 0] && [lindex $sides 1] ? "both" : ([lindex $sides 1] ? "pass" : "fail")}]
    return [list [expr {$x * 1e-12}] [expr {$reach * 1e-12}] $side]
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
# over the probes within the fit span, and the slope of the dip margin
proc tardy::constraint::fit {search} {
    variable fit_span
    variable fit_nearest
    set boundary [expr {([dict get $search low] + [dict get $search high]) / 2.0}]
    set rows {}
    set margins {}
    foreach probe [dict get $search probes] {
        set distance [expr {abs([dict get $probe value] - $boundary)}]
        if {$distance > $fit_span} {
            continue
        }
        if {[dict get $probe margin] ne ""} {
            lappend margins [list [expr {([dict get $probe value] - $boundary) * 1e12}] [dict get $probe margin]]
        }
        if {[dict get $probe time] ne "" && $distance >= $fit_nearest} {
            set pass [dict get $probe pass]
            lappend rows [list $pass [expr {1 - $pass}] [expr {-log($distance * 1e12)}] [expr {[dict get $probe time] * 1e12}]]
        }
    }
    # Times of a boundary set by a hold's dip follow no logarithm
    set model {}
    if {[llength [lsearch -all -inline -index 1 [lmap row $margins {list x [expr {[lindex $row 1] < 0}]}] 1]] > 0} {
        set rows {}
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
    if {[llength $margins] >= 2} {
        set solved [least_squares [lmap row $margins {list 1.0 [lindex $row 0] [lindex $row 1]}]]
        if {[llength $solved] == 2 && [lindex $solved 1] > 0} {
            dict set model slope [expr {[lindex $solved 1] * 1e12}]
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

# A whole search against a rule, a command that takes a value and the
# fine flag and returns an outcome
proc tardy::constraint::run_rule {search rule} {
    while {[dict get $search status] eq "active"} {
        set outcomes {}
        foreach value [probes $search] {
            lappend outcomes [{*}$rule $value [fine $search]]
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

# Corner points of one probe as {enable data stop check closing}. The
# enable starts high with the data input at the level the latch must
# hold, so the operating point writes that level before anything moves.
# check is the level that a pass must store, and closing the time at
# which the enable crosses its threshold for the last time.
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
        }
        default {
            tardy::fail "constraint kind $kind is not known"
        }
    }
    return [list $enable $data $stop $check $closed]
}

proc tardy::constraint::pwl_text {points stop} {
    set words {}
    foreach {time level} $points {
        lappend words [tardy::deck::number $time] [tardy::deck::number $level]
    }
    lappend words [tardy::deck::number [expr {4 * $stop}]] [tardy::deck::number [lindex $points end]]
    return "\[ [join $words { }] \]"
}

# One probe of a constraint deck. Besides the final, lowest and highest
# output level it reports the last time the output stood outside the band
# of either rail, from which the resolution time is taken.
proc tardy::constraint::probe_text {index output kind edge enable_slew data_slew value load thresholds {step ""}} {
    variable max_step
    variable resolved
    if {$step eq ""} {
        set step $max_step
    }
    lassign [waveforms $kind $edge $enable_slew $data_slew $value $thresholds] enable data stop
    set number tardy::deck::number
    set vdd [tardy::kit::get vdd]
    return [join [list \
        "alter @venable\[pwl\] = [pwl_text $enable $stop]" \
        "alter @vdata\[pwl\] = [pwl_text $data $stop]" \
        "alter cload [$number $load]" \
        "tran [$number [expr {$stop / 1000.0}]] [$number $stop] 0 [$number $step]" \
        "meas tran level find v($output) at=[$number [expr {$stop - 1e-13}]]" \
        "meas tran lowest min v($output)" \
        "meas tran highest max v($output)" \
        "let settle_high = vecmax(time * (v($output) lt [$number [expr {(1 - $resolved) * $vdd}]]))" \
        "let settle_low = vecmax(time * (v($output) gt [$number [expr {$resolved * $vdd}]]))" \
        "echo tardy_probe $index \$&level \$&lowest \$&highest \$&settle_high \$&settle_low" \
        "destroy all"] \n]
}

# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

# Output of a constraint deck by probe index: the final level, the
# lowest and highest level of the transient and the last times outside
# the high and the low band. Every probe given must have exactly one line.
proc tardy::constraint::probe_levels {text indices deck} {
    set levels {}
    foreach line [split $text \n] {
        if {![string match tardy_probe* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 7 || ![string is integer -strict [lindex $words 1]]} {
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

# A pass ends within the resolved share of VDD of the level it must
# store. Past a hold value the output must also stand, moving by no more
# than half its swing on the way.
proc tardy::constraint::passes {levels check kind} {
    variable resolved
    set vdd [tardy::kit::get vdd]
    lassign $levels level lowest highest
    if {abs($level - $check) > $resolved * $vdd} {
        return 0
    }
    if {$kind eq "hold_falling"} {
        set moved [expr {$check > $vdd / 2.0 ? $check - $lowest : $highest - $check}]
        return [expr {$moved <= $vdd / 2.0}]
    }
    return 1
}

# Pass or fail of one probe with its resolution time, taken from the
# band of the rail where the output ends, and a hold's dip margin
proc tardy::constraint::outcome {levels check kind closing} {
    variable resolved
    set vdd [tardy::kit::get vdd]
    lassign $levels level lowest highest settle_high settle_low
    set pass [passes [list $level $lowest $highest] $check $kind]
    set settled ""
    if {abs($level - $vdd) <= $resolved * $vdd} {
        set settled $settle_high
    } elseif {abs($level) <= $resolved * $vdd} {
        set settled $settle_low
    }
    set time ""
    if {$settled ne "" && $settled > 0} {
        set time [expr {$settled - $closing}]
    }
    set margin ""
    if {$kind eq "hold_falling" && abs($level - $check) <= $resolved * $vdd} {
        set moved [expr {$check > $vdd / 2.0 ? $check - $lowest : $highest - $check}]
        set margin [expr {$vdd / 2.0 - $moved}]
    }
    return [dict create pass $pass time $time margin $margin]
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

# Every search of one corner: kind, edge, enable slew and data slew
# positions. The pulse width has no data slew, and its data input moves
# with the fastest grid slew.
proc tardy::constraint::keys {related constrained} {
    set keys {}
    foreach kind {setup_falling hold_falling} {
        foreach edge {rise fall} {
            for {set i 0} {$i < [llength $related]} {incr i} {
                for {set j 0} {$j < [llength $constrained]} {incr j} {
                    lappend keys [list $kind $edge $i $j]
                }
            }
        }
    }
    foreach edge {rise fall} {
        for {set i 0} {$i < [llength $related]} {incr i} {
            lappend keys [list min_pulse_width $edge $i 0]
        }
    }
    return $keys
}

# Runs every active search of every corner for one round. searches is a
# dict of {corner kind edge i j} and search state.
proc tardy::constraint::round {cell netlists searches related constrained load thresholds} {
    variable max_step
    variable fine_step
    set batches {}
    dict for {key search} $searches {
        lassign $key corner kind edge i j
        set step [expr {[fine $search] ? $fine_step : $max_step}]
        foreach value [probes $search] {
            set slew_e [expr {[lindex $related $i] * 1e-9}]
            set slew_d [expr {[lindex $constrained $j] * 1e-9}]
            if {$kind eq "min_pulse_width"} {
                set slew_d [expr {[lindex $constrained 0] * 1e-9}]
            }
            dict lappend batches $corner [list $key $value $edge $slew_e $slew_d $step]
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
                lassign $entry key value edge slew_e slew_d step
                lappend texts [probe_text $index Q [lindex $key 1] $edge $slew_e $slew_d $value $load $thresholds $step]
                incr index
            }
            set netlist [dict get $netlists $corner]
            lappend jobs [dict create name "$cell.$corner.constraints.[llength $jobs]" \
                deck [deck $cell $corner $netlist [llength $part] $texts] points [llength $part] reads [list $netlist]]
            lappend members $part
        }
    }
    set outcomes {}
    foreach folder [tardy::pool::run $jobs] part $members {
        set levels [probe_levels [tardy::pool::log_text $folder] [indices [llength $part]] [file join $folder deck.sp]]
        set index 0
        foreach entry $part {
            lassign $entry key value edge slew_e slew_d
            lassign $key corner kind
            lassign [waveforms $kind $edge $slew_e $slew_d $value $thresholds] - - - check closing
            dict lappend outcomes $key [outcome [dict get $levels $index] $check $kind $closing]
            incr index
        }
    }
    dict for {key search} $searches {
        if {[dict get $search status] eq "active"} {
            dict set searches $key [advance $search [dict get $outcomes $key]]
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
# boundary starts again wide
proc tardy::constraint::step {cell netlists searches related constrained load thresholds} {
    set searches [round $cell $netlists $searches $related $constrained $load $thresholds]
    dict for {key search} $searches {
        dict set searches $key [fall_back $search [lindex $key 1]]
    }
    return $searches
}

# Runs rounds until every search has ended. Every round adds a run to
# each active search, and a search ends within a fixed count of runs.
proc tardy::constraint::finish {cell netlists searches related constrained load thresholds} {
    variable most_runs
    set limit [expr {2 * $most_runs + 2}]
    for {set rounds 0} {$rounds < $limit} {incr rounds} {
        if {[llength [lsearch -all -exact [lmap search [dict values $searches] {dict get $search status}] active]] == 0} {
            return $searches
        }
        set searches [step $cell $netlists $searches $related $constrained $load $thresholds]
    }
    tardy::fail "$cell: constraint searches did not end within $limit rounds"
}

# ------------------------------------------------------------------
# Starts
# ------------------------------------------------------------------

# Grid positions of one search that must finish before it starts: the
# preceding enable slew and the preceding data slew
proc tardy::constraint::before {key} {
    lassign $key kind edge i j
    set keys {}
    if {$i > 0} {
        lappend keys [list $kind $edge [expr {$i - 1}] $j]
    }
    if {$j > 0} {
        lappend keys [list $kind $edge $i [expr {$j - 1}]]
    }
    return $keys
}

# Every search that must finish before this one starts: its neighbours,
# and for a hold the setup of the same point, whose boundary marks where
# the latch captures the new value and the hold search begins
proc tardy::constraint::needs {key} {
    set keys [before $key]
    lassign $key kind edge i j
    if {$kind eq "hold_falling"} {
        lappend keys [list setup_falling $edge $i $j]
    }
    return $keys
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

# Value of a finished search at a grid position, or empty
proc tardy::constraint::found {results corner kind edge i j} {
    set key [list $corner $kind $edge $i $j]
    if {$i < 0 || $j < 0 || ![dict exists $results $key]} {
        return ""
    }
    return [dict get $results $key value]
}

# Where a search of the first corner starts. With finished neighbours
# on both axes the value is taken on their plane, otherwise one step is
# carried on along the axis, and the bracket is as wide as the steps
# that the neighbours showed. The first search of a table brackets
# 400 ps either side of zero and falls back to the wide bracket.
proc tardy::constraint::start_first {results corner key} {
    variable first_half
    variable hold_reach
    variable hold_half
    lassign $key kind edge i j
    set row      [found $results $corner $kind $edge [expr {$i - 1}] $j]
    set column   [found $results $corner $kind $edge $i [expr {$j - 1}]]
    set diagonal [found $results $corner $kind $edge [expr {$i - 1}] [expr {$j - 1}]]
    set row2     [found $results $corner $kind $edge [expr {$i - 2}] $j]
    set column2  [found $results $corner $kind $edge $i [expr {$j - 2}]]
    set prior {}
    foreach neighbour [before $key] {
        set model [dict get $results [list $corner {*}$neighbour] model]
        foreach name {tau slope} {
            if {[dict exists $model $name]} {
                dict set prior $name [dict get $model $name]
            }
        }
        if {[dict exists $model delay_pass] && [dict exists $model delay_fail]} {
            dict set prior offset [expr {[dict get $model delay_fail] - [dict get $model delay_pass]}]
        }
    }
    set tau [corner_tau $results $corner]
    if {$tau ne ""} {
        dict set prior tau $tau
    }
    # A hold is the setup's capture point mirrored, plus the margin by
    # which the neighbours' holds lay past theirs
    if {$kind eq "hold_falling"} {
        set capture [expr {-[found $results $corner setup_falling $edge $i $j]}]
        set offsets {}
        foreach neighbour [before $key] {
            lassign $neighbour - - ni nj
            lappend offsets [expr {[found $results $corner hold_falling $edge $ni $nj] + [found $results $corner setup_falling $edge $ni $nj]}]
        }
        if {[llength $offsets] == 0} {
            set search [dict replace [search_new $capture [expr {$capture + $hold_reach}] $prior] start capture]
            dict set search near 1
            return $search
        }
        set mean [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
        set spread [tcl::mathfunc::max {*}[lmap offset $offsets {expr {abs($offset - $mean)}}]]
        set half [expr {$hold_half + 2 * $spread}]
        set search [dict replace [search_new [expr {max($capture, $capture + $mean - $half)}] [expr {$capture + $mean + $half}] $prior] start capture]
        dict set search near 1
        return $search
    }
    if {$row ne "" && $column ne "" && $diagonal ne ""} {
        set value [expr {$row + $column - $diagonal}]
        set half [expr {0.25 * max(abs($row - $diagonal), abs($column - $diagonal)) + 20e-12}]
    } elseif {$row ne "" && $row2 ne ""} {
        set value [expr {2 * $row - $row2}]
        set half [expr {abs($row - $row2) + 20e-12}]
    } elseif {$column ne "" && $column2 ne ""} {
        set value [expr {2 * $column - $column2}]
        set half [expr {abs($column - $column2) + 20e-12}]
    } elseif {$row ne "" || $column ne ""} {
        set value [expr {$row ne "" ? $row : $column}]
        set half 300e-12
    } else {
        set value [expr {$kind eq "min_pulse_width" ? $first_half : 0.0}]
        set half $first_half
    }
    return [near_search $value $kind $half $prior]
}

# Where a search of a later corner starts: one probe at the value of the
# same point of the first corner, moved by the difference between the
# corners at the finished neighbours, with the constants fitted there. A
# hold moves with the setup of its own point instead.
proc tardy::constraint::start_later {results first corner key} {
    lassign $key kind edge i j
    set base [dict get $results [list $first {*}$key]]
    set prior [dict get $base model]
    set shifts {}
    set delays {}
    foreach neighbour [before $key] {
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
    if {$kind eq "hold_falling"} {
        set value [expr {$value + [dict get $results [list $first setup_falling $edge $i $j] value] \
            - [dict get $results [list $corner setup_falling $edge $i $j] value]}]
    } elseif {[llength $shifts] == 2 && [dict exists $results [list $corner $kind $edge [expr {$i - 1}] [expr {$j - 1}]]]} {

        # The difference between the corners taken on the plane of three
        # neighbours
        set diagonal [list $kind $edge [expr {$i - 1}] [expr {$j - 1}]]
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

# Searches on every corner. A search of another corner starts from the
# same point of tt_extracted where it is run, and within a corner a
# search starts once its neighbours at the preceding slews have finished.
proc tardy::constraint::run {cell corners thresholds} {
    variable most_runs
    lassign [grid $cell] related constrained
    set load [expr {[lindex [lindex [tardy::kit::grid $cell] 1] 0] * 1e-12}]
    set netlists {}
    foreach corner $corners {
        dict set netlists $corner [tardy::netlists::path $corner $cell]
    }
    set keys [keys $related $constrained]
    set first [expr {"tt_extracted" in $corners ? "tt_extracted" : [lindex $corners 0]}]
    set results {}
    set counts {}
    set waiting {}
    foreach corner [concat [list $first] [lsearch -all -inline -not -exact $corners $first]] {
        foreach key $keys {
            lappend waiting [list $corner {*}$key]
        }
    }
    set searches {}
    set limit [expr {[llength $waiting] * ($most_runs + 2)}]
    for {set rounds 0} {[llength $waiting] + [dict size $searches] > 0} {incr rounds} {
        if {$rounds >= $limit} {
            tardy::fail "$cell: constraint searches did not end within $limit rounds"
        }

        # Start every search whose neighbours, and at a later corner the
        # same point of the first, have finished
        set still {}
        foreach item $waiting {
            set corner [lindex $item 0]
            set key [lrange $item 1 end]
            set ready 1
            set needed [lmap neighbour [needs $key] {list $corner {*}$neighbour}]
            if {$corner ne $first} {
                lappend needed [list $first {*}$key]
            }
            foreach other $needed {
                if {![dict exists $results $other]} {
                    set ready 0
                }
            }
            if {!$ready} {
                lappend still $item
            } elseif {$corner eq $first} {
                dict set searches $item [start_first $results $corner $key]
            } else {
                dict set searches $item [start_later $results $first $corner $key]
            }
        }
        set waiting $still
        if {[dict size $searches] == 0} {
            tardy::fail "$cell: constraint searches wait on one another"
        }

        set searches [step $cell $netlists $searches $related $constrained $load $thresholds]

        # Finished searches
        dict for {item search} $searches {
            lassign $item corner kind edge i j
            if {[dict get $search status] eq "active"} {
                continue
            }
            set what "$cell $corner $kind $edge at enable slew [lindex $related $i] ns, data slew [lindex $constrained $j] ns"
            set value [result $search $what]
            dict set results $item [dict create value $value failing [dict get $search low] runs [dict get $search runs] \
                fallback [expr {[dict exists $search fallback] ? 1 : 0}] start [dict get $search start] model [fit $search]]
            dict incr counts $corner,searches
            dict incr counts $corner,runs [dict get $search runs]
            dict incr counts $corner,fallbacks [dict get $results $item fallback]
            dict unset searches $item
        }
    }
    foreach corner $corners {
        tardy::say [format "constraints: %s %s: searches %d, runs %d, fallbacks to the wide bracket %d" \
            $cell $corner [dict get $counts $corner,searches] [dict get $counts $corner,runs] [dict get $counts $corner,fallbacks]]
    }
    return [dict create related $related constrained $constrained results $results]
}

# Constraint tables of one corner in seconds: setup and hold by edge with
# rows by enable slew and columns by data slew, and the pulse width by
# enable slew, the larger of writing either level
proc tardy::constraint::tables {found corner} {
    set related [dict get $found related]
    set constrained [dict get $found constrained]
    set results [dict get $found results]
    set tables {}
    foreach kind {setup_falling hold_falling} {
        foreach edge {rise fall} {
            set table {}
            for {set i 0} {$i < [llength $related]} {incr i} {
                set row {}
                for {set j 0} {$j < [llength $constrained]} {incr j} {
                    lappend row [dict get $results [list $corner $kind $edge $i $j] value]
                }
                lappend table $row
            }
            dict set tables $kind $edge $table
        }
    }
    set row {}
    for {set i 0} {$i < [llength $related]} {incr i} {
        lappend row [expr {max([dict get $results [list $corner min_pulse_width rise $i 0] value], \
            [dict get $results [list $corner min_pulse_width fall $i 0] value])}]
    }
    dict set tables min_pulse_width rise $row
    return [dict create related $related constrained $constrained tables $tables]
}

# ------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------

# Final, lowest and highest output level of one lone transient at a
# setup or hold value, from
# a deck of its own with pulse sources and a 0.5 ps maximum step, so
# that no deck or cache entry of the search serves it
proc tardy::constraint::lone_level {cell netlist kind edge enable_slew data_slew value thresholds} {
    if {$kind ni {setup_falling hold_falling}} {
        tardy::fail "a lone check takes setup_falling or hold_falling, not $kind"
    }
    set vdd [tardy::kit::get vdd]
    set number tardy::deck::number
    set parsed [tardy::netlist::read $netlist]
    set latch [tardy::cells::latch_arcs $cell]
    set enable_ramp [tardy::characterise::ramp $enable_slew $thresholds]
    set data_ramp [tardy::characterise::ramp $data_slew $thresholds]
    set closing 3e-9
    set offset [expr {$kind eq "setup_falling" ? -$value : $value}]
    set enable_start [expr {$closing - [to_threshold $enable_ramp fall $thresholds]}]
    set data_start [expr {$closing + $offset - [to_threshold $data_ramp $edge $thresholds]}]
    set stop [expr {max($enable_start + $enable_ramp, $data_start + $data_ramp) + 4e-9}]
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] old new
    set deck [tardy::deck::fill latch_check [dict create \
        CELL $cell KIND $kind EDGE $edge VALUE [$number $value] \
        HEADER [tardy::deck::header] NETLIST [tardy::deck::path $netlist] \
        SUPPLIES [tardy::characterise::supplies_text $parsed] \
        ENABLE [dict get [lindex $latch 1] pin] DATA [dict get [lindex $latch 0] pin] OUTPUT [dict get [lindex $latch 0] output] \
        ENABLE_WAVE "pulse($vdd 0 [$number $enable_start] [$number $enable_ramp] [$number $enable_ramp] [$number [expr {10 * $stop}]] [$number [expr {20 * $stop}]])" \
        DATA_WAVE "pulse($old $new [$number $data_start] [$number $data_ramp] [$number $data_ramp] [$number [expr {10 * $stop}]] [$number [expr {20 * $stop}]])" \
        INSTANCE [tardy::deck::instance $parsed] STOP [$number $stop] AT [$number [expr {$stop - 1e-13}]] \
        STEP [$number $tardy::constraint::lone_step]]]
    set folder [lindex [tardy::pool::run [list [dict create name "$cell.lone.$kind.$edge" deck $deck points 1 reads [list $netlist]]]] 0]
    set text [tardy::pool::log_text $folder]
    if {![regexp -line {^tardy_lone\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $text -> level lowest highest]} {
        tardy::fail "[file join $folder deck.sp]: no output level"
    }
    return [lmap value [list $level $lowest $highest] {tardy::measured $value "[file join $folder deck.sp] output level"}]
}
