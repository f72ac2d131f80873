# ==========================================================================
# characterise.test  Stimulus timing, settle check, tables and units
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set thresholds [tardy::characterise::thresholds]

test characterise-ramp-1 {a 100 ps slew between 20 and 80% is a 166.7 ps ramp} -body {
    format %.4g [expr {[tardy::characterise::ramp 100e-12 $thresholds] / 1e-12}]
} -result 166.7

test characterise-half-1 {half periods are whole even numbers of maximum steps} -body {
    set values {}
    foreach {ramp load} {16.67e-12 0.5e-15 2.5e-9 0.3955e-12 1.0e-9 0.0427e-12} {
        set half [tardy::characterise::half_period $ramp $load]
        set steps [expr {$half / (2 * $tardy::characterise::max_step)}]
        lappend values [expr {abs($steps - round($steps)) < 1e-6}]
    }
    set values
} -result {1 1 1}

test characterise-half-2 {four times the half period covers four times the wanted time} -body {
    set one [tardy::characterise::half_period 1e-9 0.1e-12]
    set four [tardy::characterise::half_period 1e-9 0.1e-12 4]
    expr {$four >= 4 * (1e-9 + 0.5e-9 + 40e-9 * 0.1) && $four < 4 * $one + 1e-11}
} -result 1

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
    set text [tardy::characterise::point_text 7 $arc 0.1e-9 5e-15 $thresholds 1]
    list [regexp -line {^meas tran delay1 trig v\(SLEEP_B\) val=0\.9 rise=1 targ v\(Q\) val=0\.9 rise=1$} $text] \
         [regexp -line {^meas tran delay2 trig v\(SLEEP_B\) val=0\.9 rise=2 targ v\(Q\) val=0\.9 fall=1$} $text] \
         [regexp -line {^alter @vdata\[pwl\] = \[ 0 0 } $text] [regexp -line {^echo tardy_point 7 } $text]
} -result {1 1 1 1}

test characterise-point-1 {each edge of a point is a transient of its own from the operating point at its rail} -body {
    set arc [lindex [tardy::cells::arcs sky130_fd_sc_hd__lpflow_isobufsrc_4] 1]
    dict set arc settle 4e4
    set text [tardy::characterise::point_text 3 $arc 0.378493e-9 1.60063e-15 $thresholds 1]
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
    set delays {}
    foreach factor {1 4} {
        set request [dict create cell $cell corner tt_aged netlist [tardy::netlists::path tt_aged $cell] arc $arc \
            state [lindex [dict get $arc states] 0] points [list [list 0 0.378493e-9 1.60063e-15 $factor]] step 0.5e-12]
        lappend delays [lindex [dict get [lindex [tardy::characterise::simulate [list $request] $thresholds] 0] 0] 2]
    }
    expr {abs([lindex $delays 0] - [lindex $delays 1]) < 0.01e-12}
} -result 1

test arcs-3 {a function naming an unknown pin fails} -body {
    tardy::cells::evaluate {(A&C)} {A 1 B 0}
} -returnCodes error -match glob -result {*names C, which is not a pin}

cleanupTests
