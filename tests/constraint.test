# ==========================================================================
# constraint.test  Latch searches, criteria, stimulus and decks
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set latch sky130_fd_sc_hd__lpflow_inputisolatch_1
set thresholds [tardy::characterise::thresholds]

# Rules with a known boundary. smooth gives a measure that falls through
# zero at the boundary along a curve, and none below it by more than
# 30 ps, as a latch that does not capture gives no delay. flat gives a
# pass or fail alone.
proc smooth {boundary value} {
    set distance [expr {($value - $boundary) * 1e12}]
    if {$distance < -30} {
        return [dict create pass 0 measure ""]
    }
    set measure [expr {0.3 * (exp(-$distance / 12.0) - 1)}]
    return [dict create pass [expr {$measure <= 0}] measure $measure]
}

proc flat {boundary value} {
    return [expr {$value >= $boundary}]
}

# Runs of plain halving from a bracket to the resolution, ends included
proc halving_runs {low high} {
    return [expr {2 + int(ceil(log(($high - $low) / 0.05e-12) / log(2)))}]
}

# The two ends of a finished search around the boundary, no further
# apart than the resolution
proc bracket_holds {search boundary} {
    set high [tardy::constraint::result $search test]
    set low [dict get $search low]
    return [expr {$high >= $boundary && $low < $boundary && $high - $low <= 0.05e-12 * (1 + 1e-9)}]
}

# ------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------

test constraint-search-1 {a wide search on the measure ends on its crossing with fewer runs than halving} -body {
    set outcomes {}
    foreach boundary {-113.3207e-12 651.5503e-12 -24.6e-12} {
        set search [tardy::constraint::run_rule [tardy::constraint::wide_search setup_falling] [list smooth $boundary]]
        lappend outcomes [bracket_holds $search $boundary] [expr {[dict get $search runs] < [halving_runs -3.2e-9 3.2e-9]}]
    }
    set outcomes
} -result {1 1 1 1 1 1}

test constraint-search-2 {a near search on the measure needs fewer runs than halving its bracket} -body {
    set outcomes {}
    foreach {start boundary} {-100e-12 -113.3207e-12 -100e-12 -61.2e-12 200e-12 249.99e-12} {
        set search [tardy::constraint::run_rule [tardy::constraint::near_search $start setup_falling] [list smooth $boundary]]
        lappend outcomes [bracket_holds $search $boundary] [expr {[dict get $search runs] < [halving_runs 0 100e-12]}]
    }
    set outcomes
} -result {1 1 1 1 1 1}

test constraint-search-3 {a guess with the slope of a finished search ends in four runs} -body {
    set outcomes {}
    foreach {guess boundary} {-23.1e-12 -23.3e-12 -23.5e-12 -23.3e-12} {
        set slope [expr {-0.3 / 12.0 * 1e12}]
        set search [tardy::constraint::run_rule [tardy::constraint::search_guess $guess [dict create slope $slope]] [list smooth $boundary]]
        lappend outcomes [bracket_holds $search $boundary] [dict get $search runs]
    }
    set outcomes
} -result {1 4 1 4}

test constraint-search-4 {a rule with no measure still ends on the passing end by halving} -body {
    set outcomes {}
    foreach boundary {123.4567e-12 -1e-15 0.0 2.9e-9} {
        set search [tardy::constraint::run_rule [tardy::constraint::wide_search hold_falling] [list flat $boundary]]
        lappend outcomes [bracket_holds $search $boundary] [expr {[dict get $search runs] <= [halving_runs -3.2e-9 3.2e-9] + 2}]
    }
    set outcomes
} -result {1 1 1 1 1 1 1 1}

test constraint-search-6 {a near search with no crossing in its bracket falls back to the wide bracket} -body {
    set outcomes {}
    foreach boundary {150.001e-12 49.999e-12} {
        set search [tardy::constraint::run_rule [tardy::constraint::near_search 100e-12 setup_falling] [list smooth $boundary]]
        set status [dict get $search status]
        set search [tardy::constraint::run_rule [tardy::constraint::fall_back $search setup_falling] [list smooth $boundary]]
        lappend outcomes $status [dict get $search fallback] [bracket_holds $search $boundary]
    }
    set outcomes
} -result {above 1 1 below 1 1}

test constraint-search-7 {a boundary just inside a near bracket needs no fallback} -body {
    set outcomes {}
    foreach boundary {149.999e-12 50.001e-12} {
        set search [tardy::constraint::run_rule [tardy::constraint::near_search 100e-12 setup_falling] [list smooth $boundary]]
        lappend outcomes [dict get $search status] [dict exists $search fallback] [bracket_holds $search $boundary]
    }
    set outcomes
} -result {done 0 1 done 0 1}

test constraint-search-8 {a wide search that is not bracketed fails, at either end} -body {
    set messages {}
    foreach boundary {3.2001e-9 -3.2001e-9} {
        set search [tardy::constraint::run_rule [tardy::constraint::wide_search setup_falling] [list smooth $boundary]]
        lappend messages [dict get [tardy::constraint::fall_back $search setup_falling] status] \
            [catch {tardy::constraint::result $search "setup rise"} message] $message
    }
    set messages
} -result {above 1 {setup rise: not bracketed, the latch still fails at the high end 3.2e-9 s} below 1 {setup rise: not bracketed, the latch already passes at the low end -3.2e-9 s}}

