# ==========================================================================
# reference.test  Charge reference: comparison, readers and a replay
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set saved_build $tardy::build
set saved_threads [info exists ::env(OMP_NUM_THREADS)]
set scratch [scratch_build reference]
set inverter sky130_fd_sc_hd__lpflow_clkinvkapwr_2

# One side of a comparison: cell, pin, edge, device, value, origin
proc side {origin args} {
    set rows {}
    foreach {edge device value} $args {
        lappend rows [list case_cell A $edge $device $value $origin]
    }
    return $rows
}

proc figure {result name} {
    return [format %.4f [dict get $result figures $name]]
}

proc place_charges {name} {
    file mkdir [tardy::build stress case_cell]
    file copy -force [case_path $name] [tardy::build stress case_cell charges.tsv]
}

# ------------------------------------------------------------------
# Worst transition
# ------------------------------------------------------------------

test reference-worst-1 {the worst transition is found when it sorts first} -body {
    set result [tardy::reference::compare \
        [side tcl rise X1 0.104 rise X2 0.1005] \
        [side ref rise X1 0.1 rise X2 0.1]]
    list [figure $result charge_worst_ratio] [figure $result charge_worst_rel_pct] \
        [format %.3e [dict get $result figures charge_worst_abs]] [dict get $result figures charge_transitions]
} -result {2.0000 4.0000 4.000e-03 2}

test reference-worst-2 {the worst transition is found when it sorts last} -body {
    set result [tardy::reference::compare \
        [side tcl rise X1 0.1005 rise X2 0.104] \
        [side ref rise X1 0.1 rise X2 0.1]]
    list [figure $result charge_worst_ratio] [lrange [lindex [dict get $result rows] end] 0 3]
} -result {2.0000 {case_cell A rise X2}}

# ------------------------------------------------------------------
# Bound of 2% or 1e-6, whichever is larger
# ------------------------------------------------------------------

test reference-bound-1 {1.99% above a reference of 1e-3 is inside} -body {
    figure [tardy::reference::compare [side tcl rise X1 1.0199e-3] [side ref rise X1 1e-3]] charge_worst_ratio
} -result 0.9950

test reference-bound-2 {2.01% below a reference of 1e-3 is outside} -body {
    figure [tardy::reference::compare [side tcl rise X1 0.9799e-3] [side ref rise X1 1e-3]] charge_worst_ratio
} -result 1.0050

test reference-bound-3 {0.99e-6 above a reference of 1e-5 is inside} -body {
    figure [tardy::reference::compare [side tcl fall X1 1.099e-5] [side ref fall X1 1e-5]] charge_worst_ratio
} -result 0.9900

test reference-bound-4 {1.01e-6 below a reference of 1e-5 is outside} -body {
    figure [tardy::reference::compare [side tcl fall X1 0.899e-5] [side ref fall X1 1e-5]] charge_worst_ratio
} -result 1.0100

# ------------------------------------------------------------------
# Rows that cannot be compared
# ------------------------------------------------------------------

test reference-missing-1 {a transition missing from charges.tsv fails} -body {
    tardy::reference::compare [side tcl rise X1 0.1] [side ref rise X1 0.1 fall X1 0.0]
} -returnCodes error -match glob -result {*/stress/case_cell/charges.tsv has no row for pin A fall X1, which the ref gives}

test reference-missing-2 {a transition missing from the reference fails} -body {
    tardy::reference::compare [side tcl rise X1 0.1 rise X2 0.1] [side ref rise X1 0.1]
} -returnCodes error -result {tcl gives pin A rise X2 of case_cell, which the reference does not give}

test reference-garbled-1 {a garbled value fails} -body {
    tardy::reference::compare [side tcl rise X1 0.1x3] [side ref rise X1 0.1]
} -returnCodes error -result {tcl, normalised charge of X1: not a number '0.1x3'}

test reference-nan-1 {a nan from the reference fails} -body {
    tardy::reference::compare [side tcl rise X1 0.1] [side ref rise X1 nan]
} -returnCodes error -result {ref, normalised charge of X1: not a number 'nan'}

test reference-empty-1 {a comparison of nothing fails} -body {
    tardy::reference::compare {} {}
} -returnCodes error -result {the charge reference compared no transition}

# ------------------------------------------------------------------
# Charge table
# ------------------------------------------------------------------

test reference-charges-1 {a charge table reads back} -setup {
    place_charges charges_clkinvkapwr_2.tsv
} -body {
    lmap row [tardy::reference::read_charges case_cell] {lrange $row 1 4}
} -cleanup {
    file delete -force [tardy::build stress]
} -result {{A rise X3 2.582165e-01} {A rise X4 2.582165e-01} {A fall X3 8.797134e-07} {A fall X4 8.797134e-07}}

