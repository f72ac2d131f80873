# ==========================================================================
# constraint.test  Bisection, latch stimulus and constraint decks
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set latch sky130_fd_sc_hd__lpflow_inputisolatch_1
set thresholds [tardy::characterise::thresholds]

# Rules with a known boundary. flat gives a pass or fail alone. law
# gives the resolution time t = a - tau ln|x - x0| (x in ps) on each
# side, with a glitch on the failing side only within reach of the
# boundary. dip gives a hold's margin, falling in a line through it.
proc flat {boundary value fine} {
    return [expr {$value >= $boundary}]
}

proc law {boundary value fine} {
    set distance [expr {abs($value - $boundary) * 1e12}]
    set pass [expr {$value >= $boundary}]
    if {$distance == 0} {
        set distance 1e-9
    }
    if {!$pass && $distance > 30} {
        return [dict create pass 0 time ""]
    }
    set time [expr {($pass ? 560e-12 : 575e-12) - 60e-12 * log($distance)}]
    return [dict create pass $pass time $time]
}

proc dip {boundary value fine} {
    set margin [expr {2.6e10 * ($value - $boundary)}]
    return [dict create pass [expr {$margin >= 0}] margin $margin]
}

# A rule whose boundary at the fine step lies 0.01 ps above the coarse one
proc shifted {boundary value fine} {
    return [law [expr {$fine ? $boundary + 0.01e-12 : $boundary}] $value $fine]
}

# Runs of plain halving from a bracket to the resolution, ends included
proc halving_runs {low high} {
    return [expr {2 + int(ceil(log(($high - $low) / 0.05e-12) / log(2)))}]
}

# The two ends of a finished search, both fine, around the boundary
proc bracket_holds {search boundary} {
    set high [tardy::constraint::result $search test]
    set low [dict get $search low]
    set fine_ends 0
    foreach probe [dict get $search probes] {
        if {[dict get $probe fine] && [dict get $probe value] in [list $low $high]} {
            incr fine_ends
        }
    }
    return [expr {$high >= $boundary && $low < $boundary && $high - $low <= 0.05e-12 * (1 + 1e-9) && $fine_ends == 2}]
}

# ------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------

test constraint-search-1 {a wide search by the resolution time ends on a fine bracket with fewer runs than halving} -body {
    set outcomes {}
    foreach boundary {-113.3207e-12 651.5503e-12 -24.6e-12} {
        set search [tardy::constraint::run_rule [tardy::constraint::wide_search setup_falling] [list law $boundary]]
        lappend outcomes [bracket_holds $search $boundary] [expr {[dict get $search runs] < [halving_runs -3.2e-9 3.2e-9]}]
    }
    set outcomes
} -result {1 1 1 1 1 1}

test constraint-search-2 {a near search by the resolution time needs fewer runs than halving its bracket} -body {
    set outcomes {}
    foreach {start boundary} {-100e-12 -113.3207e-12 -100e-12 -61.2e-12 200e-12 249.99e-12} {
        set search [tardy::constraint::run_rule [tardy::constraint::near_search $start setup_falling] [list law $boundary]]
        lappend outcomes [bracket_holds $search $boundary] [expr {[dict get $search runs] < [halving_runs 0 100e-12]}]
    }
    set outcomes
} -result {1 1 1 1 1 1}

test constraint-search-3 {a hold search by its dip margin needs fewer runs than halving} -body {
    set outcomes {}
    foreach {start boundary} {-200e-12 -234.4e-12 -200e-12 -151e-12} {
        set search [tardy::constraint::run_rule [tardy::constraint::near_search $start hold_falling] [list dip $boundary]]
        lappend outcomes [bracket_holds $search $boundary] [expr {[dict get $search runs] < [halving_runs 0 100e-12]}]
    }
    set outcomes
} -result {1 1 1 1}

test constraint-search-4 {a rule with no resolution time still ends on the passing end} -body {
    set outcomes {}
    foreach boundary {123.4567e-12 -1e-15 0.0 2.9e-9} {
        set search [tardy::constraint::run_rule [tardy::constraint::wide_search hold_falling] [list flat $boundary]]
        lappend outcomes [bracket_holds $search $boundary] [expr {[dict get $search runs] <= [halving_runs -3.2e-9 3.2e-9] + 2}]
    }
    set outcomes
} -result {1 1 1 1 1 1 1 1}