test constraint-search-9 {a guess crosses to the other side, and falls back after four misses} -body {
    set outcomes {}
    foreach {guess boundary} {-100e-12 -113.3207e-12 -120e-12 -113.3207e-12 0.0 -1.2e-9} {
        set search [tardy::constraint::run_rule [tardy::constraint::search_guess $guess] [list smooth $boundary]]
        lappend outcomes [dict get $search status]
        if {[dict get $search status] eq "done"} {
            lappend outcomes [bracket_holds $search $boundary]
        }
    }
    set outcomes
} -result {done 1 done 1 below}

test constraint-search-10 {a pulse width is never searched below zero} -body {
    set near [tardy::constraint::near_search 20e-12 min_pulse_width]
    set guess [tardy::constraint::run_rule [tardy::constraint::search_guess 10e-12 {} 0.0] [list smooth -1e-12]]
    list [dict get $near low] [dict get $guess status] [tcl::mathfunc::min 0.0 {*}[lmap probe [dict get $guess probes] {dict get $probe value}]]
} -result {0.0 below 0.0}

test constraint-search-11 {outcomes of the wrong count or kind fail} -body {
    set search [tardy::constraint::wide_search setup_falling]
    list [catch {tardy::constraint::advance $search {1}} one] $one \
         [catch {tardy::constraint::advance $search {0 yes}} two] $two \
         [catch {tardy::constraint::advance $search {0 {pass 1 measure nan}}} three] $three
} -result {1 {the search needs 2 outcome(s), not 1} 1 {an outcome must be 0, 1 or a dict with pass 0 or 1, not 'yes'} 1 {outcome measure: not a number 'nan'}}

test constraint-search-12 {a fail above a pass has no single boundary} -body {
    set search [tardy::constraint::search_new -100e-12 100e-12]
    dict set search probes [list [dict create value 10e-12 pass 0 measure "" stored 0 time "" placed 0] \
        [dict create value 5e-12 pass 1 measure "" stored 1 time "" placed 0]]
    list [catch {tardy::constraint::ends $search} message] $message
} -result {1 {the latch fails at 1e-11 s and passes at 5e-12 s below it, so the search has no single boundary}}

test constraint-search-13 {the ends are the highest fail and the lowest pass, in either order} -body {
    set outcomes {}
    foreach order {{1 2 3 4} {4 3 2 1}} {
        set probes {}
        foreach index $order {
            set value [lindex {- -20e-12 -10e-12 10e-12 20e-12} $index]
            lappend probes [dict create value $value pass [expr {$value > 0}] measure "" stored [expr {$value > 0}] time "" placed 0]
        }
        lappend outcomes [tardy::constraint::ends [dict create probes $probes]]
    }
    set outcomes
} -result {{-10e-12 10e-12} {-10e-12 10e-12}}

test constraint-search-14 {a search past its count of runs fails} -body {
    set saved $tardy::constraint::most_runs
    set counts {}
    set needed [dict get [tardy::constraint::run_rule [tardy::constraint::near_search 100e-12 setup_falling] {flat 120e-12}] runs]
    set tardy::constraint::most_runs $needed
    lappend counts [dict get [tardy::constraint::run_rule [tardy::constraint::near_search 100e-12 setup_falling] {flat 120e-12}] status]
    set tardy::constraint::most_runs [expr {$needed - 1}]
    lappend counts [catch {tardy::constraint::run_rule [tardy::constraint::near_search 100e-12 setup_falling] {flat 120e-12}} message] $message
    set tardy::constraint::most_runs $saved
    set counts
} -match glob -result {done 1 {the search did not end within * runs}}

test constraint-search-15 {a final bracket just wider than the resolution is not the end} -body {
    set outcomes {}
    foreach high {0.0250001e-12 0.025e-12} {
        set probes {}
        foreach {value pass} [list -0.025e-12 0 $high 1] {
            lappend probes [dict create value $value pass $pass measure "" stored $pass time "" placed 0]
        }
        set search [dict create probes $probes prior {} crossings 0 floor "" status active next {} placed {}]
        lappend outcomes [dict get [tardy::constraint::plan $search] status]
    }
    set outcomes
} -result {active done}

# Three probes on the parabola x = 5 - 25 y + 20 y^2 (x in ps), which
# crosses zero at 5 ps, where the line through the bracket's ends gives
# 5.8 ps
test constraint-estimate-1 {between two probes the line, and with a third the parabola in the measure} -body {
    set probes [list [dict create value 0.8e-12 pass 0 measure 0.2 placed 0] [dict create value 10.8e-12 pass 1 measure -0.2 placed 0]]
    set line [tardy::constraint::measure_estimate [dict create probes $probes prior {}] 0.8e-12 10.8e-12]
    lappend probes [dict create value 18.2e-12 pass 1 measure -0.4 placed 0]
    set curve [tardy::constraint::measure_estimate [dict create probes $probes prior {}] 0.8e-12 10.8e-12]
    list [format "%.4f %.4f" [expr {[lindex $line 0] * 1e12}] [expr {[lindex $line 1] * 1e12}]] \
        [format "%.4f %.4f" [expr {[lindex $curve 0] * 1e12}] [expr {[lindex $curve 1] * 1e12}]]
} -result {{5.8000 0.5000} {5.0000 0.8000}}

test constraint-estimate-2 {after two landings on one side the staying end's measure is halved} -body {
    set probes [list [dict create value 0.0 pass 0 measure 0.4 placed 0] [dict create value 20e-12 pass 1 measure -0.1 placed 1] \
        [dict create value 10e-12 pass 1 measure -0.2 placed 1]]
    format %.4f [expr {[lindex [tardy::constraint::measure_estimate [dict create probes $probes prior {}] 0.0 10e-12] 0] * 1e12}]
} -result 5.0000

