# ==========================================================================
# characterise.test  Stimulus timing, settle check, tables and units
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set thresholds [tardy::characterise::thresholds]

test characterise-ramp-1 {a 100 ps slew between 20 and 80% is a 166.7 ps ramp} -body {
    format %.4g [expr {[tardy::characterise::ramp 100e-12 $thresholds] / 1e-12}]
} -result 166.7

# ------------------------------------------------------------------
# Step and stop time
# ------------------------------------------------------------------

test characterise-step-1 {a step divides the first edge time, is at most a seventieth of the edge and never below 2 ps} -body {
    set rows {}
    foreach duration {10e-12 140e-12 141e-12 300e-12 2.5e-9} {
        set step [tardy::characterise::step_for $duration]
        set steps [expr {$tardy::characterise::first_edge / $step}]
        lappend rows [format %.4g [expr {$step * 1e12}]] [expr {abs($steps - round($steps)) < 1e-6}] \
            [expr {$step <= max(2e-12, $duration / 70.0) * (1 + 1e-9)}]
    }
    set rows
} -result {2 1 1 2 1 1 2 1 1 4.167 1 1 33.33 1 1}

test characterise-step-2 {only a step of 2 ps is at the floor} -body {
    list [tardy::characterise::at_floor [tardy::characterise::step_for 1e-12]] \
         [tardy::characterise::at_floor [tardy::characterise::step_for 145e-12]]
} -result {1 0}

test characterise-stop-1 {stop times lie on the step grid and cover the ramp and three expected edges} -body {
    set rows {}
    foreach {ramp delay transition step} {16.67e-12 20e-12 10e-12 2e-12 2.5e-9 300e-12 400e-12 10e-12 1e-9 -50e-12 100e-12 4.1666667e-12} {
        set stop [tardy::characterise::stop_time $ramp [list $delay $transition] 1 $step]
        set steps [expr {$stop / (2 * $step)}]
        lappend rows [expr {abs($steps - round($steps)) < 1e-6}] \
            [expr {$stop >= 0.1e-9 + $ramp + 3 * (max($delay, 0) + $transition) - 1e-18}] \
            [expr {$stop < 0.1e-9 + $ramp + 3 * (max($delay, 0) + $transition) + 2 * $step}]
    }
    set rows
} -result {1 1 1 1 1 1 1 1 1}

test characterise-stop-2 {four times the stop time covers four times the wanted time} -body {
    set one [tardy::characterise::settle_time 1e-9 {200e-12 100e-12} 1 2e-12]
    set four [tardy::characterise::settle_time 1e-9 {200e-12 100e-12} 4 2e-12]
    expr {$four >= 4 * (1e-9 + 3 * 300e-12) && $four < 4 * $one + 4e-12}
} -result 1

# A kit table at a grid point is the kit's own value, and between grid
# points the bilinear interpolation of the four corners
test characterise-expected-1 {expected edges come from the kit's table of the arc} -body {
    set cell sky130_fd_sc_hd__lpflow_clkinvkapwr_2
    set arc [lindex [tardy::cells::arcs $cell] 0]
    set table [tardy::kit::table $cell A Y cell_fall]
    set slews [dict get $table slews]
    set loads [dict get $table loads]
    set values [dict get $table values]
    set on [tardy::characterise::expected $cell $arc fall [expr {[lindex $slews 2] * 1e-9}] [expr {[lindex $loads 3] * 1e-12}] {}]
    set slew [expr {([lindex $slews end-1] + [lindex $slews end]) / 2.0}]
    set load [expr {0.25 * [lindex $loads end-1] + 0.75 * [lindex $loads end]}]
    set between [tardy::characterise::expected $cell $arc fall [expr {$slew * 1e-9}] [expr {$load * 1e-12}] {}]
    set hand [expr {0.5 * (0.25 * [lindex $values end-1 end-1] + 0.75 * [lindex $values end-1 end]) \
        + 0.5 * (0.25 * [lindex $values end end-1] + 0.75 * [lindex $values end end])}]
    list [expr {abs([lindex $on 0] - [lindex $values 2 3] * 1e-9) < 1e-18}] \
         [expr {abs([lindex $between 0] - $hand * 1e-9) < 1e-18}] [expr {[lindex $between 1] > 0}]
} -result {1 1 1}

