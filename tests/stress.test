# ==========================================================================
# stress.test  Stress stage: checks, decks, latch, recordings, convergence
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set saved_build $tardy::build
set saved_threads [info exists ::env(OMP_NUM_THREADS)]
set scratch [scratch_build stress]
set inverter sky130_fd_sc_hd__lpflow_clkinvkapwr_2
set isolation sky130_fd_sc_hd__lpflow_inputiso0p_1
set latch sky130_fd_sc_hd__lpflow_inputisolatch_1
set scenario [tardy::scenario::load [tardy::source_path scenarios eol_10y.tcl]]
set short [tardy::scenario::load [case_path scenario_stress_short.tcl]]

# Plain kit netlists stand in for the extracted ones
foreach cell [list $inverter $isolation $latch] {
    tardy::write_file [tardy::build netlists tt_extracted $cell.spice] [tardy::kit::subckt $cell]
}

proc near {value expected relative} {
    return [expr {abs($value - $expected) <= $relative * abs($expected)}]
}

# 1 when two lists of numbers agree within 1 fs or 1 ppm
proc agree {values references} {
    if {[llength $values] != [llength $references]} {
        return 0
    }
    foreach value $values reference $references {
        if {abs($value - $reference) > 1e-15 + 1e-6 * abs($reference)} {
            return 0
        }
    }
    return 1
}

# Charges of the last stress run: pin edge device -> C
proc charges_of {cell} {
    set charges {}
    foreach row [table $cell charges.tsv] {
        lassign $row pin edge device charge
        dict set charges $pin $edge $device $charge
    }
    return $charges
}

proc table {cell name} {
    set rows {}
    foreach line [lrange [split [string trimright [tardy::read_file [tardy::build stress $cell $name]] \n] \n] 1 end] {
        lappend rows [split $line \t]
    }
    return $rows
}

# ------------------------------------------------------------------
# Settled outputs
# ------------------------------------------------------------------

# The bound is 2% of 1.8 V, 36 mV from either rail
test stress-settle-1 {outputs just inside the bound pass} -body {
    set netlist [tardy::netlist::parse [tardy::kit::subckt $inverter]]
    tardy::stress::check_settled [dict create time {0 5e-9 1e-8} v(y) {1.8 0.0359 1.7641}] $inverter A $netlist 1e-8
} -result {}

test stress-settle-2 {an output just past the bound fails} -body {
    set netlist [tardy::netlist::parse [tardy::kit::subckt $inverter]]
    tardy::stress::check_settled [dict create time {0 5e-9 1e-8} v(y) {1.8 0.0361 1.8}] $inverter A $netlist 1e-8
} -returnCodes error -match glob -result {stress of * pin A: output Y is at 0.0361 V at 5e-09 s, not settled at a rail}

# ------------------------------------------------------------------
# Transient deck
# ------------------------------------------------------------------

# Ramp of 0.1 ns / 0.6 = 166.667 ps, rising at 0 and falling at 5 ns
test stress-deck-1 {side input held, ramp of slew/0.6, 0.5 ps step, saves before tran} -body {
    set netlist [tardy::netlist::read [tardy::netlists::path tt_extracted $isolation]]
    set deck [tardy::stress::transient_deck $isolation $netlist A $scenario]
    regexp -line {^vpin_A A 0 pwl\(([^)]*)\)$} $deck -> corners
    set expected {0 0 1.666667e-10 1.8 5e-9 1.8 5.166667e-9 0}
    set ramp 1
    foreach value $corners reference $expected {
        if {abs($value - $reference) > 1e-15 + 1e-6 * abs($reference)} {
            set ramp 0
        }
    }
    list $ramp [llength $corners] \
        [regexp -line {^vside_SLEEP SLEEP 0 0$} $deck] \
        [regexp -line {^tran 5e-13 1e-08 0 5e-13$} $deck] \
        [regexp -line {^cload_X X 0 9.20279e-15$} $deck] \
        [regexp {save @m.xdut.x2.msky130_fd_pr__nfet_01v8\[id\]\n(save [^\n]+\n)*tran } $deck] \
        [regexp -line {^echo tardy_done$} $deck]
} -result {1 8 1 1 1 1 1}

test stress-deck-2 {the other pin holds A high} -body {
    set netlist [tardy::netlist::read [tardy::netlists::path tt_extracted $isolation]]
    regexp -line {^vside_A A 0 1.8$} [tardy::stress::transient_deck $isolation $netlist SLEEP $scenario]
} -result 1

# ------------------------------------------------------------------
# Latch stimulus
# ------------------------------------------------------------------