test constraint-search-5 {the written end is fine where the coarse boundary differs} -body {
    set search [tardy::constraint::run_rule [tardy::constraint::near_search -100e-12 setup_falling] [list shifted -113.3207e-12]]
    bracket_holds $search -113.3107e-12
} -result 1

test constraint-search-6 {a near search falls back to the wide bracket when the boundary lies just outside it} -body {
    set outcomes {}
    foreach boundary {150.001e-12 49.999e-12} {
        set search [tardy::constraint::run_rule [tardy::constraint::near_search 100e-12 setup_falling] [list law $boundary]]
        set status [dict get $search status]
        set search [tardy::constraint::run_rule [tardy::constraint::fall_back $search setup_falling] [list law $boundary]]
        lappend outcomes $status [dict get $search fallback] [bracket_holds $search $boundary]
    }
    set outcomes
} -result {above 1 1 below 1 1}

test constraint-search-7 {a boundary just inside a near bracket needs no fallback} -body {
    set outcomes {}
    foreach boundary {149.999e-12 50.001e-12} {
        set search [tardy::constraint::run_rule [tardy::constraint::near_search 100e-12 setup_falling] [list law $boundary]]
        lappend outcomes [dict get $search status] [dict exists $search fallback] [bracket_holds $search $boundary]
    }
    set outcomes
} -result {done 0 1 done 0 1}

test constraint-search-8 {a wide search that is not bracketed fails, at either end} -body {
    set messages {}
    foreach boundary {3.2001e-9 -3.2001e-9} {
        set search [tardy::constraint::run_rule [tardy::constraint::wide_search setup_falling] [list law $boundary]]
        lappend messages [dict get [tardy::constraint::fall_back $search setup_falling] status] \
            [catch {tardy::constraint::result $search "setup rise"} message] $message
    }
    set messages
} -result {above 1 {setup rise: not bracketed, the latch still fails at the high end 3.2e-9 s} below 1 {setup rise: not bracketed, the latch already passes at the low end -3.2e-9 s}}

test constraint-search-9 {a guess crosses to the other side, and falls back after three misses} -body {
    set outcomes {}
    foreach {guess boundary} {-100e-12 -113.3207e-12 -120e-12 -113.3207e-12 0.0 -1.2e-9} {
        set search [tardy::constraint::run_rule [tardy::constraint::search_guess $guess] [list law $boundary]]
        lappend outcomes [dict get $search status]
        if {[dict get $search status] eq "done"} {
            lappend outcomes [bracket_holds $search $boundary]
        }
    }
    set outcomes
} -result {done 1 done 1 below}

test constraint-search-10 {a pulse width is never searched below zero} -body {
    set near [tardy::constraint::near_search 20e-12 min_pulse_width]
    set guess [tardy::constraint::run_rule [tardy::constraint::search_guess 10e-12 {} 0.0] [list law -1e-12]]
    list [dict get $near low] [dict get $guess status] [tcl::mathfunc::min 0.0 {*}[lmap probe [dict get $guess probes] {dict get $probe value}]]
} -result {0.0 below 0.0}

test constraint-search-11 {outcomes of the wrong count or kind fail} -body {
    set search [tardy::constraint::wide_search setup_falling]
    list [catch {tardy::constraint::advance $search {1}} one] $one \
         [catch {tardy::constraint::advance $search {0 yes}} two] $two \
         [catch {tardy::constraint::advance $search {0 {pass 1 time nan}}} three] $three
} -result {1 {the search needs 2 outcome(s), not 1} 1 {an outcome must be 0, 1 or a dict with pass 0 or 1, not 'yes'} 1 {outcome time: not a number 'nan'}}

test constraint-search-12 {a fail above a pass has no single boundary} -body {
    set search [tardy::constraint::search_new -100e-12 100e-12]
    set search [tardy::constraint::advance $search {0 1}]
    set value [lindex [tardy::constraint::probes $search] 0]
    catch {tardy::constraint::advance $search [list [dict create pass 0 time ""]]}
    set search [tardy::constraint::search_new -100e-12 100e-12]
    dict set search probes [list [dict create value 10e-12 pass 0 fine 0 time "" margin ""] \
        [dict create value 5e-12 pass 1 fine 0 time "" margin ""]]
    list [catch {tardy::constraint::ends $search 0} message] $message
} -result {1 {the latch fails at 1e-11 s and passes at 5e-12 s below it, so the search has no single boundary}}

