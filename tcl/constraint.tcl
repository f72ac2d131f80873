# ==========================================================================
# constraint.tcl  Latch setup, hold and pulse width by bisection
# ==========================================================================

namespace eval tardy::constraint {
    # Brackets and fixed counts of halving. The wide bracket is 6.4 ns,
    # which five halvings bring to 200 ps and fourteen more to 0.012 ps.
    # Other corners search 50 ps either side of the tt_extracted value
    # and halve 11 times, to 0.049 ps.
    variable wide          {-3.2e-9 3.2e-9}
    variable pulse_wide    {0 6.4e-9}
    variable wide_halvings 19
    variable near          50e-12
    variable near_halvings 11

    # Stimulus timing in seconds. A latch left near its metastable point
    # may not resolve within the settle time, and then counts as a fail
    # on either side, which moves a boundary only to the safe side.
    variable write_time 0.3e-9
    variable gap        0.5e-9
    variable settle     1e-9

    # The boundary moved by 0.08 ps when the maximum step fell from 2 ps
    # to 0.5 ps and by 0.01 ps from 0.5 ps to 0.1 ps, so searches run at
    # 0.5 ps and the lone check at half of that.
    variable max_step   0.5e-12
    variable lone_step  0.25e-12

    # An output counts as storing a level within 10% of VDD of its rail
    variable resolved 0.1
}

# ------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------

# A search for the smallest value that passes. The two ends are run
# first and must bracket the boundary (the high end passes, the low end
# fails), then the bracket is halved a fixed number of times.
proc tardy::constraint::search_new {low high halvings} {
    if {!($low < $high)} {
        tardy::fail "a search bracket needs its low end below its high end, not $low to $high"
    }
    return [dict create low $low high $high halvings $halvings done 0 phase ends runs 0 status active]
}

proc tardy::constraint::probes {search} {
    if {[dict get $search status] ne "active"} {
        return {}
    }
    if {[dict get $search phase] eq "ends"} {
        return [list [dict get $search low] [dict get $search high]]
    }
    return [list [expr {([dict get $search low] + [dict get $search high]) / 2.0}]]
}

# Outcomes are 1 for a pass and 0 for a fail, one for each probe value
proc tardy::constraint::advance {search outcomes} {
    set values [probes $search]
    if {[llength $values] == 0} {
        tardy::fail "the search has ended and takes no more outcomes"
    }
    if {[llength $outcomes] != [llength $values]} {
        tardy::fail "the search needs [llength $values] outcome(s), not [llength $outcomes]"
    }
    foreach outcome $outcomes {
        if {$outcome ni {0 1}} {
            tardy::fail "an outcome must be 0 or 1, not '$outcome'"
        }
    }
    dict incr search runs [llength $values]
    if {[dict get $search phase] eq "ends"} {
        lassign $outcomes at_low at_high
        if {!$at_high} {
            dict set search status above
        } elseif {$at_low} {
            dict set search status below
        } elseif {[dict get $search halvings] == 0} {
            dict set search status done
        } else {
            dict set search phase halve
        }
        return $search
    }
    if {[lindex $outcomes 0]} {
        dict set search high [lindex $values 0]
    } else {
        dict set search low [lindex $values 0]
    }
    dict incr search done
    if {[dict get $search done] == [dict get $search halvings]} {
        dict set search status done
    }
    return $search
}

# The passing end of a finished search
proc tardy::constraint::result {search what} {
    switch -- [dict get $search status] {
        done  { return [dict get $search high] }
        above { tardy::fail "$what: not bracketed, the high end [dict get $search high] s still fails" }
        below { tardy::fail "$what: not bracketed, the low end [dict get $search low] s already passes" }
        default { tardy::fail "$what: the search has not ended" }
    }
}

# A whole search against a rule, a command that takes a value and
# returns 1 for a pass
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
    variable wide_halvings
    set bracket [expr {$kind eq "min_pulse_width" ? $pulse_wide : $wide}]
    return [search_new {*}$bracket $wide_halvings]
}

# A pulse width is never searched below zero
proc tardy::constraint::near_search {value kind} {
    variable near
    variable near_halvings
    set low [expr {$value - $near}]
    if {$kind eq "min_pulse_width"} {
        set low [expr {max($low, 0.0)}]
    }
    set search [search_new $low [expr {$value + $near}] $near_halvings]
    dict set search near 1
    return $search
}

# A near search whose ends do not bracket the boundary starts again wide
proc tardy::constraint::fall_back {search kind} {
    if {[dict exists $search near] && [dict get $search status] in {above below}} {
        set wide [wide_search $kind]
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

# Corner points of one probe as {enable data stop check}. The enable
# starts high with the data input at the level the latch must hold, so
# the operating point writes that level before anything moves. check is
# the level that a pass must store.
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
        }
        default {
            tardy::fail "constraint kind $kind is not known"
        }
    }
    return [list $enable $data $stop $check]
}