test characterise-plan-1 {a fast point runs at the floor and a slow one above it, each edge at its own step} -body {
    set cell sky130_fd_sc_hd__lpflow_clkinvkapwr_2
    set arc [lindex [tardy::cells::arcs $cell] 0]
    set fast [tardy::characterise::plan $cell $arc 0.01e-9 0.5e-15 $thresholds]
    set slow [tardy::characterise::plan $cell $arc 1.5e-9 0.1e-12 $thresholds]
    set expected [tardy::characterise::expected $cell $arc fall 1.5e-9 0.1e-12 {}]
    list [lmap step [dict get $fast steps] {format %.3g $step}] \
         [expr {[lindex [dict get $slow steps] 0] == [tardy::characterise::step_for [lindex $expected 1]]}] \
         [expr {[lindex [dict get $slow steps] 0] > 2e-12}]
} -result {{2e-12 2e-12} 1 1}

test characterise-plan-2 {the opening edge of a latch enable runs both edges at the step of the faster} -body {
    set cell sky130_fd_sc_hd__lpflow_inputisolatch_1
    set arc [lindex [tardy::cells::arcs $cell] 1]
    set plan [tardy::characterise::plan $cell $arc 1.5e-9 0.1e-12 $thresholds]
    set faster [tcl::mathfunc::min {*}[lmap edge {rise fall} {
        tardy::characterise::step_for [lindex [tardy::characterise::expected $cell $arc $edge 1.5e-9 0.1e-12 {}] 1]}]]
    list [expr {[lindex [dict get $plan steps] 0] == [lindex [dict get $plan steps] 1]}] \
         [expr {[lindex [dict get $plan steps] 0] == $faster}]
} -result {1 1}

set small_kit {library ("nokit") {
    cell ("nokit_inv") {
        pin ("Y") {
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.02, 0.05", \
                        "0.03, 0.0x7");
                }
            }
        }
    }
}
}

test characterise-expected-2 {a garbled kit table fails with the cell and table named} -body {
    with_kit_text $small_kit {
        tardy::characterise::expected nokit_inv {pin A output Y sense negative_unate} rise 0.05e-9 0.005e-12 {}
    }
} -returnCodes error -result {kit Liberty cell_rise table of nokit_inv A to Y at slew 0.1, load 0.01: not a number '0.0x7'}

test characterise-expected-3 {a kit table that is missing fails with the cell and table named where nothing has been simulated} -body {
    with_kit_text $small_kit {
        tardy::characterise::expected nokit_inv {pin B output Y sense negative_unate} rise 0.05e-9 0.005e-12 {}
    }
} -returnCodes error -result {kit Liberty cell_rise table of nokit_inv B to Y: the kit has no such table, and no point of the table has been simulated}

test characterise-expected-4 {a kit table that is missing takes the nearest simulated point of the same table} -body {
    set known {{0.01 0.001} {11 21 31 41 1.8 0 0 0} {0.1 0.01} {12 22 32 42 1.8 0 0 0}}
    with_kit_text $small_kit {
        list [tardy::characterise::expected nokit_inv {pin B output Y sense negative_unate} rise 0.09e-9 0.008e-12 $known] \
             [tardy::characterise::expected nokit_inv {pin B output Y sense negative_unate} fall 0.012e-9 0.002e-12 $known]
    }
} -result {{32 42} {11 21}}

# Values: delay1 slew1 delay2 slew2 level1 level2 charge1 charge2
proc measured {slew1 slew2 {level1 1.8} {level2 0.0}} {
    return [list 5e-11 $slew1 6e-11 $slew2 $level1 $level2 -1e-15 1e-15]
}

set input_arc {pin A output X sense positive_unate}

test characterise-repeat-1 {a run at the floor is never repeated, however fast its edge} -body {
    tardy::characterise::repeat_plan $input_arc {steps {2e-12 2e-12} expected {{0 0} {0 0}}} [measured 1e-12 1e-12] 1e-9 1
} -result {}

test characterise-repeat-2 {an edge just under fifty steps repeats at the step of its measured transition, one just over does not} -body {
    set step [tardy::characterise::step_for 0.7e-9]
    set plan [dict create steps [list $step $step] expected {{0 0} {0 0}}]
    set under [tardy::characterise::repeat_plan $input_arc $plan [measured [expr {49.99 * $step}] [expr {50.01 * $step}]] 1e-9 1]
    set over [tardy::characterise::repeat_plan $input_arc $plan [measured [expr {50.01 * $step}] [expr {50.01 * $step}]] 1e-9 1]
    list [expr {[lindex [dict get $under steps] 0] == [tardy::characterise::step_for [expr {49.99 * $step}]]}] \
         [expr {[lindex [dict get $under steps] 1] == $step}] [dict get $under faster] [dict get $under settle] $over
} -result {1 1 1 0 {}}

