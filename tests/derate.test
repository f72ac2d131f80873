# ==========================================================================
# derate.test  Derate ratios, lines, bounds and the edge OpenSTA applies
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set inverter sky130_fd_sc_hd__lpflow_clkinvkapwr_2
set isolator sky130_fd_sc_hd__lpflow_inputiso0p_1

# Candidate tables of one arc on a 2 by 2 grid, delays in seconds
proc arc_tables {pin output sense rise fall {state {}}} {
    return [dict create pin $pin output $output sense $sense type combinational state $state \
        slews {0.01 0.1} loads {0.001 0.01} tables [dict create cell_rise $rise cell_fall $fall]]
}

proc cell_tables {cell arcs} {
    return [dict create cell $cell slews {0.01 0.1} loads {0.001 0.01} arcs $arcs]
}

# ------------------------------------------------------------------
# Edges and lines
# ------------------------------------------------------------------

test derate-edge-1 {an inverting arc's falling output takes the rising input edge} -body {
    set inverting [arc_tables A Y negative_unate {} {}]
    set following [arc_tables A X positive_unate {} {}]
    set opening [dict replace $following pin SLEEP_B type rising_edge sense non_unate]
    list [tardy::derate::input_edge $inverting cell_fall] [tardy::derate::input_edge $inverting cell_rise] \
         [tardy::derate::input_edge $following cell_fall] [tardy::derate::input_edge $opening cell_fall]
} -result {rise fall fall rise}

test derate-lines-1 {an inverting arc's ratio lands on the -rise line} -body {
    set fresh [cell_tables $inverter [list [arc_tables A Y negative_unate {{20e-12 30e-12} {40e-12 50e-12}} {{20e-12 30e-12} {40e-12 50e-12}}]]]
    set aged [cell_tables $inverter [list [arc_tables A Y negative_unate {{22e-12 33e-12} {44e-12 55e-12}} {{30e-12 45e-12} {60e-12 75e-12}}]]]
    lassign [tardy::derate::ratios $fresh $aged] covered
    set lines [tardy::derate::lines $covered]
    list [format %.4f [dict get $lines {rise late} factor]] [dict get $lines {rise late} point table] \
         [format %.4f [dict get $lines {fall late} factor]] [dict get $lines {fall late} point table]
} -result {1.5000 cell_fall 1.1000 cell_rise}

# Two arcs of the same input edge, the larger ratio in one, then the other
proc two_arcs {first second} {
    set one {{20e-12 20e-12} {20e-12 20e-12}}
    set fresh [cell_tables $::isolator [list [arc_tables A X positive_unate $one $one {SLEEP 0}] [arc_tables SLEEP X negative_unate $one $one {A 1}]]]
    set scaled_first [lmap row $one {lmap value $row {expr {$value * $first}}}]
    set scaled_second [lmap row $one {lmap value $row {expr {$value * $second}}}]
    set aged [cell_tables $::isolator [list [arc_tables A X positive_unate $scaled_first $scaled_first {SLEEP 0}] \
        [arc_tables SLEEP X negative_unate $scaled_second $scaled_second {A 1}]]]
    lassign [tardy::derate::ratios $fresh $aged] covered
    set lines [tardy::derate::lines $covered]
    return [list [format %.3f [dict get $lines {rise late} factor]] [dict get $lines {rise late} point arc] \
        [format %.3f [dict get $lines {rise early} factor]] [dict get $lines {rise early} point arc] [dict get $lines {rise late} count]]
}

test derate-lines-2 {the largest and smallest ratio of one edge, A arc larger} -body {
    two_arcs 1.3 1.1
} -result {1.300 A-X@!SLEEP 1.100 SLEEP-X@A 8}

test derate-lines-3 {the largest and smallest ratio of one edge, SLEEP arc larger} -body {
    two_arcs 1.1 1.3
} -result {1.300 SLEEP-X@A 1.100 A-X@!SLEEP 8}