proc tardy::constraint::pwl_text {points stop} {
    set words {}
    foreach {time level} $points {
        lappend words [tardy::deck::number $time] [tardy::deck::number $level]
    }
    lappend words [tardy::deck::number [expr {4 * $stop}]] [tardy::deck::number [lindex $points end]]
    return "\[ [join $words { }] \]"
}

proc tardy::constraint::probe_text {index output kind edge enable_slew data_slew value load thresholds} {
    variable max_step
    lassign [waveforms $kind $edge $enable_slew $data_slew $value $thresholds] enable data stop
    set number tardy::deck::number
    return [join [list \
        "alter @venable\[pwl\] = [pwl_text $enable $stop]" \
        "alter @vdata\[pwl\] = [pwl_text $data $stop]" \
        "alter cload [$number $load]" \
        "tran [$number [expr {$stop / 1000.0}]] [$number $stop] 0 [$number $max_step]" \
        "meas tran level find v($output) at=[$number [expr {$stop - 1e-13}]]" \
        "meas tran lowest min v($output)" \
        "meas tran highest max v($output)" \
        "echo tardy_probe $index \$&level \$&lowest \$&highest" \
        "destroy all"] \n]
}

# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

# Output of a constraint deck by probe index: the final level and the
# lowest and highest level of the transient. Every probe given must have
# exactly one line.
proc tardy::constraint::probe_levels {text indices deck} {
    set levels {}
    foreach line [split $text \n] {
        if {![string match tardy_probe* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 5 || ![string is integer -strict [lindex $words 1]]} {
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
    set batches {}
    dict for {key search} $searches {
        lassign $key corner kind edge i j
        set values [probes $search]
        foreach value $values {
            set slew_e [expr {[lindex $related $i] * 1e-9}]
            set slew_d [expr {[lindex $constrained $j] * 1e-9}]
            if {$kind eq "min_pulse_width"} {
                set slew_d [expr {[lindex $constrained 0] * 1e-9}]
            }
            dict lappend batches $corner [list $key $value $edge $slew_e $slew_d]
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
                lassign $entry key value edge slew_e slew_d
                lappend texts [probe_text $index Q [lindex $key 1] $edge $slew_e $slew_d $value $load $thresholds]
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
        set levels [probe_levels [tardy::pool::log_text $folder] [tardy::constraint::indices [llength $part]] [file join $folder deck.sp]]
        set index 0
        foreach entry $part {
            lassign $entry key value edge slew_e slew_d
            lassign $key corner kind
            lassign [waveforms $kind $edge $slew_e $slew_d $value $thresholds] - - - check
            dict lappend outcomes $key [passes [dict get $levels $index] $check $kind]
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

# Runs rounds until every search has ended. Each search ends after a
# fixed count of rounds, and a fallback adds one wide search, so the
# count of rounds is bounded.
proc tardy::constraint::finish {cell netlists searches related constrained load thresholds} {
    variable wide_halvings
    set limit [expr {2 * (2 + $wide_halvings) + 2}]
    for {set rounds 0} {$rounds < $limit} {incr rounds} {
        set active 0
        dict for {key search} $searches {
            set search [fall_back $search [lindex $key 1]]
            dict set searches $key $search
            if {[dict get $search status] eq "active"} {
                incr active
            }
        }
        if {$active == 0} {
            return $searches
        }
        set searches [round $cell $netlists $searches $related $constrained $load $thresholds]
    }
    tardy::fail "$cell: constraint searches did not end within $limit rounds"
}

# Searches on every corner, tt_extracted first where it is run, so that
# the other corners can bracket their search around its values
proc tardy::constraint::run {cell corners thresholds} {
    lassign [grid $cell] related constrained
    set load [expr {[lindex [lindex [tardy::kit::grid $cell] 1] 0] * 1e-12}]
    set netlists {}
    foreach corner $corners {
        dict set netlists $corner [tardy::netlists::path $corner $cell]
    }
    set keys [keys $related $constrained]
    set first [expr {"tt_extracted" in $corners ? "tt_extracted" : ""}]
    set results {}
    set counts {}
    foreach phase [list $first [lsearch -all -inline -not -exact $corners $first]] {
        if {$phase eq ""} {
            continue
        }
        set searches {}
        foreach corner $phase {
            foreach key $keys {
                lassign $key kind edge i j
                if {$first ne "" && $corner ne $first} {
                    set search [near_search [dict get $results [list $first {*}$key] value] $kind]
                } else {
                    set search [wide_search $kind]
                }
                dict set searches [list $corner {*}$key] $search
            }
        }

        set searches [finish $cell $netlists $searches $related $constrained $load $thresholds]
        dict for {key search} $searches {
            lassign $key corner kind edge i j
            set what "$cell $corner $kind $edge at enable slew [lindex $related $i] ns, data slew [lindex $constrained $j] ns"
            set value [result $search $what]
            dict set results $key [dict create value $value failing [dict get $search low] runs [dict get $search runs] \
                fallback [expr {[dict exists $search fallback] ? 1 : 0}]]
            dict incr counts $corner,searches
            dict incr counts $corner,runs [dict get $search runs]
            dict incr counts $corner,fallbacks [dict get $results $key fallback]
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
