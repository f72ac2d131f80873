# ==========================================================================
# constraint.test  Bisection, latch stimulus and constraint decks
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set latch sky130_fd_sc_hd__lpflow_inputisolatch_1
set thresholds [tardy::characterise::thresholds]

proc at_least {boundary value} {
    return [expr {$value >= $boundary}]
}

# ------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------

test constraint-bisect-1 {a wide search ends at the passing end within its resolution} -body {
    set search [tardy::constraint::run_rule [tardy::constraint::wide_search setup_falling] {at_least 123.4567e-12}]
    set high [tardy::constraint::result $search setup]
    list [expr {$high >= 123.4567e-12}] [expr {$high - 123.4567e-12 <= 6.4e-9 / 2**19}] \
        [expr {[dict get $search low] < 123.4567e-12}] [dict get $search runs]
} -result {1 1 1 21}

test constraint-bisect-2 {the count of runs is fixed wherever the boundary lies} -body {
    set runs {}
    foreach boundary {-3.1e-9 -1e-15 0.0 2.9e-9} {
        lappend runs [dict get [tardy::constraint::run_rule [tardy::constraint::wide_search hold_falling] [list at_least $boundary]] runs]
    }
    set runs
} -result {21 21 21 21}

test constraint-bisect-3 {a boundary just past the high end is not bracketed} -body {
    set search [tardy::constraint::run_rule [tardy::constraint::wide_search setup_falling] {at_least 3.2001e-9}]
    list [dict get $search status] [dict get $search runs] [catch {tardy::constraint::result $search "setup rise"} message] $message
} -result {above 2 1 {setup rise: not bracketed, the high end 3.2e-9 s still fails}}

test constraint-bisect-4 {a boundary just past the low end is not bracketed} -body {
    set search [tardy::constraint::run_rule [tardy::constraint::wide_search setup_falling] {at_least -3.2001e-9}]
    list [dict get $search status] [catch {tardy::constraint::result $search "setup rise"} message] $message
} -result {below 1 {setup rise: not bracketed, the low end -3.2e-9 s already passes}}

test constraint-bisect-5 {a near search halves eleven times to 0.049 ps} -body {
    set search [tardy::constraint::run_rule [tardy::constraint::near_search 100e-12 hold_falling] {at_least 120e-12}]
    set high [tardy::constraint::result $search hold]
    list [dict get $search runs] [expr {$high >= 120e-12 && $high - 120e-12 <= 100e-12 / 2**11}]
} -result {13 1}

test constraint-bisect-6 {a near search falls back to the wide bracket when the boundary lies outside it} -body {
    set outcomes {}
    foreach boundary {151e-12 49e-12} {
        set search [tardy::constraint::run_rule [tardy::constraint::near_search 100e-12 setup_falling] [list at_least $boundary]]
        set status [dict get $search status]
        set search [tardy::constraint::run_rule [tardy::constraint::fall_back $search setup_falling] [list at_least $boundary]]
        set high [tardy::constraint::result $search setup]
        lappend outcomes $status [dict get $search runs] [dict get $search fallback] \
            [expr {$high >= $boundary && $high - $boundary <= 6.4e-9 / 2**19}]
    }
    set outcomes
} -result {above 23 1 1 below 23 1 1}

test constraint-bisect-7 {a wide search that is not bracketed is not searched again} -body {
    set search [tardy::constraint::run_rule [tardy::constraint::wide_search setup_falling] {at_least 4e-9}]
    dict get [tardy::constraint::fall_back $search setup_falling] status
} -result above

test constraint-bisect-8 {a pulse width is never searched below zero} -body {
    dict get [tardy::constraint::near_search 20e-12 min_pulse_width] low
} -result 0.0

test constraint-bisect-9 {outcomes of the wrong count or kind fail} -body {
    set search [tardy::constraint::wide_search setup_falling]
    list [catch {tardy::constraint::advance $search {1}} one] $one \
         [catch {tardy::constraint::advance $search {0 yes}} two] $two
} -result {1 {the search needs 2 outcome(s), not 1} 1 {an outcome must be 0 or 1, not 'yes'}}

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
    tardy::constraint::probe_levels "tardy_probe 0 1.8 1.79 1.8\ntardy_probe 1 2.1E-05 0 0.4\ntardy_done\n" {0 1} deck.sp
} -result {0 {1.8 1.79 1.8} 1 {2.1e-5 0.0 0.4}}

test constraint-deck-2 {a missing probe level fails with the deck named} -body {
    tardy::constraint::probe_levels "tardy_probe 0 1.8 1.79 1.8\ntardy_done\n" {0 1} build/cache/abc/deck.sp
} -returnCodes error -result {build/cache/abc/deck.sp: no output level for probe 1}

test constraint-deck-3 {a garbled probe level fails with the deck named} -body {
    tardy::constraint::probe_levels "tardy_probe 0 1.8 nan 1.8\n" {0} build/cache/abc/deck.sp
} -returnCodes error -result {build/cache/abc/deck.sp probe 0: not a number 'nan'}

test constraint-deck-4 {a probe line with a field missing fails with the deck named} -body {
    tardy::constraint::probe_levels "tardy_probe 0 1.8 1.79\n" {0} build/cache/abc/deck.sp
} -returnCodes error -result {build/cache/abc/deck.sp: garbled probe line: tardy_probe 0 1.8 1.79}

test constraint-deck-5 {a probe reported twice fails with the deck named} -body {
    tardy::constraint::probe_levels "tardy_probe 0 1.8 1.79 1.8\ntardy_probe 0 0 0 0\n" {0} build/cache/abc/deck.sp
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

cleanupTests