test constraint-search-13 {the ends are the highest fail and the lowest pass, in either order} -body {
    set outcomes {}
    foreach order {{1 2 3 4} {4 3 2 1}} {
        set probes {}
        foreach index $order {
            set value [lindex {- -20e-12 -10e-12 10e-12 20e-12} $index]
            lappend probes [dict create value $value pass [expr {$value > 0}] fine 0 time "" margin ""]
        }
        lappend outcomes [tardy::constraint::ends [dict create probes $probes] 0]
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
            lappend probes [dict create value $value pass $pass fine 1 time "" margin "" placed 0]
        }
        set search [dict create probes $probes prior {} fine 1 crossings 0 floor "" status active next {} placed {}]
        lappend outcomes [dict get [tardy::constraint::plan $search] status]
    }
    set outcomes
} -result {active done}

test constraint-fit-1 {a finished search gives back the constants of its rule} -body {
    set search [tardy::constraint::run_rule [tardy::constraint::near_search -100e-12 setup_falling] {law -113.3207e-12}]
    set model [tardy::constraint::fit $search]
    list [expr {abs([dict get $model tau] - 60e-12) < 1e-12}] [expr {abs([dict get $model delay_pass] - 560e-12) < 5e-12}] \
        [expr {abs([dict get $model delay_fail] - 575e-12) < 5e-12}]
} -result {1 1 1}

test constraint-fit-2 {the dip slope of a finished hold search} -body {
    set search [tardy::constraint::run_rule [tardy::constraint::near_search -200e-12 hold_falling] {dip -234.4e-12}]
    set model [tardy::constraint::fit $search]
    list [format %.4g [dict get $model slope]] [dict exists $model tau]
} -result {2.6e+10 0}

test constraint-fit-3 {least squares solves a line and refuses a singular system} -body {
    list [lmap value [tardy::constraint::least_squares {{1 0 2} {1 1 5} {1 2 8}}] {format %.6f $value}] \
        [tardy::constraint::least_squares {{1 2 3} {2 4 6}}]
} -result {{2.000000 3.000000} {}}

test constraint-outcome-1 {the resolution time is taken from the band of the rail where the output ends} -body {
    set outcomes {}
    foreach levels {{1.8 0 1.8 1.3e-9 2e-9} {0.001 0 1.0 2e-9 1.4e-9} {0.001 0 0.1 2e-9 0} {0.9 0 1.0 2e-9 2e-9}} {
        set outcome [tardy::constraint::outcome $levels 1.8 setup_falling 1e-9]
        set time [dict get $outcome time]
        lappend outcomes [dict get $outcome pass] [expr {$time eq "" ? "-" : [format %.3g $time]}] [dict get $outcome margin]
    }
    set outcomes
} -result {1 3e-10 {} 0 4e-10 {} 0 - {} 0 - {}}

test constraint-outcome-2 {a hold that keeps its level has a dip margin, a captured one has none} -body {
    set margins {}
    foreach levels {{1.8 1.2 1.8 1.1e-9 2e-9} {1.8 0.7 1.8 1.1e-9 2e-9} {0.0 0.0 1.8 2e-9 1.1e-9}} {
        set margin [dict get [tardy::constraint::outcome $levels 1.8 hold_falling 1e-9] margin]
        lappend margins [expr {$margin eq "" ? "-" : "[format %.3f $margin] V"}]
    }
    set margins
} -result {{0.300 V} {-0.200 V} -}