test reference-charges-2 {a short row fails with its file and line} -setup {
    place_charges charges_row_short.tsv
} -body {
    tardy::reference::read_charges case_cell
} -cleanup {
    file delete -force [tardy::build stress]
} -returnCodes error -match glob -result {*/stress/case_cell/charges.tsv line 3: 4 fields, not 5*}

test reference-charges-3 {a nan in the table fails with its file and line} -setup {
    place_charges charges_nan.tsv
} -body {
    tardy::reference::compare [tardy::reference::read_charges case_cell] \
        [side ref rise X3 0.2582 rise X4 0.2582 fall X3 8.797e-7 fall X4 8.797e-7]
} -cleanup {
    file delete -force [tardy::build stress]
} -returnCodes error -match glob -result {*/stress/case_cell/charges.tsv line 3, normalised charge of X4: not a number 'nan'}

test reference-charges-4 {a row missing from the table fails with the file named} -setup {
    place_charges charges_row_missing.tsv
} -body {
    tardy::reference::compare [tardy::reference::read_charges case_cell] \
        [side ref rise X3 0.2582 rise X4 0.2582 fall X3 8.797e-7 fall X4 8.797e-7]
} -cleanup {
    file delete -force [tardy::build stress]
} -returnCodes error -match glob -result {*/stress/case_cell/charges.tsv has no row for pin A fall X4, which the ref gives}

# ------------------------------------------------------------------
# Recorded data and deck
# ------------------------------------------------------------------

set rows {
    " 0.0000000000000000e+00  1.8000000000000000e+00  0.0000000000000000e+00  1.0000000000000000e-09"
    " 1.0000000000000000e-12  1.7000000000000000e+00  9.0000000000000000e-01  2.0000000000000000e-05"
    " 3.0000000000000000e-12  1.5000000000000000e+00  1.8000000000000000e+00  4.0000000000000000e-05"
}
set recording [dict create cell case_cell pin A data case/stress.data \
    columns {v(y) v(a) {@m.xdut.x1.msky130_fd_pr__nfet_01v8[id]}} \
    devices {{name X1 model sky130_fd_pr__nfet_01v8 width 4.2e-07 length 1.5e-07 vth 0.7771 isub_peak 4.03e-08
        drain v(y) gate v(a) source v(a) bulk v(a) current {@m.xdut.x1.msky130_fd_pr__nfet_01v8[id]}}} \
    windows {rise 0 1e-12 fall 1e-12 3e-12} ramp 1e-12 cycle 3e-12]

proc place_data {lines} {
    tardy::write_file [tardy::build case stress.data] "[join $lines \n]\n"
}

test reference-data-1 {a line longer than filesource reads fails} -setup {
    place_data [lreplace $rows 1 1 [format %-511s [lindex $rows 1]]]
} -body {
    tardy::reference::read_times [tardy::build case stress.data] 3
} -cleanup {
    file delete -force [tardy::build case]
} -returnCodes error -match glob -result {*stress.data line 2 is 511 characters long, more than the 510 that XSPICE filesource reads}

test reference-data-2 {a row one value short fails} -setup {
    place_data [lreplace $rows 2 2 [join [lrange [lindex $rows 2] 0 2] "  "]]
} -body {
    tardy::reference::read_times [tardy::build case stress.data] 3
} -cleanup {
    file delete -force [tardy::build case]
} -returnCodes error -match glob -result {*stress.data line 3 holds 3 fields, not 4}

test reference-data-3 {a time that does not rise fails} -setup {
    place_data [lreplace $rows 2 2 [string map {3.0000000000000000e-12 1.0000000000000000e-12} [lindex $rows 2]]]
} -body {
    tardy::reference::read_times [tardy::build case stress.data] 3
} -cleanup {
    file delete -force [tardy::build case]
} -returnCodes error -match glob -result {*stress.data line 3: time 1.0000000000000000e-12 does not follow 1.0000000000000000e-12}

# The constants come from the template, so a changed Tcl constant leaves
# the deck as it was
test reference-deck-1 {printed constants, one breakpoint per row, every device and edge} -setup {
    place_data $rows
    set saved_b $tardy::hci::b
} -body {
    set deck [dict get [tardy::reference::plan $recording] deck]
    set tardy::hci::b 7.0
    set again [dict get [tardy::reference::plan $recording] deck]
    list [string equal $deck $again] \
        [regexp -line {^\.param b     = 6\.4$} $deck] \
        [regexp -all -line {^\+ [-+.0-9e]+ [0-9]+$} $deck] \
        [regexp -line {^\+ 3\.0000000000000000e-12 2$} $deck] \
        [regexp -all -line {^meas tran charge_1_(rise|fall) integ v\(isub1\) from=} $deck] \
        [regexp -line {^xlone1 sense1 gate 0 0 sky130_fd_pr__nfet_01v8 w=0\.42 l=0\.15$} $deck] \
        [regexp -line {^echo tardy_done$} $deck]
} -cleanup {
    set tardy::hci::b $saved_b
    file delete -force [tardy::build case]
} -result {1 1 3 1 2 1 1}

