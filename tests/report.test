# ==========================================================================
# report.test  The report stage refuses a missing or stale sign-off report
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc published_library {folder} {
    return [tardy::write_file [file join $folder lib tt_plain tardy_lpflow_tt_plain.lib] "library (x) {\n}\n"]
}

test report-signoff-1 {no report.json fails} -setup {
    set folder [scratch_build report-1]
    published_library $folder
} -body {
    tardy::report::signoff_reports
} -returnCodes error -match glob -result {report: */signoff/lpflow/report.json is missing*}

test report-signoff-2 {a report older than a published library fails} -setup {
    set folder [scratch_build report-2]
    set report [tardy::write_file [file join $folder signoff lpflow report.json] {{"verdict": "SIGNOFF OPEN", "checks": {}}}]
    set library [published_library $folder]
    file mtime $report [expr {[file mtime $library] - 1}]
} -body {
    tardy::report::signoff_reports
} -returnCodes error -match glob -result {report: * is older than *tardy_lpflow_tt_plain.lib*}

test report-signoff-3 {a report one second newer than every library is read} -setup {
    set folder [scratch_build report-3]
    set library [published_library $folder]
    set report [tardy::write_file [file join $folder signoff lpflow report.json] {{"verdict": "SIGNOFF OPEN", "checks": {}}}]
    file mtime $report [expr {[file mtime $library] + 1}]
} -body {
    dict get [tardy::report::signoff_reports] lpflow verdict
} -result {SIGNOFF OPEN}

test report-signoff-4 {a garbled report fails} -setup {
    set folder [scratch_build report-4]
    set library [published_library $folder]
    set report [tardy::write_file [file join $folder signoff lpflow report.json] "\{\"verdict\": \"SIGNOFF"]
    file mtime $report [expr {[file mtime $library] + 1}]
} -body {
    tardy::report::signoff_reports
} -returnCodes error -match glob -result {report: cannot read *}

test report-signoff-5 {a report without checks fails} -setup {
    set folder [scratch_build report-5]
    set library [published_library $folder]
    set report [tardy::write_file [file join $folder signoff lpflow report.json] {{"verdict": "SIGNOFF PASS"}}]
    file mtime $report [expr {[file mtime $library] + 1}]
} -body {
    tardy::report::signoff_reports
} -returnCodes error -match glob -result {report: * has no checks}

test report-signoff-6 {with two configurations in use, the second one's missing report fails} -setup {
    set folder [scratch_build report-6]
    set library [published_library $folder]
    set report [tardy::write_file [file join $folder signoff lpflow report.json] {{"verdict": "SIGNOFF PASS", "checks": {}}}]
    file mtime $report [expr {[file mtime $library] + 1}]
    set saved [tardy::configuration::in_use]
    tardy::configuration::use {lpflow lpflow_ss_bti}
} -body {
    tardy::report::signoff_reports
} -cleanup {
    tardy::configuration::use $saved
} -returnCodes error -match glob -result {report: */signoff/lpflow_ss_bti/report.json is missing*}

# ------------------------------------------------------------------
# Whole report on a small build
# ------------------------------------------------------------------

set inverter sky130_fd_sc_hd__lpflow_clkinvkapwr_2