test characterise-repeat-3 {an output that has not settled repeats at the same steps} -body {
    set plan {steps {4e-12 4e-12} expected {{0 0} {0 0}}}
    dict get [tardy::characterise::repeat_plan $input_arc $plan [measured 1e-9 1e-9 1.7 0.0] 1e-9 0] steps
} -result {4e-12 4e-12}

# Two points of one deck, one just under and one just over fifty steps
proc two_points {order thresholds} {
    set step [tardy::characterise::step_for 0.7e-9]
    set plan [dict create steps [list $step $step] expected {{0 0} {0 0}}]
    set points [list [list 0 1e-9 1e-12 1 $plan] [list 1 1e-9 2e-12 1 $plan]]
    set slews [list [expr {49.99 * $step}] [expr {50.01 * $step}]]
    if {$order eq "reversed"} {
        set slews [lreverse $slews]
    }
    set rows {}
    foreach point $points slew $slews {
        dict set rows [lindex $point 0] [measured $slew $slew]
    }
    set request [dict create arc {pin A output X sense positive_unate} points $points]
    return [lmap point [tardy::characterise::repeats_of $request $rows $thresholds] {lindex $point 0}]
}

test characterise-repeat-4 {of two points in one deck only the one under fifty steps repeats, in both orders} -body {
    list [two_points given $thresholds] [two_points reversed $thresholds]
} -result {0 1}

# A stand-in for the pool that answers every deck from a script, so that
# the repeats of simulate are seen without ngspice
proc fake_rounds {folder answer script} {
    set ::fake_calls {}
    rename ::tardy::characterise::round ::saved_round
    proc ::tardy::characterise::round {requests thresholds} [format {
        set folders {}
        foreach request $requests {
            set call [llength $::fake_calls]
            lappend ::fake_calls [dict get $request points]
            set lines {}
            foreach point [dict get $request points] {
                lappend lines "tardy_point [lindex $point 0] [%s $call $point]"
            }
            set run [file join %s run$call]
            tardy::write_file [file join $run ngspice.log] "[join $lines \n]\ntardy_done\n"
            lappend folders $run
        }
        return $folders
    } $answer $folder]
    set status [catch {uplevel 1 $script} result options]
    rename ::tardy::characterise::round {}
    rename ::saved_round ::tardy::characterise::round
    return -options $options $result
}

proc always_fast {call point} {
    return [measured 1e-12 1e-12]
}

proc unsettled_first {call point} {
    return [expr {$call == 0 ? [measured 1e-9 1e-9 1.0 0.0] : [measured 1e-9 1e-9]}]
}

test characterise-repeat-5 {a repeat is kept without a further test} -setup {
    set folder [scratch_build characterise-repeat-5]
} -body {
    set step [tardy::characterise::step_for 0.7e-9]
    set plan [dict create steps [list $step $step] expected {{0 0} {0 0}}]
    set request [dict create cell nokit_cell corner tt_plain netlist none arc {pin A output X sense positive_unate} state {} \
        points [list [list 0 1e-9 1e-12 1 $plan]]]
    set results [fake_rounds $folder always_fast {tardy::characterise::simulate [list $request] $thresholds}]
    list [llength $::fake_calls] [format %.3g [lindex [dict get [lindex $::fake_calls 1 0 4] steps] 0]] [lindex $results 0]
} -result {2 2e-12 {0 {5e-11 1e-12 6e-11 1e-12 1.8 0.0 -1e-15 1e-15}}}

test characterise-repeat-6 {a point whose output has not settled at the shortened stop runs again at four times it} -setup {
    set folder [scratch_build characterise-repeat-6]
} -body {
    set plan {steps {2e-12 2e-12} expected {{10e-12 10e-12} {10e-12 10e-12}}}
    set request [dict create cell nokit_cell corner tt_plain netlist none arc {pin A output X sense positive_unate} state {} \
        points [list [list 0 1e-9 1e-12 1 $plan]]]
    fake_rounds $folder unsettled_first {tardy::characterise::simulate [list $request] $thresholds}
    list [llength $::fake_calls] [lindex $::fake_calls 1 0 3] [dict get [lindex $::fake_calls 1 0 4] settle]
} -result {2 4 1}

# Values: delay1 slew1 delay2 slew2 level1 level2 charge1 charge2
test characterise-settled-1 {output within 1% of VDD of each rail is settled} -body {
    list [tardy::characterise::settled positive_unate {1e-10 1e-10 1e-10 1e-10 1.7821 0.0179 0 0}] \
         [tardy::characterise::settled negative_unate {1e-10 1e-10 1e-10 1e-10 0.0179 1.7821 0 0}]
} -result {1 1}