# exp(-1.1 * 100 / 50) - exp(-(0.2 + 1.1) * 100 / 50) = 0.1108032 - 0.0742736
test constraint-estimate-3 {a delay measure is straightened on its law, and a hold's is kept} -body {
    set search [dict create law {100e-12 1.1} prior {tau 50e-12}]
    list [format %.7f [tardy::constraint::straightened $search 0.2]] [format %.7f [tardy::constraint::straightened $search 0.0]] \
        [tardy::constraint::straightened [dict create prior {}] 0.2]
} -result {0.0365296 0.0000000 0.2}

test constraint-estimate-4 {the resolution times are asked only while the failing end did not store} -body {
    set probes [list [dict create value 0.0 pass 0 measure 0.2 stored 1 time 3e-10 placed 0] \
        [dict create value 10e-12 pass 1 measure -0.2 stored 1 time 1e-10 placed 0]]
    set stored [tardy::constraint::estimate [dict create probes $probes prior {tau 50e-12}] 0.0 10e-12]
    set line [tardy::constraint::measure_estimate [dict create probes $probes prior {tau 50e-12}] 0.0 10e-12]
    expr {$stored eq $line}
} -result 1

test constraint-estimate-5 {a passing probe on its plateau sets no estimate from one side} -body {
    set probes [list [dict create value 10e-12 pass 1 measure -0.08 stored 1 time "" placed 0] \
        [dict create value 20e-12 pass 1 measure -0.09 stored 1 time "" placed 0]]
    set flat [tardy::constraint::measure_estimate [dict create probes $probes prior {}] "" 10e-12]
    lset probes 0 [dict replace [lindex $probes 0] measure -0.04]
    lset probes 1 [dict replace [lindex $probes 1] measure -0.045]
    set steep [tardy::constraint::measure_estimate [dict create probes $probes prior {}] "" 10e-12]
    list $flat [format %.1f [expr {[lindex $steep 0] * 1e12}]]
} -result {{} -70.0}

test constraint-fit-1 {a finished search gives back the slope of its measure at the crossing} -body {
    set search [tardy::constraint::run_rule [tardy::constraint::near_search -100e-12 setup_falling] {smooth -113.3207e-12}]
    set slope [dict get [tardy::constraint::fit $search] slope]
    expr {abs($slope / (-0.3 / 12.0 * 1e12) - 1) < 0.1}
} -result 1

test constraint-fit-2 {a search with no measure on one side gives no slope} -body {
    tardy::constraint::fit [tardy::constraint::run_rule [tardy::constraint::near_search 100e-12 setup_falling] {flat 120e-12}]
} -result {}

# ------------------------------------------------------------------
# Progress
# ------------------------------------------------------------------

# Boundaries of a stub latch by search, in ps, apart at each corner
proc stub_boundary {item} {
    lassign $item corner kind edge i j
    set setup [expr {-30 + 40 * $i + 25 * $j + ($edge eq "fall" ? 100 : 0)}]
    set moved [dict get {tt_extracted 0 tt_plain 5 tt_aged 3} $corner]
    switch -- $kind {
        setup_falling   { set value $setup }
        hold_falling    { set value [expr {-$setup + 30 + 5 * $i}] }
        min_pulse_width { set value [expr {100 + 50 * $i}] }
    }
    return [expr {($value + $moved) * 1e-12}]
}

# A round that answers every probe by the smooth rule, counting rounds
# and the last round in which each corner had a search
proc stub_round {cell netlists searches args} {
    incr ::stub_rounds
    dict for {item search} $searches {
        dict set ::stub_last [lindex $item 0] $::stub_rounds
        set outcomes [lmap value [tardy::constraint::probes $search] {smooth [stub_boundary $item] $value}]
        dict set searches $item [tardy::constraint::advance $search $outcomes]
    }
    return $searches
}

test constraint-progress-1 {the searches print progress at least every 30 rounds and each corner when it ends} -setup {
    set folder [scratch_build constraint-progress-1]
    foreach corner {tt_extracted tt_plain tt_aged} {
        tardy::write_file [file join $folder netlists $corner $latch.spice] "* stub\n"
    }
    rename tardy::constraint::round stub_saved_round
    rename stub_round tardy::constraint::round
    rename tardy::say stub_saved_say
    proc tardy::say {message} {
        lappend ::stub_said [list $::stub_rounds $message]
    }
    set ::stub_rounds 0
    set ::stub_last {}
    set ::stub_said {}
} -body {
    set found [tardy::constraint::run $latch {tt_extracted tt_plain tt_aged} $thresholds]
    set gaps {}
    set last 0
    set ended {}
    set runs 0
    foreach entry $::stub_said {
        lassign $entry round message
        if {[regexp {^constraints: \S+: round (\d+), searches done (\d+) of 126, runs (\d+) so far$} $message -> at done made]} {
            lappend gaps [expr {$round - $last}]
            set last $round
        } elseif {[regexp {^constraints: \S+ (\S+): searches 42, runs (\d+) } $message -> corner made]} {
            lappend ended $corner [expr {$round == [dict get $::stub_last $corner]}]
            incr runs $made
        }
    }
    lappend gaps [expr {$::stub_rounds - $last}]
    set total 0
    dict for {key figures} [dict get $found results] {
        incr total [dict get $figures runs]
    }
    list [expr {$::stub_rounds > 30}] [expr {[tcl::mathfunc::max {*}$gaps] <= 30}] [lsort -stride 2 $ended] [expr {$runs == $total}]
} -cleanup {
    rename tardy::constraint::round stub_round
    rename stub_saved_round tardy::constraint::round
    rename tardy::say {}
    rename stub_saved_say tardy::say
} -result {1 1 {tt_aged 1 tt_extracted 1 tt_plain 1} 1}