test derate-cover-1 {a fresh delay just below 10 ps is not covered, one just above is} -body {
    set fresh [cell_tables $inverter [list [arc_tables A Y negative_unate {{9.99e-12 10.01e-12} {40e-12 50e-12}} {{20e-12 30e-12} {40e-12 50e-12}}]]]
    set aged [cell_tables $inverter [list [arc_tables A Y negative_unate {{30e-12 30e-12} {44e-12 55e-12}} {{22e-12 33e-12} {44e-12 55e-12}}]]]
    lassign [tardy::derate::ratios $fresh $aged] covered uncovered
    list [llength $covered] [llength $uncovered] [dict get [lindex $uncovered 0] fresh] \
        [format %.3f [dict get [tardy::derate::lines $covered] {fall late} factor]]
} -result {7 1 9.99e-12 2.997}

test derate-cover-2 {a garbled candidate value fails with the cell and arc named} -body {
    set fresh [cell_tables $inverter [list [arc_tables A Y negative_unate {{nan 10e-12} {40e-12 50e-12}} {{20e-12 30e-12} {40e-12 50e-12}}]]]
    tardy::derate::ratios $fresh $fresh
} -returnCodes error -match glob -result {*clkinvkapwr_2 A-Y cell_rise at 0.01 ns, 0.001 pF: not a number 'nan'}

test derate-cover-3 {fresh and aged tables on different index values fail} -body {
    set one {{20e-12 20e-12} {20e-12 20e-12}}
    set fresh [cell_tables $inverter [list [arc_tables A Y negative_unate $one $one]]]
    set aged [cell_tables $inverter [list [dict replace [arc_tables A Y negative_unate $one $one] slews {0.01 0.2}]]]
    tardy::derate::ratios $fresh $aged
} -returnCodes error -result {sky130_fd_sc_hd__lpflow_clkinvkapwr_2 A-Y: fresh and aged index values differ}

test derate-sdc-1 {a line names the bound, the input edge and the library cell} -body {
    tardy::derate::sdc_line $inverter rise early 0.99996
} -result "set_timing_derate -cell_delay -early -rise 1.0000 \[get_lib_cells */$inverter\]"

# ------------------------------------------------------------------
# Direct figures
# ------------------------------------------------------------------

test derate-setting-1 {a factor just past 0.01 from the direct ratio, each way, and just inside} -body {
    list [expr {[tardy::derate::setting_error 1.2 1.2101] > 0.01}] [expr {[tardy::derate::setting_error 1.2 1.1899] > 0.01}] \
         [expr {[tardy::derate::setting_error 1.2 1.2099] > 0.01}] [expr {[tardy::derate::setting_error 1.2 1.1901] > 0.01}]
} -result {1 1 0 0}

test derate-bound-1 {a late and an early bound missed by just over 0.01} -body {
    list [expr {[tardy::derate::bound_shortfall late 1.2 1.2101] > 0.01}] [expr {[tardy::derate::bound_shortfall early 1.1 1.0899] > 0.01}] \
         [expr {[tardy::derate::bound_shortfall late 1.2 1.2099] > 0.01}] [expr {[tardy::derate::bound_shortfall early 1.1 1.0901] > 0.01}]
} -result {1 1 0 0}

test derate-bound-2 {a bound that holds falls short by nothing} -body {
    list [tardy::derate::bound_shortfall late 1.3 1.1] [tardy::derate::bound_shortfall early 1.05 1.2]
} -result {0.0 0.0}

test derate-bound-3 {a bound other than late or early fails} -body {
    tardy::derate::bound_shortfall max 1.3 1.1
} -returnCodes error -result {derate bound must be late or early, not 'max'}

test derate-direct-1 {a missing direct measurement fails with the point named} -body {
    tardy::derate::ratio_at [dict create [list $inverter A-Y 1.28769 0.27 tt_extracted] {cell_fall 1e-10}] $inverter A-Y 1.28769 0.27 cell_fall tt_aged
} -returnCodes error -result "derate: no direct cell_fall of $inverter A-Y at 1.28769 ns, 0.27 pF on tt_aged"

test derate-bench-1 {the bench fails on a missing line table, naming it} -setup {
    set folder [scratch_build derate-bench-1]
} -body {
    tardy::derate::bench {corners {tt_plain tt_extracted tt_aged}}
} -returnCodes error -match glob -result {lines table */derate/tt_aged/lines.tsv is missing; run the derate stage}

