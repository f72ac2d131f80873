# ==========================================================================
# stress.test  Stress stage: ranking, checks, duty table, twin devices
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set saved_build $tardy::build
set saved_threads [info exists ::env(OMP_NUM_THREADS)]
set scratch [scratch_build stress]
set inverter sky130_fd_sc_hd__lpflow_clkinvkapwr_2
set isolation sky130_fd_sc_hd__lpflow_inputiso0p_1
set scenario [tardy::scenario::load [tardy::source_path scenarios eol_10y.tcl]]

# Plain kit netlists stand in for the extracted ones
foreach cell [list $inverter $isolation] {
    tardy::write_file [tardy::build netlists tt_extracted $cell.spice] [tardy::kit::subckt $cell]
}

proc near {value expected relative} {
    return [expr {abs($value - $expected) <= $relative * abs($expected)}]
}

proc table {cell name} {
    set rows {}
    foreach line [lrange [split [string trimright [tardy::read_file [tardy::build stress $cell $name]] \n] \n] 1 end] {
        lappend rows [split $line \t]
    }
    return $rows
}

# ------------------------------------------------------------------
# Ranking
# ------------------------------------------------------------------

test stress-rank-1 {worst first with the larger charge first} -body {
    tardy::stress::rank {X1 0.2 X2 0.1 X3 0.05}
} -result {X1 X2 X3}

test stress-rank-2 {worst first with the larger charge last} -body {
    tardy::stress::rank {X1 0.05 X2 0.1 X3 0.2}
} -result {X3 X2 X1}

test stress-rank-3 {equal charges in order of name} -body {
    tardy::stress::rank {X10 0.1 X9 0.1 X2 0.3}
} -result {X2 X9 X10}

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

test stress-latch-1 {the latch is not built yet} -body {
    tardy::stress::run sky130_fd_sc_hd__lpflow_inputisolatch_1 $scenario
} -returnCodes error -result {stress of the latch sky130_fd_sc_hd__lpflow_inputisolatch_1 is not built yet}

# ------------------------------------------------------------------
# Duty table reader
# ------------------------------------------------------------------

set header "device\tmodel\twidth_m\tlength_m\tvth_v\tisub_peak_a\tduty"
set good "X3\tsky130_fd_pr__nfet_01v8\t4.2e-07\t1.5e-07\t0.777100\t4.029318e-08\t4.623304e-03"

test stress-duties-1 {a duty table reads back} -setup {
    tardy::write_file [tardy::build stress case_cell duty.tsv] "$header\n$good\n"
} -body {
    tardy::stress::duties case_cell
} -cleanup {
    file delete -force [tardy::build stress]
} -result {X3 {model sky130_fd_pr__nfet_01v8 width 4.2e-7 length 1.5e-7 vth 0.7771 isub_peak 4.029318e-8 duty 0.004623304}}

test stress-duties-2 {a missing table fails} -body {
    tardy::stress::duties case_cell
} -returnCodes error -match glob -result {duty table */stress/case_cell/duty.tsv is missing*}

test stress-duties-3 {a garbled duty fails} -setup {
    tardy::write_file [tardy::build stress case_cell duty.tsv] "$header\n[string map {4.623304e-03 4.6x3e-03} $good]\n"
} -body {
    tardy::stress::duties case_cell
} -cleanup {
    file delete -force [tardy::build stress]
} -returnCodes error -match glob -result {*line 2, duty of X3: not a number '4.6x3e-03'}

test stress-duties-4 {a nan fails} -setup {
    tardy::write_file [tardy::build stress case_cell duty.tsv] "$header\n[string map {0.777100 nan} $good]\n"
} -body {
    tardy::stress::duties case_cell
} -cleanup {
    file delete -force [tardy::build stress]
} -returnCodes error -match glob -result {*line 2, vth of X3: not a number 'nan'}

test stress-duties-5 {a row one field short fails} -setup {
    tardy::write_file [tardy::build stress case_cell duty.tsv] "$header\n[join [lrange [split $good \t] 0 end-1] \t]\n"
} -body {
    tardy::stress::duties case_cell
} -cleanup {
    file delete -force [tardy::build stress]
} -returnCodes error -match glob -result {*line 2: 6 fields, not 7*}

test stress-duties-6 {a table with a header only fails} -setup {
    tardy::write_file [tardy::build stress case_cell duty.tsv] "$header\n"
} -body {
    tardy::stress::duties case_cell
} -cleanup {
    file delete -force [tardy::build stress]
} -returnCodes error -match glob -result {*holds no device rows}

test stress-duties-7 {columns aligned with spaces read the same} -setup {
    tardy::write_file [tardy::build stress case_cell duty.tsv] "[string map {\t {   }} $header]\n[string map {\t {  }} $good]\n"
} -body {
    dict get [tardy::stress::duties case_cell] X3 duty
} -cleanup {
    file delete -force [tardy::build stress]
} -result 0.004623304

test stress-duties-8 {a device listed twice fails} -setup {
    tardy::write_file [tardy::build stress case_cell duty.tsv] "$header\n$good\n$good\n"
} -body {
    tardy::stress::duties case_cell
} -cleanup {
    file delete -force [tardy::build stress]
} -returnCodes error -match glob -result {*line 3: device X3 is listed twice}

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
    set duties [tardy::stress::duties $inverter]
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

set tardy::build $saved_build
file delete -force $scratch
if {!$saved_threads} {
    unset -nocomplain ::env(OMP_NUM_THREADS)
}
cleanupTests