# ------------------------------------------------------------------
# Criteria
# ------------------------------------------------------------------

# Probe outputs {final lowest highest crossing} of a data edge at 1 ns
# against a reference delay of 100 ps, and of a hold at the rails
test constraint-criterion-1 {a delay 9.9% over its reference passes and 10.1% fails, for either level stored} -body {
    set outcomes {}
    foreach {check share} {1.8 0.099 1.8 0.101 0.0 0.101 0.0 0.099} {
        set crossing [expr {1e-9 + 100e-12 * (1 + $share)}]
        foreach kind {setup_falling min_pulse_width} {
            set outcome [tardy::constraint::measure $kind [list $check 0.0 1.8 $crossing] $check 1e-9 100e-12 0.1]
            lappend outcomes [dict get $outcome pass] [format %.4f [dict get $outcome measure]]
        }
    }
    set outcomes
} -result {1 -0.0010 1 -0.0010 0 0.0010 0 0.0010 0 0.0010 0 0.0010 1 -0.0010 1 -0.0010}

test constraint-criterion-2 {a hold whose output moves by 9.9% of VDD passes and by 10.1% fails, from either rail} -body {
    set outcomes {}
    foreach levels {{1.8 1.6218 1.8 -1} {1.8 1.6182 1.8 -1} {0.0 0.0 0.1818 -1} {0.0 0.0 0.1782 -1}} {
        set check [lindex $levels 0]
        set outcome [tardy::constraint::measure hold_falling $levels $check 1e-9 1.0 0.1]
        lappend outcomes [dict get $outcome pass] [format %.4f [dict get $outcome measure]]
    }
    set outcomes
} -result {1 -0.0010 0 0.0010 0 0.0010 1 -0.0010}

test constraint-criterion-3 {an output that does not store its level or never crosses has no measure} -body {
    set outcomes {}
    foreach levels {{0.3 0.0 1.8 1.1e-9} {1.8 0.0 1.8 -1}} {
        set outcome [tardy::constraint::measure setup_falling $levels 1.8 1e-9 100e-12 0.1]
        lappend outcomes [dict get $outcome pass] [dict get $outcome measure]
    }
    set outcome [tardy::constraint::measure hold_falling {0.0 0.0 1.8 -1} 1.8 1e-9 1.0 0.1]
    lappend outcomes [dict get $outcome pass] [dict get $outcome measure] [dict get $outcome stored]
} -result {0 {} 0 {} 0 {} 0}

test constraint-criterion-4 {a probe output with a field missing or garbled fails} -body {
    list [catch {tardy::constraint::measure setup_falling {1.8 0.0 1.8} 1.8 1e-9 100e-12 0.1} one] $one \
         [catch {tardy::constraint::measure hold_falling {1.8 nan 1.8 -1} 1.8 1e-9 1.0 0.1} two] $two \
         [catch {tardy::constraint::measure setup_falling {1.8 0.0 1.8 1.1e-9} 1.8 1e-9 0.0 0.1} three] $three
} -result {1 {a probe gives four levels, not '1.8 0.0 1.8'} 1 {probe level: not a number 'nan'} 1 {setup_falling: the reference delay must be above zero, not '0.0'}}

test constraint-criterion-5 {the degradation is read from the kit's Liberty of the latch} -body {
    tardy::constraint::degradation sky130_fd_sc_hd__lpflow_inputisolatch_1
} -result 0.1

# The crossing lines of a probe on known outputs: one rises through the
# threshold twice and ends high, the other never rises through it
test constraint-criterion-6 {the deck's last crossing matches known outputs in ngspice} -setup {
    set folder [scratch_build constraint-criterion-6]
} -body {
    set text [tardy::constraint::measure_text Q 1.8 3e-9 $thresholds tardy_cross]
    set found {}
    foreach wave {{0 0 0.3n 0 0.4n 1.8 0.5n 1.8 0.6n 0 1n 0 1.2n 1.8 3n 1.8} {0 0 0.3n 0 0.4n 0.5 3n 0.5}} {
        set deck [join [list "* last crossing of a known output" "Vq Q 0 pwl($wave)" \
            ".control" "tran 1p 3n 0 0.5p" $text "echo tardy_done" ".endc" ".end"] \n]
        set run [lindex [tardy::pool::run [list [dict create name crossing deck $deck points 1]]] 0]
        regexp -line {^tardy_cross\s+\S+\s+\S+\s+\S+\s+(\S+)} [tardy::pool::log_text $run] -> crossing
        lappend found [format %.2f [expr {$crossing * 1e12}]]
    }
    set found
} -result {1100.00 -1000000000000.00}

# ------------------------------------------------------------------
# Starts
# ------------------------------------------------------------------

# Results of finished searches by grid position for the start tests
proc finished {corner kind edge values} {
    set results {}
    foreach {i j value} $values {
        dict set results [list $corner $kind $edge $i $j] [dict create value $value model {slope -2.5e10}]
    }
    return $results
}

test constraint-start-1 {the first corner starts around zero, then from a guess on its neighbours} -body {
    set results [finished tt_extracted setup_falling rise {0 0 -24e-12 0 1 86e-12 1 0 -214e-12}]
    set wide [tardy::constraint::start_first {} tt_extracted {setup_falling rise 0 0}]
    set plane [tardy::constraint::start_first $results tt_extracted {setup_falling rise 1 1}]
    set line [tardy::constraint::start_first $results tt_extracted {setup_falling rise 0 2}]
    set single [tardy::constraint::start_first [finished tt_extracted setup_falling rise {0 0 -24e-12}] tt_extracted {setup_falling rise 1 0}]
    lmap search [list $wide $plane $line $single] {format "%s %.1f %.1f" [dict get $search start] [expr {[dict get $search low] * 1e12}] [expr {[dict get $search high] * 1e12}]}
} -result {{near -400.0 400.0} {guess -104.0 -104.0} {guess 196.0 196.0} {near -324.0 276.0}}

