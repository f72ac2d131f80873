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
