# ==========================================================================
# hci.test  Substrate-current model, ranking and duty tables
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set saved_build $tardy::build
set scratch [scratch_build hci]
set isolation sky130_fd_sc_hd__lpflow_inputiso0p_1
set scenario [tardy::scenario::load [tardy::source_path scenarios eol_10y.tcl]]

# The plain kit netlist stands in for the extracted one
tardy::write_file [tardy::build netlists tt_extracted $isolation.spice] [tardy::kit::subckt $isolation]

proc near {value expected {relative 1e-6}} {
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
# Hand calculation
# ------------------------------------------------------------------

# Ids = 74 uA, Vds = 1.8 V, Vgs = 1.225 V, Vbs = 0, Vth = 0.7755 V, Leff = 1.5e-7 m
#   a     = 2.24e-5 - 0.10e-5 * 1.8                   = 2.06e-5
#   Vgsth = 1.225 - 0.7755 - 0.13 * 0 - 0.25 * 1.225  = 0.14325 V
#   Esat  = 1.10e7 + 0.25e7 * 1.225                   = 1.40625e7 V/m
#   Leff * Esat                                       = 2.109375 V
#   Vdsat = 0.14325 * 2.109375 / (0.14325 + 2.109375) = 0.1341404 V
#   (Vds - Vdsat)^6.4 = 1.6658596^6.4                 = 26.21113
#   Isub  = 74e-6 * 2.06e-5 * 26.21113                = 3.995625e-8 A
test hci-isub-1 {one bias point against the hand calculation} -body {
    set value [tardy::hci::isub 74e-6 1.8 1.225 0.0 0.7755 1.5e-7]
    list [near $value 3.995625e-8] [near [tardy::hci::vdsat 1.225 0.0 0.7755 1.5e-7] 0.1341404]
} -result {1 1}

test hci-isub-2 {Ids is taken as a magnitude} -body {
    expr {[tardy::hci::isub -74e-6 1.8 1.225 0.0 0.7755 1.5e-7] == [tardy::hci::isub 74e-6 1.8 1.225 0.0 0.7755 1.5e-7]}
} -result 1

# ------------------------------------------------------------------
# Saturation edge
# ------------------------------------------------------------------

# Vgs = 1.8 V gives Vdsat = 0.4606699 V
test hci-edge-1 {zero at and just below Vdsat, positive just above} -body {
    set edge [tardy::hci::vdsat 1.8 0.0 0.7755 1.5e-7]
    set above [tardy::hci::isub 1e-4 [expr {$edge + 1e-3}] 1.8 0.0 0.7755 1.5e-7]
    set expected [expr {1e-4 * (2.24e-5 - 0.10e-5 * ($edge + 1e-3)) * pow(1e-3, 6.4)}]
    list [near $edge 0.4606699] \
        [tardy::hci::isub 1e-4 $edge 1.8 0.0 0.7755 1.5e-7] \
        [tardy::hci::isub 1e-4 [expr {$edge - 1e-6}] 1.8 0.0 0.7755 1.5e-7] \
        [expr {$above > 0.0}] [near $above $expected]
} -result {1 0.0 0.0 1 1}

# Vgsth = 0 at Vgs = 0.7755 / 0.75 = 1.034 V, where Vdsat crosses zero
test hci-edge-2 {continuous through Vgsth = 0, with no guard} -body {
    set crossing [expr {0.7755 / 0.75}]
    set below [tardy::hci::isub 1e-6 1.8 [expr {$crossing - 1e-9}] 0.0 0.7755 1.5e-7]
    set above [tardy::hci::isub 1e-6 1.8 [expr {$crossing + 1e-9}] 0.0 0.7755 1.5e-7]
    list [expr {[tardy::hci::vdsat [expr {$crossing - 1e-3}] 0.0 0.7755 1.5e-7] < 0.0}] \
        [expr {$below > 0.0}] [near $below $above 1e-6]
} -result {1 1 1}

# At Vgs = 0 the denominator is 1.65 - 0.7755 - 0.13 * Vbs, zero at Vbs = 6.7269 V
test hci-pole-1 {just short of the pole of Vdsat} -body {
    expr {[tardy::hci::isub 1e-9 1.8 0.0 6.72 0.7755 1.5e-7] >= 0.0}
} -result 1

test hci-pole-2 {just past the pole of Vdsat fails naming the bias} -body {
    tardy::hci::isub 1e-9 1.8 0.0 6.73 0.7755 1.5e-7
} -returnCodes error -match glob -result {Vgsth + Leff\*Esat = * is not above zero at Vgs = 0 V, Vbs = 6.73 V, Vth = 0.7755 V, Leff = 1.5e-07 m}

# ------------------------------------------------------------------
# Orientation
# ------------------------------------------------------------------

test hci-orient-1 {drain is the higher terminal either way round} -body {
    list [tardy::hci::orient 1.8 1.2 0.3 0.0] [tardy::hci::orient 0.3 1.2 1.8 0.0]
} -result {{1.5 0.8999999999999999 -0.3} {1.5 0.8999999999999999 -0.3}}

test hci-orient-2 {equal terminals give Vds = 0} -body {
    tardy::hci::orient 0.5 1.0 0.5 0.0
} -result {0.0 0.5 -0.5}

# ------------------------------------------------------------------
# Peak of a sweep
# ------------------------------------------------------------------

test hci-peak-1 {greatest value picked with the larger current last} -body {
    lassign [tardy::hci::peak {1.0 1.225} {20e-6 74e-6} 1.8 0.0 0.7755 1.5e-7] value where
    list [near $value 3.995625e-8] $where
} -result {1 1.225}

test hci-peak-2 {greatest value picked with the larger current first} -body {
    lassign [tardy::hci::peak {1.225 1.0} {74e-6 20e-6} 1.8 0.0 0.7755 1.5e-7] value where
    list [near $value 3.995625e-8] $where
} -result {1 1.225}

test hci-peak-3 {a sweep with unequal lists fails} -body {
    tardy::hci::peak {1.0 1.225} {74e-6} 1.8 0.0 0.7755 1.5e-7
} -returnCodes error -result {sweep holds 2 gate voltages but 1 currents}

test hci-peak-4 {an empty sweep fails} -body {
    tardy::hci::peak {} {} 1.8 0.0 0.7755 1.5e-7
} -returnCodes error -result {sweep holds no points}

test hci-peak-5 {a garbled current fails} -body {
    tardy::hci::peak {1.0 1.225} {50e-6 7.4x-5} 1.8 0.0 0.7755 1.5e-7
} -returnCodes error -match glob -result {*7.4x-5*}

# ------------------------------------------------------------------
# Ranking
# ------------------------------------------------------------------

test stress-rank-1 {worst first with the larger charge first} -body {
    tardy::hci::rank {X1 0.2 X2 0.1 X3 0.05}
} -result {X1 X2 X3}

test stress-rank-2 {worst first with the larger charge last} -body {
    tardy::hci::rank {X1 0.05 X2 0.1 X3 0.2}
} -result {X3 X2 X1}

test stress-rank-3 {equal charges in order of name} -body {
    tardy::hci::rank {X10 0.1 X9 0.1 X2 0.3}
} -result {X2 X9 X10}

# ------------------------------------------------------------------
# Duty table reader
# ------------------------------------------------------------------

set header "device\tmodel\twidth_m\tlength_m\tvth_v\tisub_peak_a\tduty"
set good "X3\tsky130_fd_pr__nfet_01v8\t4.2e-07\t1.5e-07\t0.777100\t4.029318e-08\t4.623304e-03"

test stress-duties-1 {a duty table reads back} -setup {
    tardy::write_file [tardy::build stress case_cell duty.tsv] "$header\n$good\n"
} -body {
    tardy::hci::duties case_cell
} -cleanup {
    file delete -force [tardy::build stress]
} -result {X3 {model sky130_fd_pr__nfet_01v8 width 4.2e-7 length 1.5e-7 vth 0.7771 isub_peak 4.029318e-8 duty 0.004623304}}

test stress-duties-2 {a missing table fails} -body {
    tardy::hci::duties case_cell
} -returnCodes error -match glob -result {duty table */stress/case_cell/duty.tsv is missing*}

test stress-duties-3 {a garbled duty fails} -setup {
    tardy::write_file [tardy::build stress case_cell duty.tsv] "$header\n[string map {4.623304e-03 4.6x3e-03} $good]\n"
} -body {
    tardy::hci::duties case_cell
} -cleanup {
    file delete -force [tardy::build stress]
} -returnCodes error -match glob -result {*line 2, duty of X3: not a number '4.6x3e-03'}

test stress-duties-4 {a nan fails} -setup {
    tardy::write_file [tardy::build stress case_cell duty.tsv] "$header\n[string map {0.777100 nan} $good]\n"
} -body {
    tardy::hci::duties case_cell
} -cleanup {
    file delete -force [tardy::build stress]
} -returnCodes error -match glob -result {*line 2, vth of X3: not a number 'nan'}

test stress-duties-5 {a row one field short fails} -setup {
    tardy::write_file [tardy::build stress case_cell duty.tsv] "$header\n[join [lrange [split $good \t] 0 end-1] \t]\n"
} -body {
    tardy::hci::duties case_cell
} -cleanup {
    file delete -force [tardy::build stress]
} -returnCodes error -match glob -result {*line 2: 6 fields, not 7*}

test stress-duties-6 {a table with a header only fails} -setup {
    tardy::write_file [tardy::build stress case_cell duty.tsv] "$header\n"
} -body {
    tardy::hci::duties case_cell
} -cleanup {
    file delete -force [tardy::build stress]
} -returnCodes error -match glob -result {*holds no device rows}

test stress-duties-7 {columns aligned with spaces read the same} -setup {
    tardy::write_file [tardy::build stress case_cell duty.tsv] "[string map {\t {   }} $header]\n[string map {\t {  }} $good]\n"
} -body {
    dict get [tardy::hci::duties case_cell] X3 duty
} -cleanup {
    file delete -force [tardy::build stress]
} -result 0.004623304

test stress-duties-8 {a device listed twice fails} -setup {
    tardy::write_file [tardy::build stress case_cell duty.tsv] "$header\n$good\n$good\n"
} -body {
    tardy::hci::duties case_cell
} -cleanup {
    file delete -force [tardy::build stress]
} -returnCodes error -match glob -result {*line 3: device X3 is listed twice}

# ------------------------------------------------------------------
# Duty ratio
# ------------------------------------------------------------------

# X7 of the plain inputiso0p_1 at Isub,peak = 4.0e-8 A, cycle 10 ns,
# ramp 0.1 ns / 0.6 = 166.667 ps, toggles A 1 and SLEEP 0:
#   A rise 3.0e-18 C, A fall 1.0e-18 C, SLEEP rise 8.0e-18 C, SLEEP fall 2.0e-18 C
#   weighted charge = 1 * (3.0e-18 + 1.0e-18) + 0 * (8.0e-18 + 2.0e-18) = 4.0e-18 C
#   duty = 4.0e-18 / (1e-8 s * 4.0e-8 A) = 4.0e-18 / 4.0e-16 = 1.0e-2
#   normalised A rise = 3.0e-18 / (1.666667e-10 s * 4.0e-8 A) = 3.0e-18 / 6.666667e-18 = 0.45
test stress-duty-1 {duty ratio and normalised charge of one device against a written-out calculation} -body {
    set netlist [tardy::netlist::read [tardy::netlists::path tt_extracted $isolation]]
    set thresholds {}
    set peaks {}
    set charges {}
    foreach device [tardy::netlist::nmos $netlist] {
        dict set thresholds [tardy::netlist::geometry $device] 0.78
        dict set peaks [tardy::netlist::geometry $device] 4.0e-8
        foreach pin {A SLEEP} {
            foreach edge {rise fall} {
                dict set charges $pin $edge [dict get $device name] 0.0
            }
        }
    }
    dict set charges A rise X7 3.0e-18
    dict set charges A fall X7 1.0e-18
    dict set charges SLEEP rise X7 8.0e-18
    dict set charges SLEEP fall X7 2.0e-18
    tardy::hci::write_tables [tardy::build stress $isolation] $isolation $netlist $charges $thresholds $peaks $scenario 1e-8
    set duties [tardy::hci::duties $isolation]
    set normalised ""
    foreach row [table $isolation charges.tsv] {
        if {[lrange $row 0 2] eq {A rise X7}} {
            set normalised [lindex $row 4]
        }
    }
    list [near [dict get $duties X7 duty] 1.0e-2 1e-6] [near $normalised 0.45 1e-6] \
        [dict get $duties X3 duty] [lsort [dict keys $duties]]
} -cleanup {
    file delete -force [tardy::build stress $isolation]
} -result {1 1 0.0 {X2 X3 X6 X7}}

set tardy::build $saved_build
file delete -force $scratch
cleanupTests