test constraint-start-2 {a later corner starts from the first, moved by its neighbours} -body {
    set results [finished tt_extracted setup_falling rise {0 0 -24e-12 0 1 86e-12}]
    dict set results {tt_aged setup_falling rise 0 0} [dict create value -22e-12 model {}]
    set alone [tardy::constraint::start_later $results tt_extracted tt_aged {setup_falling rise 0 0}]
    set moved [tardy::constraint::start_later $results tt_extracted tt_aged {setup_falling rise 0 1}]
    set pulse [tardy::constraint::start_later [finished tt_extracted min_pulse_width rise {0 0 -3e-12}] tt_extracted tt_aged {min_pulse_width rise 0 0}]
    lmap search [list $alone $moved $pulse] {format "%s %.1f" [dict get $search start] [expr {[lindex [tardy::constraint::probes $search] 0] * 1e12}]}
} -result {{guess -24.0} {guess 88.0} {guess 0.0}}

# ------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------

# Time at which a list of PWL corner points crosses a level, first crossing
proc crossing {points level} {
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq ""} {
            break
        }
        if {($v0 - $level) * ($v1 - $level) < 0 || ($v1 == $level && $v0 != $level)} {
            return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    return ""
}

# Pairs of the list, stepping two at a time over overlapping windows
proc pairs {points} {
    set out {}
    foreach {t v} $points {
        lappend out $t $v
    }
    return $out
}

test constraint-wave-1 {a setup value is the lead of the data crossing over the closing enable} -body {
    lassign [tardy::constraint::waveforms setup_falling rise 0.5e-9 1.5e-9 100e-12 $thresholds] enable data stop check
    format "%.3f %.3f" [expr {([crossing $enable 0.9] - [crossing $data 0.9]) / 1e-12}] $check
} -result {100.000 1.800}

test constraint-wave-2 {a hold value is the lag of the data crossing, and the old level must stay} -body {
    lassign [tardy::constraint::waveforms hold_falling fall 0.01e-9 0.5e-9 -40e-12 $thresholds] enable data stop check
    format "%.3f %.3f %d" [expr {([crossing $data 0.9] - [crossing $enable 0.9]) / 1e-12}] $check [expr {[lindex $data 1] == 1.8}]
} -result {-40.000 1.800 1}

test constraint-wave-3 {a pulse width is the time between its crossings, wide and narrow} -body {
    set widths {}
    foreach value {2000e-12 100e-12} {
        lassign [tardy::constraint::waveforms min_pulse_width rise 1.5e-9 0.01e-9 $value $thresholds] enable
        set open [lrange $enable 6 end]
        set rise [crossing $open 0.9]
        set fall [crossing [lrange $open 2 end] 0.9]
        lappend widths [format %.3f [expr {($fall - $rise) / 1e-12}]]
    }
    set widths
} -result {2000.000 100.000}

# ------------------------------------------------------------------
# Constraint decks
# ------------------------------------------------------------------

test constraint-deck-1 {probe levels are read by index} -body {
    tardy::constraint::probe_levels "tardy_probe 0 1.8 1.79 1.8 1.2e-09 1.1e-9 3e-9\ntardy_probe 1 2.1E-05 0 0.4 -1 3e-9 0\ntardy_done\n" {0 1} deck.sp
} -result {0 {1.8 1.79 1.8 1.2e-9 1.1e-9 3e-9} 1 {2.1e-5 0.0 0.4 -1.0 3e-9 0.0}}

test constraint-deck-2 {a missing probe level fails with the deck named} -body {
    tardy::constraint::probe_levels "tardy_probe 0 1.8 1.79 1.8 1e-9 1e-9 0\ntardy_done\n" {0 1} build/cache/abc/deck.sp
} -returnCodes error -result {build/cache/abc/deck.sp: no output level for probe 1}

test constraint-deck-3 {a garbled probe level fails with the deck named} -body {
    tardy::constraint::probe_levels "tardy_probe 0 1.8 nan 1.8 1e-9 1e-9 0\n" {0} build/cache/abc/deck.sp
} -returnCodes error -result {build/cache/abc/deck.sp probe 0: not a number 'nan'}

test constraint-deck-4 {a probe line with a field missing fails with the deck named} -body {
    tardy::constraint::probe_levels "tardy_probe 0 1.8 1.79 1.8 1e-9 1e-9\n" {0} build/cache/abc/deck.sp
} -returnCodes error -result {build/cache/abc/deck.sp: garbled probe line: tardy_probe 0 1.8 1.79 1.8 1e-9 1e-9}

test constraint-deck-5 {a probe reported twice fails with the deck named} -body {
    tardy::constraint::probe_levels "tardy_probe 0 1.8 1.79 1.8 1e-9 1e-9 0\ntardy_probe 0 0 0 0 0 0 0\n" {0} build/cache/abc/deck.sp
} -returnCodes error -result {build/cache/abc/deck.sp: probe 0 is reported twice}