# Ramp 166.667 ps, so each writing step lasts 1.166667 ns
test stress-latch-deck-1 {D is written low, then rises and falls with SLEEP_B held high} -body {
    set netlist [tardy::netlist::read [tardy::netlists::path tt_extracted $latch]]
    set stimulus [tardy::stress::stimulus $latch $netlist D $scenario]
    list [agree [dict get $stimulus inputs D] {0 0 1.166666667e-9 0 1.333333333e-9 1 6.166666667e-9 1 6.333333333e-9 0}] \
        [agree [dict get $stimulus inputs SLEEP_B] {0 1}] \
        [agree [lrange [dict get $stimulus windows] 1 2] {1.166666667e-9 6.166666667e-9}] \
        [agree [lrange [dict get $stimulus windows] 4 5] {6.166666667e-9 1.116666667e-8}] \
        [dict get $stimulus outputs]
} -result {1 1 1 1 {Q 0}}

# Written with SLEEP_B high, held from 1.17 ns, D up at 2.33 ns, and the
# counted cycle from 3.5 ns
test stress-latch-deck-2 {SLEEP_B is stressed after a write, a hold and a move of D} -body {
    set netlist [tardy::netlist::read [tardy::netlists::path tt_extracted $latch]]
    set stimulus [tardy::stress::stimulus $latch $netlist SLEEP_B $scenario]
    set deck [tardy::stress::transient_deck $latch $netlist SLEEP_B $scenario]
    list [agree [dict get $stimulus inputs D] {0 0 2.333333333e-9 0 2.5e-9 1}] \
        [agree [dict get $stimulus inputs SLEEP_B] {0 1 1.166666667e-9 1 1.333333333e-9 0 3.5e-9 0 3.666666667e-9 1 8.5e-9 1 8.666666667e-9 0}] \
        [agree [lrange [dict get $stimulus windows] 1 2] {3.5e-9 8.5e-9}] \
        [agree [lrange [dict get $stimulus windows] 4 5] {8.5e-9 1.35e-8}] \
        [regexp -line {^tran 5e-13 1.35e-08 0 5e-13$} $deck] \
        [regexp -line {^vside_D D 0 pwl\(} $deck] \
        [regexp -line {^wrdata stress.data v\(d\) } $deck]
} -result {1 1 1 1 1 1 1}

test stress-stored-1 {a stored value on a cell without a latch fails} -setup {
    tardy::cells::load [case_path cells_stored_no_latch.tcl]
} -body {
    tardy::stress::storage $inverter
} -cleanup {
    tardy::cells::load
} -returnCodes error -result {cell sky130_fd_sc_hd__lpflow_clkinvkapwr_2 has a stored value but no latch}

test stress-stored-2 {a latch without a stored value fails} -setup {
    tardy::cells::load [case_path cells_latch_no_stored.tcl]
} -body {
    tardy::stress::storage $latch
} -cleanup {
    tardy::cells::load
} -returnCodes error -result {latch sky130_fd_sc_hd__lpflow_inputisolatch_1 has no stored value, so its stress would start from an undefined state}

test stress-stored-3 {a stored value that is not a level fails} -setup {
    tardy::cells::load [case_path cells_latch_stored_2.tcl]
} -body {
    tardy::stress::storage $latch
} -cleanup {
    tardy::cells::load
} -returnCodes error -result {stored value of IQ in sky130_fd_sc_hd__lpflow_inputisolatch_1 must be 0 or 1, not '2'}

test stress-stored-4 {the stored value of the cell data is read} -body {
    list [tardy::stress::storage $latch] [tardy::stress::storage $inverter]
} -result {{state IQ level 0 data D enable SLEEP_B} {}}

# The bound is 2% of 1.8 V, 36 mV from the stored level
test stress-stored-5 {Q just inside the bound of its stored level passes} -body {
    set netlist [tardy::netlist::parse [tardy::kit::subckt $latch]]
    tardy::stress::check_stored [dict create time {0 1e-9 2e-9} v(q) {0.2 0.0359 1.8}] $latch D $netlist 1e-9 {Q 0}
} -result {}

test stress-stored-6 {Q just past the bound of its stored level fails} -body {
    set netlist [tardy::netlist::parse [tardy::kit::subckt $latch]]
    tardy::stress::check_stored [dict create time {0 1e-9 2e-9} v(q) {1.8 1.7639 0}] $latch D $netlist 1e-9 {Q 1}
} -returnCodes error -match glob -result {stress of * pin D: output Q is at 1.764 V when the stressed cycle starts at 1e-09 s, not at the stored level 1}

# ------------------------------------------------------------------
# Twin devices in one real run
# ------------------------------------------------------------------

# X3 and X4 of the plain inverter are the same size, in parallel, with
# drain and source declared the other way round. On the rise of A the
# output falls through them, so that edge must dominate.
test stress-twins-1 {X3 and X4 get equal charges and duties} -body {
    tardy::stress::run [list $inverter] $scenario
    set charges {}
    foreach row [table $inverter charges.tsv] {
        lassign $row pin edge device charge normalised
        dict set charges $edge $device $charge
    }
    set duties [tardy::hci::duties $inverter]
    set peak [dict get $duties X3 isub_peak]
    set expected [expr {([dict get $charges rise X3] + [dict get $charges fall X3]) / (10e-9 * $peak)}]
    list [near [dict get $charges rise X3] [dict get $charges rise X4] 1e-6] \
        [near [dict get $charges fall X3] [dict get $charges fall X4] 1e-6] \
        [near [dict get $duties X3 duty] [dict get $duties X4 duty] 1e-6] \
        [expr {[dict get $charges rise X3] > 100 * [dict get $charges fall X3]}] \
        [near [dict get $duties X3 duty] $expected 1e-5] \
        [expr {abs([dict get $duties X3 vth] - 0.7771) < 0.002}] \
        [near $peak 4.0e-8 0.05] \
        [lsort [dict keys $duties]]
} -result {1 1 1 1 1 1 1 {X3 X4}}

test stress-twins-2 {ranking holds both devices for each edge} -body {
    set rows {}
    foreach row [table $inverter ranking.tsv] {
        lappend rows [lrange $row 0 2]
    }
    set rows
} -result {{A rise 1} {A rise 2} {A fall 1} {A fall 2}}

test stress-twins-3 {the recording of the run reads back and matches its data file} -body {
    set recording [lindex [tardy::stress::recordings [list $inverter]] 0]
    set channel [open [tardy::build [dict get $recording data]] r]
    set first [gets $channel]
    close $channel
    set names {}
    foreach device [dict get $recording devices] {
        lappend names [dict get $device name] [dict get $device drain] [dict get $device current]
    }
    list [expr {[dict get $recording data] eq "stress/$inverter/A.data"}] \
        [expr {[llength $first] == [llength [dict get $recording columns]] + 1}] \
        [dict get $recording windows] [dict get $recording cycle] $names
} -result {1 1 {rise 0 5e-09 fall 5e-09 1e-08} 1e-08 {X3 v(vgnd) {@m.xdut.x3.msky130_fd_pr__nfet_01v8[id]} X4 v(y) {@m.xdut.x4.msky130_fd_pr__nfet_01v8[id]}}}

test stress-twins-4 {each edge gets a trajectory figure} -body {
    lsort [glob -tails -directory [tardy::build stress $inverter plots] *.png]
} -result {A_fall.png A_rise.png}

# ------------------------------------------------------------------
# Recordings
# ------------------------------------------------------------------

test stress-recording-1 {a missing recording fails with the file named} -setup {
    file delete [tardy::build stress $inverter A.recording]
} -body {
    tardy::stress::recordings [list $inverter]
} -returnCodes error -match glob -result "recording */stress/$inverter/A.recording is missing; run the stress stage"

test stress-recording-2 {a garbled recording fails with the file named} -setup {
    file copy -force [case_path recording_garbled.recording] [tardy::build stress $inverter A.recording]
} -body {
    tardy::stress::recordings [list $inverter]
} -returnCodes error -match glob -result "recording */stress/$inverter/A.recording is garbled: not a Tcl dict"

test stress-recording-3 {a recording without windows fails} -setup {
    file copy -force [case_path recording_no_windows.recording] [tardy::build stress $inverter A.recording]
} -body {
    tardy::stress::recordings [list $inverter]
} -returnCodes error -match glob -result "recording */stress/$inverter/A.recording has no windows"

test stress-recording-4 {a recording whose data file is missing fails} -setup {
    file copy -force [case_path recording_no_data.recording] [tardy::build stress $inverter A.recording]
} -body {
    tardy::stress::recordings [list $inverter]
} -returnCodes error -match glob -result "recording */A.recording names data file */cache/0/stress.data, which is missing"

# ------------------------------------------------------------------
# Latch from both stored values, real runs
# ------------------------------------------------------------------

# X6 of the plain latch pulls Q down. Written to 0, Q rises when SLEEP_B
# rises, so X6 is cut off. Written to 1, Q falls through X6 much as on a
# fall of D. The fall of D is the same transition in either order, so X6
# keeps its charge there.
test stress-latch-run-1 {written to 0, the SLEEP_B rise leaves X6 cold} -body {
    tardy::stress::run [list $latch] $short
    set ::zero [charges_of $latch]
    set windows [dict get [lindex [tardy::stress::recordings [list $latch]] 0] windows]
    list [expr {[dict get $::zero SLEEP_B rise X6] < 1e-3 * [dict get $::zero D fall X6]}] \
        [expr {[lindex $windows 1] < [lindex $windows 4]}]
} -result {1 1}

test stress-latch-run-2 {written to 1, the SLEEP_B rise drives Q down through X6} -setup {
    tardy::cells::load [case_path cells_latch_stored_1.tcl]
} -body {
    tardy::stress::run [list $latch] $short
    set one [charges_of $latch]
    set windows [dict get [lindex [tardy::stress::recordings [list $latch]] 0] windows]
    list [expr {[dict get $one SLEEP_B rise X6] > 1e3 * [dict get $::zero SLEEP_B rise X6]}] \
        [near [dict get $one SLEEP_B rise X6] [dict get $::zero D fall X6] 0.2] \
        [near [dict get $one D fall X6] [dict get $::zero D fall X6] 0.02] \
        [expr {[lindex $windows 4] < [lindex $windows 1]}]
} -cleanup {
    tardy::cells::load
} -result {1 1 1 1}

# ------------------------------------------------------------------
# Convergence comparison
# ------------------------------------------------------------------

test stress-convergence-1 {a move just under 1% passes} -body {
    set result [tardy::stress::compare {{c A rise X1} 0.10099} {{c A rise X1} 0.1}]
    list [dict get $result count] [dict get $result over] [format %.4f [expr {100 * [dict get $result worst]}]]
} -result {1 0 0.9900}

test stress-convergence-2 {a move just over 1% is counted over the limit} -body {
    set result [tardy::stress::compare {{c A rise X1} 0.10101} {{c A rise X1} 0.1}]
    list [dict get $result count] [dict get $result over] [format %.4f [expr {100 * [dict get $result worst]}]]
} -result {1 1 1.0100}

test stress-convergence-3 {a charge just under 1e-4 is left out} -body {
    set result [tardy::stress::compare {{c A rise X1} 0.1 {c A rise X2} 0.99e-4} {{c A rise X1} 0.1 {c A rise X2} 0.5e-4}]
    list [dict get $result count] [dict get $result over] [lindex [dict get $result rows] 1 4]
} -result {1 0 0}

test stress-convergence-4 {a charge just over 1e-4 is compared} -body {
    set result [tardy::stress::compare {{c A rise X1} 0.1 {c A rise X2} 1.01e-4} {{c A rise X1} 0.1 {c A rise X2} 0.5e-4}]
    list [dict get $result count] [dict get $result over] [dict get $result worst_key]
} -result {2 1 {c A rise X2}}

test stress-convergence-5 {the worst move is picked with the larger one first} -body {
    set result [tardy::stress::compare {a 0.1008 b 0.1005} {a 0.1 b 0.1}]
    list [dict get $result worst_key] [format %.4f [expr {100 * [dict get $result worst]}]]
} -result {a 0.8000}

test stress-convergence-6 {the worst move is picked with the larger one last} -body {
    set result [tardy::stress::compare {a 0.1005 b 0.1008} {a 0.1 b 0.1}]
    list [dict get $result worst_key] [format %.4f [expr {100 * [dict get $result worst]}]]
} -result {b 0.8000}

test stress-convergence-7 {a comparison of charges all under 1e-4 fails} -body {
    tardy::stress::compare {a 0.9e-4 b 1e-5} {a 0.95e-4 b 1e-5}
} -returnCodes error -result {no normalised charge is above 1e-4, so the convergence bench compared nothing}

test stress-convergence-8 {an empty comparison fails} -body {
    tardy::stress::compare {} {}
} -returnCodes error -result {no normalised charge is above 1e-4, so the convergence bench compared nothing}

test stress-convergence-9 {a nan fails} -body {
    tardy::stress::compare {a 0.1} {a nan}
} -returnCodes error -result {normalised charge of a at the fine step: not a number 'nan'}

test stress-convergence-10 {runs that hold different charges fail} -body {
    tardy::stress::compare {a 0.1 b 0.1} {a 0.1}
} -returnCodes error -result {the two runs of the convergence bench hold different charges}

set tardy::build $saved_build
file delete -force $scratch
if {!$saved_threads} {
    unset -nocomplain ::env(OMP_NUM_THREADS)
}
cleanupTests