test reference-log-1 {a replay that skipped a recorded point fails} -setup {
    tardy::write_file [tardy::build case ngspice.log] "vth_1 = 7.7e-01\nisub_peak_1 = 4.03e-08\nnormalised_1_rise = 0.25\nnormalised_1_fall = 1e-6\nvisited = 2.0000000000e+00\n"
} -body {
    tardy::reference::read_log [tardy::build case ngspice.log] [dict create cell case_cell pin A \
        devices {1 X1} geometries 1 windows {rise 0 1e-12 fall 1e-12 3e-12} points 3]
} -cleanup {
    file delete -force [tardy::build case]
} -returnCodes error -match glob -result {reference of case_cell pin A (*): the replay visited 2 of the 3 recorded time points}

# ------------------------------------------------------------------
# One real replay
# ------------------------------------------------------------------

# The plain kit netlist stands in for the extracted one. The replay's
# charges are also checked against tardy::hci and the trapezoidal rule
# applied here to the very rows that the deck replayed.
test reference-replay-1 {the stress recording of the inverter replays within the bound} -setup {
    tardy::write_file [tardy::build netlists tt_extracted $inverter.spice] [tardy::kit::subckt $inverter]
    tardy::stress::run [list $inverter] [tardy::scenario::load [tardy::source_path scenarios eol_10y.tcl]]
} -body {
    set figures [tardy::reference::bench [dict create cells {} stressed [list $inverter] corners {} scenario {}]]
    set table [split [string trim [tardy::read_file [tardy::build stress reference.tsv]]] \n]
    list [expr {[dict get $figures charge_worst_ratio] <= 1.0}] [dict get $figures charge_transitions] [llength $table]
} -result {1 4 5}

test reference-replay-2 {the replayed charge matches hci and the trapezoid over the recorded rows} -body {
    set recording [lindex [tardy::stress::recordings [list $inverter]] 0]
    set plan [tardy::reference::plan $recording]
    set folder [lindex [tardy::pool::run [list [dict create name reference_case deck [dict get $plan deck] \
        points 1 reads [list [dict get $plan data]]]]] 0]
    set reference [tardy::reference::read_log [file join $folder ngspice.log] $plan]

    set columns [dict get $recording columns]
    set data {}
    foreach column [concat time $columns] {
        dict set data $column {}
    }
    foreach line [split [string trim [tardy::read_file [dict get $plan data]]] \n] {
        foreach column [concat time $columns] value [regexp -all -inline {\S+} $line] {
            dict lappend data $column $value
        }
    }
    set tcl {}
    foreach device [dict get $recording devices] {
        set current {}
        foreach vd [dict get $data [dict get $device drain]] vg [dict get $data [dict get $device gate]] \
                vs [dict get $data [dict get $device source]] vb [dict get $data [dict get $device bulk]] \
                ids [dict get $data [dict get $device current]] {
            lassign [tardy::hci::orient $vd $vg $vs $vb] vds vgs vbs
            lappend current [tardy::hci::isub $ids $vds $vgs $vbs [dict get $device vth] [dict get $device length]]
        }
        foreach {edge from to} [dict get $recording windows] {
            set charge [tardy::wave::trapezoid [dict get $data time] $current $from $to]
            lappend tcl [list $inverter A $edge [dict get $device name] \
                [expr {$charge / ([dict get $recording ramp] * [dict get $device isub_peak])}] here]
        }
    }
    set result [tardy::reference::compare $tcl $reference]
    list [expr {[dict get $result figures charge_worst_ratio] <= 1.0}] [dict get $result figures charge_transitions]
} -result {1 4}

test reference-replay-3 {the charge bench gives the same charges after the cache is removed} -body {
    set before [tardy::reference::bench [dict create cells {} stressed [list $inverter] corners {} scenario {}]]
    file delete -force [tardy::build cache]
    set after [tardy::reference::bench [dict create cells {} stressed [list $inverter] corners {} scenario {}]]
    list [expr {$before eq $after}] [dict get $after charge_transitions] \
        [dict get [lindex [tardy::stress::recordings [list $inverter]] 0] data]
} -result [list 1 4 stress/$inverter/A.data]

test reference-replay-4 {a recording whose data file is missing fails with the file named} -body {
    file delete [tardy::build stress $inverter A.data]
    tardy::stress::recordings [list $inverter]
} -returnCodes error -match glob -result "recording */stress/$inverter/A.recording names data file */stress/$inverter/A.data, which is missing"

set tardy::build $saved_build
file delete -force $scratch
if {!$saved_threads} {
    unset -nocomplain ::env(OMP_NUM_THREADS)
}
cleanupTests