# A build of one cell with every input of the report, made-up values
proc small_build {name} {
    global inverter
    set folder [scratch_build $name]
    published_library $folder
    tardy::write_file [file join $folder shift calibration.txt] "scenario     eol_10y.tcl\n"
    tardy::write_file [file join $folder shift shifts.tsv] "cell\tdevice\tmodel\tduty\tdvth_mv\n$inverter\tX0\tsky130_fd_pr__nfet_01v8\t0.0046\t47.01\n"
    tardy::write_file [file join $folder stress $inverter ranking.tsv] "pin\tedge\trank\tdevice\tnormalised_charge\nA\trise\t1\tX0\t0.277\n"
    tardy::write_file [file join $folder stress $inverter duty.tsv] \
        "device\tmodel\twidth_m\tlength_m\tvth_v\tisub_peak_a\tduty\nX0\tsky130_fd_pr__nfet_01v8\t4.2e-07\t1.5e-07\t0.75\t4e-08\t0.0046\n"
    tardy::write_file [file join $folder stress $inverter bti.tsv] \
        "device\tmodel\twidth_m\tlength_m\tvth_v\tduty\nX1\tsky130_fd_pr__pfet_01v8_hvt\t1e-06\t1.5e-07\t0.860101\t0.5\n"
    tardy::write_file [file join $folder shift shifts_bti.tsv] \
        "cell\tdevice\tmodel\tduty\tdvth_mv\n$inverter\tX0\tsky130_fd_pr__nfet_01v8\t0.0046\t47.01\n$inverter\tX1\tsky130_fd_pr__pfet_01v8_hvt\t0.5\t26.73\n"
    foreach {corner scale} {tt_extracted 1.0 tt_aged 1.1} {
        set table [list [list [expr {20e-12 * $scale}] [expr {30e-12 * $scale}]] [list [expr {40e-12 * $scale}] [expr {50e-12 * $scale}]]]
        set arc [dict create pin A output Y sense negative_unate type combinational state {} slews {0.01 0.1} loads {0.001 0.01} \
            tables [dict create cell_rise $table cell_fall $table rise_transition $table fall_transition $table]]
        tardy::write_file [file join $folder tables $corner $inverter.tcl] \
            [dict create cell $inverter corner $corner slews {0.01 0.1} loads {0.001 0.01} pins {A {rise 1e-15 fall 1e-15}} arcs [list $arc]]
    }
    set history [list [dict create round 1 probes 120 above 3 worst 0.61 slews 1.07537 loads {}] [dict create round 2 probes 12 above 0 worst 0.2 slews {} loads {}]]
    set left [list [dict create pin A output Y corner tt_aged when {} left [dict create cell_fall [dict create probes 124 worst 0.61 difference 2e-12 simulated 40e-12 slew 1.07537 load 0.001]]]]
    tardy::write_file [file join $folder tables cells $inverter.tcl] \
        "[dict create rounds [list [dict create pin A output Y history $history slews 1.07537 loads {}]] left $left searches {} constraint_rounds {} constraint_left {}]\n"
    tardy::characterise::write_summaries [file join $folder tables]
    tardy::write_file [file join $folder derate tt_aged lines.tsv] \
        "cell\tedge\tbound\tfactor\tarc\ttable\tslew_ns\tload_pf\tfresh_ps\taged_ps\tleast\tmost\tpoints\n$inverter\trise\tlate\t1.1000\tA-Y\tcell_fall\t0.01\t0.001\t20.0\t22.0\t1.1\t1.1\t4\n"
    tardy::write_file [file join $folder paths lpflow paths.tsv] \
        "design\tlibrary\tedge\tpin\tsta_ps\tspice_ps\tpercent\ttables\np1\tfresh\trise\te1/A\t417.80\t423.03\t-1.236\tpublished\n"
    file mkdir [file join $folder signoff lpflow models]
    foreach corner {tt_plain tt_extracted} {
        file copy [case_path reference_small.csv] [file join $folder signoff lpflow models reference.$corner.csv]
    }
    set report [tardy::write_file [file join $folder signoff lpflow report.json] \
        {{"verdict": "SIGNOFF OPEN", "checks": {"arcs": {"status": "fail", "items": [{"name": "x/tt_aged/delay/A-Y/fall", "status": "fail", "text": "the table gives 84 ps; ngspice 90 ps"}]}}}}]
    file mtime $report [expr {[clock seconds] + 5}]
    return $folder
}