test derate-bench-2 {the bench fails on a garbled line table, naming it} -setup {
    set folder [scratch_build derate-bench-2]
    tardy::write_file [file join $folder derate tt_aged lines.tsv] \
        "cell\tedge\tbound\tfactor\tarc\ttable\tslew_ns\tload_pf\tfresh_ps\taged_ps\tleast\tmost\tpoints\n$inverter\trise\tlate\t1.5\n"
    tardy::write_file [file join $folder derate tt_aged centres.tsv] "cell\tarc\tpin\ttable\tedge\tslew_ns\tload_pf\n"
} -body {
    tardy::derate::bench {corners {tt_plain tt_extracted tt_aged}}
} -returnCodes error -match glob -result {*/derate/tt_aged/lines.tsv line 2: 4 fields, not 13*}

test derate-bench-3 {the bench fails on a factor that is not a number} -setup {
    set folder [scratch_build derate-bench-3]
    tardy::write_file [file join $folder derate tt_aged lines.tsv] \
        "cell\tedge\tbound\tfactor\tarc\ttable\tslew_ns\tload_pf\tfresh_ps\taged_ps\tleast\tmost\tpoints\n$inverter\trise\tlate\tx1.5\tA-Y\tcell_fall\t1.5\t0.0005\t31\t84\t1.06\t2.69\t49\n"
    tardy::write_file [file join $folder derate tt_aged centres.tsv] "cell\tarc\tpin\ttable\tedge\tslew_ns\tload_pf\n"
} -body {
    tardy::derate::bench {corners {tt_plain tt_extracted tt_aged}}
} -returnCodes error -match glob -result {*/derate/tt_aged/lines.tsv line 2 factor: not a number 'x1.5'}

test derate-bench-4 {a configuration without an aged corner fails} -body {
    tardy::derate::bench {corners {tt_plain tt_extracted}}
} -returnCodes error -result {derate: configuration lpflow has no aged corner}

# ------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------

# Fresh and aged tables of inputiso0p_1, its SLEEP arc 1.3 times slower
# aged and its A arc 1.1 times, with an empty refinement record
proc derate_build {name} {
    global isolator
    set folder [scratch_build $name]
    foreach corner {tt_extracted tt_aged} scale {1.0 1.0} {
        set arcs {}
        foreach pin {A SLEEP} sense {positive_unate negative_unate} aged {1.1 1.3} {
            set factor [expr {$corner eq "tt_aged" ? $aged : 1.0}]
            set table [list [list [expr {20e-12 * $factor}] [expr {30e-12 * $factor}]] [list [expr {40e-12 * $factor}] [expr {50e-12 * $factor}]]]
            lappend arcs [arc_tables $pin X $sense $table $table]
        }
        tardy::write_file [file join $folder tables $corner $isolator.tcl] "[dict replace [cell_tables $isolator $arcs] corner $corner pins {}]\n"
    }
    tardy::write_file [file join $folder tables cells $isolator.tcl] "rounds {} left {} searches {} constraint_rounds {} constraint_left {}\n"
    tardy::characterise::write_summaries [file join $folder tables]
    return $folder
}

test derate-run-1 {the derate file says it is read with the fresh library only} -setup {
    set folder [derate_build derate-run-1]
    set saved [info body tardy::publish::pending_rows]
    proc tardy::publish::pending_rows {{path ""}} {return {}}
} -body {
    tardy::derate::run {tt_extracted tt_aged}
    set lines [split [string trim [tardy::read_file [file join $folder derate tt_aged derate_lpflow_tt_aged.sdc]]] \n]
    list [lindex $lines 1] [lindex $lines 2] [llength [lsearch -all $lines set_timing_derate*]] \
        [lindex [lsearch -inline $lines "*-late -rise*"] 4]
} -cleanup {
    proc tardy::publish::pending_rows {{path ""}} $saved
} -result [list "# Read it with the fresh library only. Read with the aged library it counts the ageing twice." \
    "# Setup, hold and pulse width are not derated." 4 1.3000]

