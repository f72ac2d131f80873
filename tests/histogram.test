# ==========================================================================
# histogram.test  Arc classes, percentiles and the kit comparison table
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

test histogram-classes-1 {a small reference table with a row of each class, two of one} -body {
    set errors [tardy::histogram::reference_errors [case_path reference_small.csv]]
    set counts {}
    foreach class $tardy::histogram::classes {
        lappend counts $class [llength [dict get $errors $class]]
    }
    set counts
} -result {isolation_data_delay 2 isolation_data_transition 1 isolation_enable_delay 1 isolation_enable_transition 1 clock_delay 1 clock_transition 1 latch_d_q_delay 1 latch_d_q_transition 1 latch_enable_q_delay 1 latch_enable_q_transition 1 constraint 1}

test histogram-classes-2 {errors are signed and in percent of the kit's value} -body {
    set errors [tardy::histogram::reference_errors [case_path reference_small.csv]]
    list [dict get $errors isolation_data_delay] [dict get $errors clock_transition] [dict get $errors constraint]
} -result {{10.0 -5.0} -25.0 -2100.0}

test histogram-classes-3 {a garbled row fails with its line named} -setup {
    set folder [scratch_build histogram-classes-3]
    set path [tardy::write_file [file join $folder reference.tt_plain.csv] \
        "[join $tardy::histogram::header ,]\nsky130_fd_sc_hd__lpflow_clkbufkapwr_8,A-X,combinational,cell_rise,0 0,ninety,100\n"]
} -body {
    tardy::histogram::reference_errors $path
} -returnCodes error -match glob -result {*reference.tt_plain.csv line 2 own_ps: not a number 'ninety'}

test histogram-classes-4 {a row with a field missing, and a missing file, fail} -setup {
    set folder [scratch_build histogram-classes-4]
    set path [tardy::write_file [file join $folder short.csv] \
        "[join $tardy::histogram::header ,]\nsky130_fd_sc_hd__lpflow_clkbufkapwr_8,A-X,combinational,cell_rise,90,100\n"]
} -body {
    list [catch {tardy::histogram::reference_errors $path} one] [string match {*line 2: 6 fields, not 7*} $one] \
         [catch {tardy::histogram::reference_errors [file join $folder absent.csv]} two] [string match {*absent.csv is missing*} $two]
} -result {1 1 1 1}

test histogram-classes-5 {a cell of no class fails} -body {
    tardy::histogram::classify nokit_cell A-X combinational cell_rise
} -returnCodes error -result {cell nokit_cell has no arc class}

test histogram-signoff-1 {table against ngspice from arcs items, nearest ngspice value, one corner} -body {
    set items [list \
        [dict create name sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_plain/delay/A-Y/fall table_ps 110.0 ngspice_ps {100.0 105.0}] \
        [dict create name sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_plain/slew/A-Y/rise/between table_ps 48.0 ngspice_ps 50.0] \
        [dict create name sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_aged/delay/A-Y/fall table_ps 120.0 ngspice_ps 100.0] \
        [dict create name sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_plain/capacitance/A text {no figure}]]
    set errors [tardy::histogram::signoff_errors [dict create checks [dict create arcs [dict create items $items]]] tt_plain]
    list [format %.3f [dict get $errors clock_delay]] [format %.3f [dict get $errors clock_transition]] [dict size $errors]
} -result {4.762 -4.000 2}

test histogram-percentile-1 {median and 90th percentile of five values against a written-out calculation} -body {
    list [tardy::histogram::percentile {4 1 3 5 2} 50] [format %.2f [tardy::histogram::percentile {4 1 3 5 2} 90]] \
         [tardy::histogram::summary {-4 1 -3 5 2}]
} -result {3.0 4.60 {5 3.0 4.6}}

test histogram-percentile-2 {no value fails} -body {
    tardy::histogram::percentile {} 50
} -returnCodes error -result {no value to take a percentile of}

cleanupTests