test characterise-settled-2 {just past 1% of VDD on either edge is not settled} -body {
    list [tardy::characterise::settled positive_unate {1e-10 1e-10 1e-10 1e-10 1.7819 0.0 0 0}] \
         [tardy::characterise::settled positive_unate {1e-10 1e-10 1e-10 1e-10 1.8 0.0181 0 0}] \
         [tardy::characterise::settled negative_unate {1e-10 1e-10 1e-10 1e-10 0.0181 1.8 0 0}]
} -result {0 0 0}

test characterise-parse-1 {point lines are read by index} -body {
    tardy::characterise::parse_points "x\ntardy_point 3 1E-10 2E-11 3E-10 4E-11 1.8 0 -1E-15 1E-15\ntardy_done\n" deck
} -result {3 {1e-10 2e-11 3e-10 4e-11 1.8 0.0 -1e-15 1e-15}}

test characterise-parse-2 {a point line with a value missing fails} -body {
    tardy::characterise::parse_points "tardy_point 3 1E-10 2E-11 3E-10 4E-11 1.8 0 -1E-15\n" deck
} -returnCodes error -match glob -result {deck: garbled point line*}

test characterise-parse-3 {a point line holding nan fails} -body {
    tardy::characterise::parse_points "tardy_point 3 1E-10 nan 3E-10 4E-11 1.8 0 -1E-15 1E-15\n" deck
} -returnCodes error -match glob -result {deck point 3: not a number 'nan'}

# Two slews by two loads, values keyed by point, distinct in every column
proc two_by_two {} {
    set values {}
    set index 0
    foreach slew {0.01 0.1} {
        foreach load {0.001 0.01} {
            dict set values [list $slew $load] [list 1$index 2$index 3$index 4$index 1.8 0 -2e-15 1e-15]
            incr index
        }
    }
    return $values
}

test characterise-tables-1 {a positive arc takes the rising output from the first input edge} -body {
    set tables [tardy::characterise::refined_tables positive_unate [two_by_two] {0.01 0.1} {0.001 0.01} nokit]
    list [dict get $tables cell_rise] [dict get $tables fall_transition]
} -result {{{10 11} {12 13}} {{40 41} {42 43}}}

test characterise-tables-2 {a negative arc takes the falling output from the first input edge} -body {
    set tables [tardy::characterise::refined_tables negative_unate [two_by_two] {0.01 0.1} {0.001 0.01} nokit]
    list [dict get $tables cell_fall] [dict get $tables cell_rise] [dict get $tables rise_transition]
} -result {{{10 11} {12 13}} {{30 31} {32 33}} {{40 41} {42 43}}}

test characterise-tables-3 {a grid point with no result fails with its point} -body {
    tardy::characterise::refined_tables positive_unate [two_by_two] {0.01 0.1 1.5} {0.001 0.01} nokit
} -returnCodes error -result {nokit: no simulated point at 1.5 ns, 0.001 pF for cell_rise}

test characterise-capacitance-1 {charge over swing of each input edge} -body {
    set capacitance [tardy::characterise::capacitance {0 0 0 0 1.8 0 -3.6e-15 1.8e-15} 1.8]
    list [format %.3g [dict get $capacitance rise]] [format %.3g [dict get $capacitance fall]]
} -result {2e-15 1e-15}

test characterise-sense-1 {a non-unate arc is refused} -body {
    tardy::characterise::edges non_unate
} -returnCodes error -result {timing sense non_unate is not characterised yet}

test liberty-units-1 {kit units are ns and pF} -body {
    set units [tardy::liberty::units [tardy::kit::liberty_header]]
    list [expr {[dict get $units time] == 1e-9}] [expr {[dict get $units capacitance] == 1e-12}]
} -result {1 1}

test liberty-units-2 {an unread time unit fails} -body {
    tardy::liberty::units [dict create attributes {{simple time_unit {"1fs"}}}]
} -returnCodes error -result {kit time_unit '1fs' is not read yet}

test arcs-1 {isolation cell arcs by Boolean difference} -body {
    set rows {}
    foreach arc [tardy::cells::arcs sky130_fd_sc_hd__lpflow_inputiso0p_1] {
        lappend rows [dict get $arc pin] [dict get $arc sense] [dict get $arc states]
    }
    set rows
} -result {A positive_unate {{SLEEP 0}} SLEEP negative_unate {{A 1}}}

test arcs-2 {an exclusive-or gives two states of opposite sense} -setup {
    set saved $tardy::cells::library
    dict set tardy::cells::library cells nokit_xor {inputs {A B} outputs {X {(A^B)}} power VPWR ground VGND enables {} data_pins {} attributes {}}
} -body {
    set arc [lindex [tardy::cells::arcs nokit_xor] 0]
    list [dict get $arc sense] [dict get $arc states]
} -cleanup {
    set tardy::cells::library $saved
} -result {non_unate {{B 0} {B 1}}}