# The band lines of a probe on known outputs: one glitches out of the
# low band until 0.564 ns and then rises into the high band at 1.18 ns,
# the other ends low after the same glitch
test constraint-outcome-3 {the deck's band times match known outputs in ngspice} -setup {
    set folder [scratch_build constraint-outcome-3]
} -body {
    set text [tardy::constraint::probe_text 0 Q setup_falling rise 0.01e-9 0.01e-9 0.0 0.5e-15 $thresholds]
    set bands [lsearch -all -inline -regexp [split $text \n] {^let settle}]
    set times {}
    foreach tail {{1n 0 1.2n 1.8 3n 1.8} {3n 0}} {
        set deck [join [list "* band times of a known output" \
            "Vq Q 0 pwl(0 0 0.3n 0 0.4n 0.5 0.5n 0.5 0.6n 0 $tail)" \
            ".control" "tran 1p 3n 0 0.5p" {*}$bands "echo tardy_bands \$&settle_high \$&settle_low" "echo tardy_done" ".endc" ".end"] \n]
        set run [lindex [tardy::pool::run [list [dict create name bands deck $deck points 1]]] 0]
        regexp -line {^tardy_bands\s+(\S+)\s+(\S+)} [tardy::pool::log_text $run] -> high low
        lappend times [format %.0f [expr {$high * 1e12}]] [format %.0f [expr {$low * 1e12}]]
    }
    set times
} -result {1180 3000 3000 564}

# ------------------------------------------------------------------
# Starts
# ------------------------------------------------------------------

# Results of finished searches by grid position for the start tests
proc finished {corner kind edge values} {
    set results {}
    foreach {i j value} $values {
        dict set results [list $corner $kind $edge $i $j] [dict create value $value model {tau 60e-12}]
    }
    return $results
}

test constraint-start-1 {the first corner starts around zero, then around its neighbours} -body {
    set results [finished tt_extracted setup_falling rise {0 0 -24e-12 0 1 86e-12 1 0 -214e-12}]
    set wide [tardy::constraint::start_first {} tt_extracted {setup_falling rise 0 0}]
    set plane [tardy::constraint::start_first $results tt_extracted {setup_falling rise 1 1}]
    set line [tardy::constraint::start_first $results tt_extracted {setup_falling rise 0 2}]
    set single [tardy::constraint::start_first [finished tt_extracted setup_falling rise {0 0 -24e-12}] tt_extracted {setup_falling rise 1 0}]
    lmap search [list $wide $plane $line $single] {format "%.1f %.1f" [expr {[dict get $search low] * 1e12}] [expr {[dict get $search high] * 1e12}]}
} -result {{-400.0 400.0} {-171.5 -36.5} {66.0 326.0} {-324.0 276.0}}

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
    tardy::constraint::probe_levels "tardy_probe 0 1.8 1.79 1.8 1.2e-09 3e-09\ntardy_probe 1 2.1E-05 0 0.4 3e-09 0\ntardy_done\n" {0 1} deck.sp
} -result {0 {1.8 1.79 1.8 1.2e-9 3e-9} 1 {2.1e-5 0.0 0.4 3e-9 0.0}}

test constraint-deck-2 {a missing probe level fails with the deck named} -body {
    tardy::constraint::probe_levels "tardy_probe 0 1.8 1.79 1.8 1e-9 0\ntardy_done\n" {0 1} build/cache/abc/deck.sp
} -returnCodes error -result {build/cache/abc/deck.sp: no output level for probe 1}

test constraint-deck-3 {a garbled probe level fails with the deck named} -body {
    tardy::constraint::probe_levels "tardy_probe 0 1.8 nan 1.8 1e-9 0\n" {0} build/cache/abc/deck.sp
} -returnCodes error -result {build/cache/abc/deck.sp probe 0: not a number 'nan'}

test constraint-deck-4 {a probe line with a field missing fails with the deck named} -body {
    tardy::constraint::probe_levels "tardy_probe 0 1.8 1.79 1.8 1e-9\n" {0} build/cache/abc/deck.sp
} -returnCodes error -result {build/cache/abc/deck.sp: garbled probe line: tardy_probe 0 1.8 1.79 1.8 1e-9}

test constraint-deck-5 {a probe reported twice fails with the deck named} -body {
    tardy::constraint::probe_levels "tardy_probe 0 1.8 1.79 1.8 1e-9 0\ntardy_probe 0 0 0 0 0 0\n" {0} build/cache/abc/deck.sp
} -returnCodes error -result {build/cache/abc/deck.sp: probe 0 is reported twice}

test constraint-pass-1 {a level counts as stored within 10% of VDD of its rail} -body {
    list [tardy::constraint::passes {1.621 0 1.8} 1.8 setup_falling] [tardy::constraint::passes {1.619 0 1.8} 1.8 setup_falling] \
         [tardy::constraint::passes {0.179 0 1.8} 0 min_pulse_width] [tardy::constraint::passes {0.181 0 1.8} 0 min_pulse_width]
} -result {1 0 1 0}