test derate-run-2 {an arc left out of the aged library gives no ratio and is listed} -setup {
    set folder [derate_build derate-run-2]
    set saved [info body tardy::publish::pending_rows]
    proc tardy::publish::pending_rows {{path ""}} [list return [list tardy:arc:$isolator/tt_aged/SLEEP/X {misses by 5.2%}]]
} -body {
    tardy::derate::run {tt_extracted tt_aged}
    set lines [split [string trim [tardy::read_file [file join $folder derate tt_aged derate_lpflow_tt_aged.sdc]]] \n]
    list [lindex [lsearch -inline $lines "*-late -rise*"] 4] [lindex [lsearch -inline $lines "*-late -fall*"] 4] \
        [lindex [split [string trim [tardy::read_file [file join $folder derate tt_aged left_out.tsv]]] \n] 1]
} -cleanup {
    proc tardy::publish::pending_rows {{path ""}} $saved
} -result [list 1.1000 1.1000 "$isolator\tSLEEP-X\ttt_aged\tarc_left_out"]

# ------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------

# Two clkinvkapwr_2 in series on the committed fresh sample, with -rise
# 2.0 and -fall 1.0 as the writer puts them
test derate-sta-1 {OpenSTA applies a line to the arcs whose input edge it names} -setup {
    set folder [scratch_build derate-sta-1]
    set sdc [tardy::write_file [file join $folder derate.sdc] \
        "[tardy::derate::sdc_line $inverter rise late 2.0]\n[tardy::derate::sdc_line $inverter fall late 1.0]\n"]
} -body {
    set delays [tardy::derate::sta_edges [file join $::tardy_tests .. libs tt_extracted tardy_lpflow_tt_extracted.lib] $sdc]
    list [format %.3f [expr {[dict get $delays derated rise_from] / [dict get $delays fresh rise_from]}]] \
         [format %.3f [expr {[dict get $delays derated fall_from] / [dict get $delays fresh fall_from]}]]
} -result {2.000 1.000}

test derate-sta-2 {a line naming a cell that the library lacks fails} -setup {
    set folder [scratch_build derate-sta-2]
    set sdc [tardy::write_file [file join $folder derate.sdc] "[tardy::derate::sdc_line nokit_cell rise late 1.2]\n"]
} -body {
    tardy::derate::sta_edges [file join $::tardy_tests .. libs tt_extracted tardy_lpflow_tt_extracted.lib] $sdc
} -returnCodes error -match glob -result {derate: sta *}

test derate-sta-4 {a factor above 2.0 is read with warning 469 and applied} -setup {
    set folder [scratch_build derate-sta-4]
    set sdc [tardy::write_file [file join $folder derate.sdc] "# derate\n[tardy::derate::sdc_line $inverter rise late 2.5828]\n"]
} -body {
    set delays [tardy::derate::sta_edges [file join $::tardy_tests .. libs tt_extracted tardy_lpflow_tt_extracted.lib] $sdc]
    format %.3f [expr {[dict get $delays derated rise_from] / [dict get $delays fresh rise_from]}]
} -result 2.583

test derate-notice-1 {warning 469 passes only on a line whose factor is above 2.0} -body {
    set lines [list "# derate" [tardy::derate::sdc_line $inverter rise late 2.0001] [tardy::derate::sdc_line $inverter fall late 2.0]]
    list [tardy::derate::large_factor_notice {Warning 469: derate.sdc line 2, derating factor greater than 2.0.} $lines] \
         [tardy::derate::large_factor_notice {Warning 469: derate.sdc line 3, derating factor greater than 2.0.} $lines] \
         [tardy::derate::large_factor_notice {Warning 469: derate.sdc line 1, derating factor greater than 2.0.} $lines] \
         [tardy::derate::large_factor_notice {Warning 354: derate.sdc line 2, cell 'x' not found.} $lines]
} -result {1 0 0 0}

test derate-sta-3 {a missing derate file fails with its name} -setup {
    set folder [scratch_build derate-sta-3]
} -body {
    tardy::derate::sta_edges [file join $::tardy_tests .. libs tt_extracted tardy_lpflow_tt_extracted.lib] [file join $folder absent.sdc]
} -returnCodes error -match glob -result {derate: cannot read */absent.sdc}

cleanupTests