test report-run-1 {the report lists a planted pending row with its error and a failed item} -setup {
    set folder [small_build report-run-1]
    set saved [info body tardy::publish::pending_rows]
    proc tardy::publish::pending_rows {{path ""}} [list return [list tardy:arc:$inverter/tt_aged/A/Y {misses by 5.2% at 1.5 ns, 0.5 fF}]]
} -body {
    tardy::report::run [tardy::scenario::load [tardy::source_path scenarios eol_10y.tcl]]
    set text [tardy::read_file [file join $folder reports report.md]]
    list [regexp {\| `tardy:arc:[^`]+` \| misses by 5\.2% at 1\.5 ns, 0\.5 fF \|} $text] \
        [regexp {\| arcs \| x/tt_aged/delay/A-Y/fall \| fail \| the table gives 84 ps; ngspice 90 ps \|} $text] \
        [regexp {\| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 \| A-Y \| cell_fall \| tt_aged \| 4 \| 2\.00 \| 3\.50 \| 5\.00 \| 10\.00 \| 10\.00 \| 10\.00 \|} $text] \
        [file exists [file join $folder reports moves $inverter.png]] \
        [regexp {\| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 \| A-Y \| 2 \| 12 \| 0 \| 0\.2000 \| none \| none \|} $text] \
        [regexp {\| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 \| A-Y \| tt_aged \| cell_fall \| 0\.6100 \| 2\.000 \| 1\.07537 \| 0\.001 \|} $text] \
        [regexp {\| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 \| X1 \| sky130_fd_pr__pfet_01v8_hvt \| 0\.8601 \| 0\.5 \| 26\.730 \|} $text] \
        [regexp {bti_shift_mv, the PMOS bias-temperature shift at end of life, is user input with no silicon behind it} $text]
} -cleanup {
    proc tardy::publish::pending_rows {{path ""}} $saved
} -result {1 1 1 1 1 1 1 1}

test report-beside-1 {tables of both aged corners side by side, and a table of one corner alone left out} -body {
    set rows [list \
        {c1 A-Y cell_rise tt_aged 4 1.00 2.00 3.00 1.00 2.00 3.00} \
        {c1 A-Y cell_rise tt_aged_bti 4 1.50 2.50 3.50 1.50 2.50 3.50} \
        {c2 A-Y cell_fall tt_aged 4 1.00 2.00 4.00 1.00 2.00 4.00}]
    tardy::report::beside $rows {tt_aged tt_aged_bti}
} -result {{c1 A-Y cell_rise 2.00 3.00 3.00 2.50 3.50 3.50}}

test report-run-4 {a PMOS without a shift in shifts_bti.tsv stops the report} -setup {
    set folder [small_build report-run-4]
    tardy::write_file [file join $folder shift shifts_bti.tsv] \
        "cell\tdevice\tmodel\tduty\tdvth_mv\n$inverter\tX0\tsky130_fd_pr__nfet_01v8\t0.0046\t47.01\n"
} -body {
    tardy::report::run [tardy::scenario::load [tardy::source_path scenarios eol_10y.tcl]]
} -returnCodes error -result "report: shifts_bti.tsv has no shift of $inverter X1"

test report-run-2 {a section whose input is missing stops the report} -setup {
    set folder [small_build report-run-2]
    file delete [file join $folder paths lpflow paths.tsv]
} -body {
    tardy::report::run [tardy::scenario::load [tardy::source_path scenarios eol_10y.tcl]]
} -returnCodes error -match glob -result {paths table */paths/lpflow/paths.tsv is missing; run the sign-off (paths bench) stage}

test report-run-3 {a missing kit reference table stops the report} -setup {
    set folder [small_build report-run-3]
    file delete [file join $folder signoff lpflow models reference.tt_extracted.csv]
} -body {
    tardy::report::run [tardy::scenario::load [tardy::source_path scenarios eol_10y.tcl]]
} -returnCodes error -match glob -result {histogram: */reference.tt_extracted.csv is missing; run the signoff stage}

# ------------------------------------------------------------------
# Latch constraints against the kit
# ------------------------------------------------------------------

# Latch tables of one corner whose constraints are the kit's plus the
# given offsets in ps: setup rise by point, every other table by one
# offset, the pulse width by point
proc latch_tables {folder corner setup_offsets other_offset pulse_offsets} {
    set latch sky130_fd_sc_hd__lpflow_inputisolatch_1
    set tables {}
    foreach kind {setup_falling hold_falling min_pulse_width} {
        set pin [expr {$kind eq "min_pulse_width" ? "SLEEP_B" : "D"}]
        foreach edge [expr {$kind eq "min_pulse_width" ? "rise" : "rise fall"}] {
            lassign [tardy::kit::constraint_table $latch $pin SLEEP_B $kind ${edge}_constraint] - - kit
            set index 0
            set table {}
            foreach row $kit {
                set written {}
                foreach value $row {
                    set offset $other_offset
                    if {$kind eq "setup_falling" && $edge eq "rise"} {
                        set offset [lindex $setup_offsets $index]
                    } elseif {$kind eq "min_pulse_width"} {
                        set offset [lindex $pulse_offsets $index]
                    }
                    lappend written [expr {$value * 1e-9 + $offset * 1e-12}]
                    incr index
                }
                lappend table $written
            }
            if {$kind eq "min_pulse_width"} {
                set table [lindex $table 0]
            }
            dict set tables $kind $edge $table
        }
    }
    set data [dict create cell $latch corner $corner slews {} loads {} pins {} arcs {} \
        constraints [dict create related {0.01 0.5 1.5} constrained {0.01 0.5 1.5} tables $tables degradation 0.1]]
    tardy::write_file [file join $folder tables $corner $latch.tcl] "$data\n"
    tardy::write_file [file join $folder tables cells $latch.tcl] "rounds {} left {} searches {} constraint_rounds {} constraint_left {}\n"
}

test report-constraints-1 {the median and the largest difference from the kit, the largest kept with its sign in either order} -setup {
    set folder [scratch_build report-constraints-1]
    set saved [tardy::configuration::current]
    tardy::configuration::use lpflow_ci
} -body {
    latch_tables $folder tt_plain {1 2 3 4 5 6 7 8 -90} 4 {10 -20 5}
    latch_tables $folder tt_extracted {-1 -2 -3 -4 -5 -6 -7 -8 90} -4 {-10 20 -5}
    latch_tables $folder tt_aged {1 2 3 4 5 6 7 8 9} 0 {0 0 0}
    set found {}
    foreach row [tardy::report::constraint_rows [list sky130_fd_sc_hd__lpflow_inputisolatch_1]] {
        lassign $row cell corner table points median largest
        if {$table in {{setup_falling rise_constraint} {hold_falling fall_constraint} {min_pulse_width rise_constraint}}} {
            lappend found $corner $table $points [format %.1f [expr {$median * 1e12}]] [format %.1f [expr {$largest * 1e12}]]
        }
    }
    set found
} -cleanup {
    tardy::configuration::use $saved
} -result [list \
    tt_plain {setup_falling rise_constraint} 9 4.0 -90.0 tt_plain {hold_falling fall_constraint} 9 4.0 4.0 tt_plain {min_pulse_width rise_constraint} 3 5.0 -20.0 \
    tt_extracted {setup_falling rise_constraint} 9 -4.0 90.0 tt_extracted {hold_falling fall_constraint} 9 -4.0 -4.0 tt_extracted {min_pulse_width rise_constraint} 3 -5.0 20.0 \
    tt_aged {setup_falling rise_constraint} 9 5.0 9.0 tt_aged {hold_falling fall_constraint} 9 0.0 0.0 tt_aged {min_pulse_width rise_constraint} 3 0.0 0.0]

test report-constraints-3 {a refined table is compared with the kit at the kit's grid points alone} -setup {
    set folder [scratch_build report-constraints-3]
    set saved [tardy::configuration::current]
    tardy::configuration::use lpflow_ci
} -body {
    set latch sky130_fd_sc_hd__lpflow_inputisolatch_1
    latch_tables $folder tt_extracted {-1 -2 -3 -4 -5 -6 -7 -8 90} -4 {-10 20 -5}
    set path [file join $folder tables tt_extracted $latch.tcl]
    set data [tardy::read_file $path]

    # A row at 0.255 ns and a column at 1.0 ns of values far from the kit's
    set tables {}
    dict for {kind edges} [dict get $data constraints tables] {
        dict for {edge table} $edges {
            if {$kind eq "min_pulse_width"} {
                dict set tables $kind $edge [linsert $table 1 1e-6]
                continue
            }
            set table [lmap row $table {linsert $row 2 1e-6}]
            dict set tables $kind $edge [linsert $table 1 [lrepeat 4 1e-6]]
        }
    }
    dict set data constraints [dict create related {0.01 0.255 0.5 1.5} constrained {0.01 0.5 1.0 1.5} tables $tables degradation 0.1]
    tardy::write_file $path "$data\n"
    set found {}
    foreach row [tardy::report::constraint_rows [list $latch]] {
        lassign $row cell corner table points median largest
        if {$table in {{setup_falling rise_constraint} {min_pulse_width rise_constraint}}} {
            lappend found $corner $table $points [format %.1f [expr {$median * 1e12}]] [format %.1f [expr {$largest * 1e12}]]
        }
    }
    set found
} -cleanup {
    tardy::configuration::use $saved
} -result {tt_extracted {setup_falling rise_constraint} 9 -4.0 90.0 tt_extracted {min_pulse_width rise_constraint} 3 -5.0 20.0}

test report-constraints-2 {the aged change at the first grid point, and a table without constraints fails} -setup {
    set folder [scratch_build report-constraints-2]
} -body {
    latch_tables $folder tt_extracted {-1 -2 -3 -4 -5 -6 -7 -8 90} -4 {-10 20 -5}
    latch_tables $folder tt_aged {1 2 3 4 5 6 7 8 9} 0 {0 0 0}
    set row [lindex [tardy::report::constraint_ageing [list sky130_fd_sc_hd__lpflow_inputisolatch_1]] 0]
    set change [format %.2f [expr {([lindex $row 3] - [lindex $row 2]) * 1e12}]]
    tardy::write_file [file join $folder tables tt_aged sky130_fd_sc_hd__lpflow_inputisolatch_1.tcl] \
        "cell sky130_fd_sc_hd__lpflow_inputisolatch_1 corner tt_aged slews {} loads {} pins {} arcs {}\n"
    list [lindex $row 1] $change [catch {tardy::report::constraint_ageing [list sky130_fd_sc_hd__lpflow_inputisolatch_1]} message] $message
} -result {{setup_falling rise_constraint} 2.00 1 {report: the latch tables of sky130_fd_sc_hd__lpflow_inputisolatch_1 at tt_aged hold no constraints}}

cleanupTests