test constraint-outcome-1 {the resolution time of a setup is taken from the band of the rail where Q ends, and a hold has none} -body {
    set found {}
    foreach {kind levels} {
        setup_falling {1.8 0 1.8 1.2e-9 1.3e-9 2e-9}
        setup_falling {0.001 0 1.0 -1 2e-9 1.4e-9}
        setup_falling {0.9 0 1.0 -1 2e-9 2e-9}
        hold_falling  {1.8 1.7 1.8 -1 1.3e-9 2e-9}
    } {
        set check [expr {$kind eq "hold_falling" ? 1.8 : 1.8}]
        set outcome [tardy::constraint::probe_outcome $kind $levels $check 1.1e-9 1e-9 100e-12 0.1]
        set time [dict get $outcome time]
        lappend found [dict get $outcome pass] [dict get $outcome stored] [expr {$time eq "" ? "-" : [format %.3g $time]}]
    }
    lappend found [catch {tardy::constraint::probe_outcome setup_falling {1.8 0 1.8 1.2e-9 1.3e-9} 1.8 1.1e-9 1e-9 100e-12 0.1} message] $message
} -result {1 1 3e-10 0 0 4e-10 0 0 - 1 1 - 1 {a probe gives six figures, not '1.8 0 1.8 1.2e-9 1.3e-9'}}

# ------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------

# One setup, hold and pulse width of the extracted latch at tt_extracted,
# each found by a search from a near start and then checked by lone
# transients from a deck of their own, at the value and 0.05 ps short
proc second {folder kind edge enable_slew data_slew start} {
    global latch thresholds
    set netlist [tardy::netlists::path tt_extracted $latch]
    set key [list tt_extracted $kind $edge 0 0]
    set searches [dict create $key [tardy::constraint::near_search $start $kind 20e-12]]
    set searches [tardy::constraint::finish $latch [dict create tt_extracted $netlist] $searches \
        [list [expr {$enable_slew * 1e9}]] [list [expr {$data_slew * 1e9}]] 0.5e-15 $thresholds 0.1]
    set value [tardy::constraint::result [dict get $searches $key] $kind]
    set at [tardy::constraint::lone_measure $latch $netlist $kind $edge $enable_slew $data_slew $value $thresholds]
    set short [tardy::constraint::lone_measure $latch $netlist $kind $edge $enable_slew $data_slew [expr {$value - 0.05e-12}] $thresholds]
    return [list [dict get $at pass] [dict get $short pass] [format %.4f [dict get $at measure]] \
        [expr {[dict get $short measure] eq "" ? "-" : [format %.4f [dict get $short measure]]}] [format %.3f [expr {$value * 1e12}]]]
}

test constraint-second-1 {at the written setup D to Q is within 10% of its reference, and 0.05 ps short it is not} -setup {
    set folder [scratch_build constraint-second-1]
    tardy::netlists::run [list $latch]
} -body {
    lrange [second $folder setup_falling rise 0.01e-9 0.01e-9 -23e-12] 0 1
} -result {1 0}

test constraint-second-2 {at the written hold Q moves by at most 10% of VDD, and 0.05 ps short by more} -setup {
    set folder [scratch_build constraint-second-2]
    tardy::netlists::run [list $latch]
} -body {
    lrange [second $folder hold_falling fall 0.5e-9 0.5e-9 40e-12] 0 1
} -result {1 0}

test constraint-second-3 {at the written pulse width SLEEP_B to Q is within 10% of its reference, and 0.05 ps short it is not} -setup {
    set folder [scratch_build constraint-second-3]
    tardy::netlists::run [list $latch]
} -body {
    lrange [second $folder min_pulse_width rise 0.01e-9 0.01e-9 250e-12] 0 1
} -result {1 0}

test constraint-second-4 {at the largest slews of the tt table the lone check measures the written setup and hold of rising D} -setup {
    set folder [scratch_build constraint-second-4]
    tardy::netlists::run [list $latch]
} -body {
    concat [lrange [second $folder setup_falling rise 1.5e-9 1.5e-9 -280e-12] 0 1] \
        [lrange [second $folder hold_falling rise 1.5e-9 1.5e-9 320e-12] 0 1]
} -result {1 0 1 0}

# The boundary of one constraint of the extracted latch at tt_extracted,
# searched at a point between the grid values of the committed CI
# sample's table, against that table read there by bilinear
# interpolation, as {within table boundary share}, held to 5% of the
# boundary or 2 ps, the larger. The search starts 20 ps either side of
# the table's value.
proc between {kind edge enable_slew data_slew} {
    global latch thresholds
    set path [tardy::source_path libs lpflow_ci tt_extracted tardy_lpflow_tt_extracted.lib]
    lassign [tardy::cells::latch_arcs $latch] data_arc enable_arc
    with_kit_text [tardy::read_file $path] {
        lassign [tardy::kit::constraint_table $latch [dict get $data_arc pin] [dict get $enable_arc pin] $kind ${edge}_constraint] \
            related constrained rows
    }
    set table [expr {[tardy::refine::interpolate $related $constrained $rows $enable_slew $data_slew] * 1e-9}]
    set netlist [tardy::netlists::path tt_extracted $latch]
    set key [list tt_extracted $kind $edge 0 0]
    set searches [dict create $key [tardy::constraint::near_search $table $kind 20e-12]]
    set searches [tardy::constraint::finish $latch [dict create tt_extracted $netlist] $searches \
        [list $enable_slew] [list $data_slew] 0.5e-15 $thresholds 0.1]
    set boundary [tardy::constraint::result [dict get $searches $key] $kind]
    set share [tardy::refine::error_ratio $boundary $table]
    return [list [expr {$share <= 1.0}] [format %.2f [expr {$table * 1e12}]] [format %.2f [expr {$boundary * 1e12}]] [format %.2f $share]]
}