test arcs-4 {the latch has its data arc through the open latch and its opening edge} -body {
    set rows {}
    foreach arc [tardy::cells::arcs sky130_fd_sc_hd__lpflow_inputisolatch_1] {
        lappend rows [dict get $arc pin] [dict get $arc type] [dict get $arc sense] [dict get $arc states] [dict get $arc when] \
            [tardy::characterise::measure_sense $arc]
    }
    set rows
} -result {D combinational positive_unate {{SLEEP_B 1}} {} positive_unate SLEEP_B rising_edge non_unate {{}} {} positive_unate}

test characterise-enable-1 {an opening edge is measured on the first and second rise of the enable} -body {
    set arc [lindex [tardy::cells::arcs sky130_fd_sc_hd__lpflow_inputisolatch_1] 1]
    set plan [tardy::characterise::plan sky130_fd_sc_hd__lpflow_inputisolatch_1 $arc 0.1e-9 5e-15 $thresholds]
    set text [tardy::characterise::point_text 7 $arc 0.1e-9 5e-15 $thresholds 1 $plan]
    list [regexp -line {^meas tran delay1 trig v\(SLEEP_B\) val=0\.9 rise=1 targ v\(Q\) val=0\.9 rise=1$} $text] \
         [regexp -line {^meas tran delay2 trig v\(SLEEP_B\) val=0\.9 rise=2 targ v\(Q\) val=0\.9 fall=1$} $text] \
         [regexp -line {^alter @vdata\[pwl\] = \[ 0 0 } $text] [regexp -line {^echo tardy_point 7 } $text]
} -result {1 1 1 1}

test characterise-point-1 {each edge of a point is a transient of its own from the operating point at its rail} -body {
    set arc [lindex [tardy::cells::arcs sky130_fd_sc_hd__lpflow_isobufsrc_4] 1]
    set plan [tardy::characterise::plan sky130_fd_sc_hd__lpflow_isobufsrc_4 $arc 0.378493e-9 1.60063e-15 $thresholds]
    set text [tardy::characterise::point_text 3 $arc 0.378493e-9 1.60063e-15 $thresholds 1 $plan]
    list [llength [regexp -all -inline -line {^tran } $text]] \
        [regexp -line {^alter @vin\[pulse\] = \[ 0 1\.8 1e-10 } $text] [regexp -line {^alter @vin\[pulse\] = \[ 1\.8 0 1e-10 } $text] \
        [regexp -line {^meas tran delay2 trig v\(SLEEP\) val=0\.9 fall=1 targ v\(X\) val=0\.9 rise=1$} $text] \
        [regexp -line {^echo tardy_point 3 \$tardy_delay1 \$tardy_slew1 \$&delay2 \$&slew2 \$tardy_level1 \$&level2 \$tardy_charge1 \$&charge2$} $text]
} -result {2 1 1 1 1}

# The kit netlist of isobufsrc_4 stands in for the aged one. Its second
# edge moved by 8 ps with the time since the first edge while both edges
# shared one transient.
test characterise-history-1 {the second edge of a point does not depend on how long the first had to settle} -setup {
    set folder [scratch_build characterise-history-1]
    set cell sky130_fd_sc_hd__lpflow_isobufsrc_4
    tardy::write_file [file join $folder netlists tt_aged $cell.spice] [tardy::kit::subckt $cell]
} -body {
    set arc [lindex [tardy::cells::arcs $cell] 1]
    set plan [tardy::characterise::plan $cell $arc 0.378493e-9 1.60063e-15 $thresholds]
    dict set plan steps {0.5e-12 0.5e-12}
    set delays {}
    foreach factor {1 4} {
        set request [dict create cell $cell corner tt_aged netlist [tardy::netlists::path tt_aged $cell] arc $arc \
            state [lindex [dict get $arc states] 0] points [list [list 0 0.378493e-9 1.60063e-15 $factor $plan]]]
        lappend delays [lindex [dict get [lindex [tardy::characterise::simulate [list $request] $thresholds] 0] 0] 2]
    }
    expr {abs([lindex $delays 0] - [lindex $delays 1]) < 0.01e-12}
} -result 1

test arcs-3 {a function naming an unknown pin fails} -body {
    tardy::cells::evaluate {(A&C)} {A 1 B 0}
} -returnCodes error -match glob -result {*names C, which is not a pin}

cleanupTests