test constraint-pass-2 {past a hold value the output may move by half its swing, not more} -body {
    list [tardy::constraint::passes {1.8 0.901 1.8} 1.8 hold_falling] [tardy::constraint::passes {1.8 0.899 1.8} 1.8 hold_falling] \
         [tardy::constraint::passes {0 0 0.899} 0 hold_falling] [tardy::constraint::passes {0 0 0.901} 0 hold_falling] \
         [tardy::constraint::passes {1.8 0.5 1.8} 1.8 setup_falling]
} -result {1 0 1 0 1}

test constraint-grid-1 {the kit's constraint index values of the latch} -body {
    tardy::constraint::grid $latch
} -result {{0.01 0.5 1.5} {0.01 0.5 1.5}}

# ------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------

# The searches of a build against a third of the 2,154 runs that
# bisection took in the run at commit dfcc1f9. constraints_record.tsv is
# build/tables/constraints.tsv of the make run at commit 13d47c8.
test constraint-budget-1 {the latch searches of the recorded build take at most a third of the bisection's runs} -body {
    set header {cell corner kind edge enable_slew_ns data_slew_ns value_ps failing_ps runs fallback start}
    set runs 0
    set searches 0
    foreach {number fields} [tardy::read_table [case_path constraints_record.tsv] $header "latch search" characterise] {
        incr runs [lindex $fields 8]
        incr searches
    }
    list $searches [expr {$runs <= 2154 / 3}]
} -result {126 1}

# ------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------

# One setup value of the plain latch found by the search, then checked
# by lone transients from a deck of their own
test constraint-second-1 {a lone transient at the written setup stores the new value, 1 ps short does not} -setup {
    set folder [scratch_build constraint-second-1]
    set netlist [tardy::write_file [file join $folder netlists tt_plain $latch.spice] [tardy::kit::subckt $latch]]
} -body {
    set searches [dict create {tt_plain setup_falling rise 0 0} [tardy::constraint::wide_search setup_falling]]
    set searches [tardy::constraint::finish $latch [dict create tt_plain $netlist] $searches {0.01 0.5 1.5} {0.01 0.5 1.5} 0.5e-15 $thresholds]
    set value [tardy::constraint::result [dict get $searches {tt_plain setup_falling rise 0 0}] setup]
    set at [tardy::constraint::lone_level $latch $netlist setup_falling rise 0.01e-9 0.01e-9 $value $thresholds]
    set short [tardy::constraint::lone_level $latch $netlist setup_falling rise 0.01e-9 0.01e-9 [expr {$value - 1e-12}] $thresholds]
    list [tardy::constraint::passes $at 1.8 setup_falling] [tardy::constraint::passes $short 1.8 setup_falling] \
        [expr {[lindex $short 0] < 0.18}]
} -result {1 0 1}

# The same for a hold value of the falling data input, where the output
# must keep its high level and stand
test constraint-second-2 {a lone transient at the written hold keeps the old value, 1 ps short does not} -setup {
    set folder [scratch_build constraint-second-2]
    set netlist [tardy::write_file [file join $folder netlists tt_plain $latch.spice] [tardy::kit::subckt $latch]]
} -body {
    set key {tt_plain hold_falling fall 1 1}
    set searches [dict create $key [tardy::constraint::wide_search hold_falling]]
    set searches [tardy::constraint::finish $latch [dict create tt_plain $netlist] $searches {0.01 0.5 1.5} {0.01 0.5 1.5} 0.5e-15 $thresholds]
    set value [tardy::constraint::result [dict get $searches $key] hold]
    set at [tardy::constraint::lone_level $latch $netlist hold_falling fall 0.5e-9 0.5e-9 $value $thresholds]
    set short [tardy::constraint::lone_level $latch $netlist hold_falling fall 0.5e-9 0.5e-9 [expr {$value - 1e-12}] $thresholds]
    list [tardy::constraint::passes $at 1.8 hold_falling] [tardy::constraint::passes $short 1.8 hold_falling]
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
} -result {{24.0 84.0} {-86.0 -74.0} {guess -107.0}}

cleanupTests