test constraint-between-1 {the setup of rising D at SLEEP_B slew 0.01 ns and D slew 0.255 ns lies within the bound of the committed table} -setup {
    set folder [scratch_build constraint-between-1]
    tardy::netlists::run [list $latch]
} -body {
    lindex [between setup_falling rise 0.01 0.255] 0
} -result 1

test constraint-between-2 {the hold of falling D at SLEEP_B slew 0.3 ns and D slew 0.1 ns, off every grid value, lies within the bound of the committed table} -setup {
    set folder [scratch_build constraint-between-2]
    tardy::netlists::run [list $latch]
} -body {
    lindex [between hold_falling fall 0.3 0.1] 0
} -result 1

# Constraint index values and values of the latch in a kit Liberty file,
# as {related constrained values} with every value of its setup, hold
# and pulse width tables in ns
proc kit_constraints {path} {
    global latch
    set text [tardy::read_file $path]
    set start [string first "cell (\"$latch\")" $text]
    set body [string range $text $start [tardy::kit::close_brace $text [string first "\{" $text $start]]]
    set values {}
    foreach {- group} [regexp -all -inline {(?:rise|fall)_constraint\s*\("[^"]*"\)\s*\{([^\}]*)\}} $body] {
        regexp {values\s*\(([^)]*)\)} $group -> list
        lappend values {*}[tardy::kit::numbers [string map {\" "" \\ "" \n ""} $list] $path]
    }
    lassign [tardy::constraint::grid $latch] related constrained
    if {[regexp {index_1\("([^"]+)"\);\s*index_2\("([^"]+)"\)} $body -> first second]} {
        set related [tardy::kit::numbers $first $path]
        set constrained [tardy::kit::numbers $second $path]
    }
    return [list $related $constrained $values]
}

# Times of the corner points of a pulse or pwl source text after zero
proc source_times {text} {
    if {[regexp {^pulse\((\S+) (\S+) (\S+) (\S+)} $text -> - - delay rise]} {
        return [list $delay [expr {$delay + $rise}]]
    }
    regexp {^pwl\((.*)\)$} $text -> points
    return [lrange [lmap {time level} $points {expr {$time > 0 ? $time : [continue]}}] 0 end]
}

test constraint-lone-1 {the lone check places every edge after time zero at every slew of the tt and ss tables} -body {
    set kit [file dirname [tardy::kit::path liberty]]
    set faults {}
    set cases 0
    foreach file {sky130_fd_sc_hd__tt_025C_1v80.lib sky130_fd_sc_hd__ss_100C_1v60.lib} {
        lassign [kit_constraints [file join $kit $file]] related constrained values
        foreach kind {setup_falling hold_falling min_pulse_width} {
            foreach edge {rise fall} {
                foreach enable_ns $related {
                    foreach data_ns $constrained {
                        set enable_slew [expr {$enable_ns * 1e-9}]
                        set data_slew [expr {$data_ns * 1e-9}]
                        set tried [lmap value $values {expr {$value * 1e-9}}]
                        if {$kind eq "setup_falling"} {
                            set reference [tardy::constraint::reference_value $kind $enable_slew $data_slew $thresholds]
                            lappend tried $reference
                            set far [tardy::constraint::lone_stimulus $kind $edge $enable_slew $data_slew $reference $thresholds]
                        }
                        foreach value $tried {
                            if {$kind eq "min_pulse_width" && $value < 0} {
                                continue
                            }
                            incr cases
                            set lone [tardy::constraint::lone_stimulus $kind $edge $enable_slew $data_slew $value $thresholds]
                            set times [concat [source_times [dict get $lone enable]] [source_times [dict get $lone data]] [dict get $lone starts]]
                            set gap [switch -- $kind {
                                setup_falling   { expr {[dict get $lone closing] - [dict get $lone input] - $value} }
                                hold_falling    { expr {[dict get $lone input] - [dict get $lone closing] - $value} }
                                min_pulse_width { expr {[dict get $lone closing] - [dict get $lone input] - $value} }
                            }]
                            if {[tcl::mathfunc::min {*}$times] < 1e-9 * (1 - 1e-9) || abs($gap) > 1e-16
                                    || [tcl::mathfunc::max {*}$times] >= [dict get $lone stop]
                                    || ($kind eq "setup_falling" && $value <= $reference && abs([dict get $lone closing] - [dict get $far closing]) > 1e-16)} {
                                lappend faults [list $file $kind $edge $enable_ns $data_ns $value]
                            }
                        }
                    }
                }
            }
        }
    }
    list [expr {$cases > 1000}] $faults
} -result {1 {}}

test constraint-lone-2 {a lone reference must switch after its input crossing, and a lone check takes the three kinds alone} -body {
    set outcomes {}
    foreach crossing {2.0e-9 2.0001e-9} {
        set code [catch {tardy::constraint::lone_reference $latch setup_falling rise [dict create levels [list 1.8 0 1.8 $crossing] input 2.0e-9]} message]
        lappend outcomes $code [expr {$code ? $message : [format %.3g $message]}]
    }
    lappend outcomes [catch {tardy::constraint::lone_stimulus nokind rise 0.01e-9 0.01e-9 0.0 $thresholds} message] $message
} -result {1 {sky130_fd_sc_hd__lpflow_inputisolatch_1 setup_falling rise: the lone reference run did not switch the output} 0 1e-13 1 {a lone check takes setup_falling, hold_falling or min_pulse_width, not nokind}}

test constraint-lone-3 {a lone transient with no level line, a garbled one or one short of a figure fails with its deck named} -setup {
    set folder [scratch_build constraint-lone-3]
} -body {
    set outcomes {}
    foreach line {"" "tardy_lone 1.8 0.0 nan 2e-9 0 0" "tardy_lone 1.8 0.0 1.8 2e-9 0"} {
        set deck [join [list "* lone level line" "Vq q 0 1" ".control" "op" "echo $line" "echo tardy_done" ".endc" ".end"] \n]
        set run [lindex [tardy::pool::run [list [dict create name lone deck $deck points 1]]] 0]
        lappend outcomes [catch {tardy::constraint::lone_levels $run} message] [string map [list $run DECK] $message]
    }
    set outcomes
} -result {1 {DECK/deck.sp: no output level} 1 {DECK/deck.sp output level: not a number 'nan'} 1 {DECK/deck.sp: garbled output level line: tardy_lone 1.8 0.0 1.8 2e-9 0}}

# ------------------------------------------------------------------
# Study of the kit's values
# ------------------------------------------------------------------

source [file join [file dirname $::tardy_tests] bin latch_study]

# A tables file of the latch at tt_extracted with the given constraints,
# or none where constraints is empty
proc study_tables {folder constraints} {
    global latch
    set data [dict create cell $latch corner tt_extracted slews {} loads {} pins {} arcs {}]
    if {$constraints ne ""} {
        dict set data constraints $constraints
    }
    tardy::write_file [file join $folder tables tt_extracted $latch.tcl] "$data\n"
}

test constraint-study-1 {the study reads the written and kit tables on one grid, and a missing, short or garbled table fails} -setup {
    set folder [scratch_build constraint-study-1]
} -body {
    set grid {0.01 0.5 1.5}
    set table {{1e-12 2e-12 3e-12} {4e-12 5e-12 6e-12} {7e-12 8e-12 9e-12}}
    set good [dict create related $grid constrained $grid degradation 0.1 tables [dict create \
        setup_falling [dict create rise $table fall $table] hold_falling [dict create rise $table fall $table]]]
    set short $good
    dict set short tables hold_falling fall [lrange $table 0 1]
    set garbled $good
    dict set garbled tables setup_falling rise [lreplace $table 2 2 {7e-12 nan 9e-12}]
    set outcomes {}
    foreach {name constraints} [list none "" grid [dict replace $good related {0.01 0.5 2.0}] short $short garbled $garbled good $good] {
        study_tables $folder $constraints
        if {[catch {latch_study::tables $latch tt_extracted} found]} {
            lappend outcomes $name [string map [list $folder BUILD] $found]
        } else {
            lappend outcomes $name [format "%.4f %.1f" [expr {[lindex [dict get $found kit setup_falling rise] 0 0] * 1e12}] \
                [expr {[lindex [dict get $found written hold_falling fall] 2 1] * 1e12}]]
        }
    }
    file delete [file join $folder tables tt_extracted $latch.tcl]
    lappend outcomes missing [catch {latch_study::tables $latch tt_extracted}]
} -result {none {BUILD/tables/tt_extracted/sky130_fd_sc_hd__lpflow_inputisolatch_1.tcl holds no constraint tables} grid {the constraint grid of BUILD/tables/tt_extracted/sky130_fd_sc_hd__lpflow_inputisolatch_1.tcl is not the kit's (0.01 0.5 1.5 by 0.01 0.5 1.5)} short {written hold_falling fall of sky130_fd_sc_hd__lpflow_inputisolatch_1 at tt_extracted does not fit its grid} garbled {written setup_falling rise: not a number 'nan'} good {0.7793 8.0} missing 1}

test constraint-study-2 {the study counts passes and losses and gives the range of its figures in either order} -body {
    set outcomes {}
    foreach order {{0 1 2} {2 1 0}} {
        set found {}
        foreach index $order {
            set figure [lindex {0.021 -0.0497 ""} $index]
            dict set found [list setup_falling rise 0 $index kit] [dict create figure $figure pass [expr {$figure ne "" && $figure <= 0.1}]]
        }
        dict set found {setup_falling rise 0 0 written} [dict create figure 0.5 pass 0]
        dict set found {hold_falling rise 0 0 kit} [dict create figure 0.5 pass 0]
        lappend outcomes [latch_study::tally $found setup_falling kit]
    }
    set outcomes
} -result {{2 3 1 {-4.97% to +2.10%}} {2 3 1 {-4.97% to +2.10%}}}

test constraint-start-3 {a hold starts from the setup of its point, mirrored} -body {
    set results [finished tt_extracted setup_falling rise {0 0 -24e-12 0 1 86e-12}]
    dict set results {tt_extracted hold_falling rise 0 0} [dict create value 26e-12 model {}]
    set alone [tardy::constraint::start_first $results tt_extracted {hold_falling rise 0 0}]
    set along [tardy::constraint::start_first $results tt_extracted {hold_falling rise 0 1}]
    dict set results {tt_plain setup_falling rise 0 1} [dict create value 110e-12 model {}]
    dict set results {tt_extracted hold_falling rise 0 1} [dict create value -83e-12 model {}]
    dict set results {tt_plain hold_falling rise 0 0} [dict create value -4e-12 model {}]
    set later [tardy::constraint::start_later $results tt_extracted tt_plain {hold_falling rise 0 1}]
    list [format "%.1f %.1f" [expr {[dict get $alone low] * 1e12}] [expr {[dict get $alone high] * 1e12}]] \
        [format "%.1f %.1f" [expr {[dict get $along low] * 1e12}] [expr {[dict get $along high] * 1e12}]] \
        [format "%s %.1f" [dict get $later start] [expr {[lindex [tardy::constraint::probes $later] 0] * 1e12}]]
} -result {{24.0 84.0} {-84.0 -84.0} {guess -107.0}}

cleanupTests
