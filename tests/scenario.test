# ==========================================================================
# scenario.test  Scenario files, read and checked
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Message of a failed load, with the case folder taken off
proc load_fault {name} {
    if {![catch {tardy::scenario::load [case_path $name]} message]} {
        return "loaded"
    }
    return [string map [list [case_path]/ {}] $message]
}

test scenario-load-1 {the shipped scenario loads} -body {
    set scenario [tardy::scenario::load [tardy::source_path scenarios eol_10y.tcl]]
    list [dict get $scenario shift_mv] [dict get $scenario years] [dict get $scenario exponent] \
        [tardy::scenario::toggles $scenario A] [tardy::scenario::toggles $scenario SLEEP] \
        [llength [dict get $scenario calibration_cells]] [tardy::scenario::bti_shift_mv $scenario] \
        [tardy::scenario::probability $scenario A] [tardy::scenario::probability $scenario SLEEP] \
        [tardy::scenario::probability $scenario SLEEP_B]
} -result {50 10 0.5 1 0 6 30 0.5 0.0 1.0}

test scenario-key-1 {a missing key fails} -body {
    list [load_fault scenario_no_exponent.tcl] [load_fault scenario_no_shift.tcl]
} -result [list \
    "scenario scenario_no_exponent.tcl: key 'exponent' is missing" \
    "scenario scenario_no_shift.tcl: key 'shift_mv' is missing"]

test scenario-key-2 {an unknown key fails} -body {
    load_fault scenario_unknown_key.tcl
} -result "scenario scenario_unknown_key.tcl: unknown key 'shift_mV'"

test scenario-key-3 {a key given twice fails} -body {
    load_fault scenario_years_twice.tcl
} -result "scenario scenario_years_twice.tcl: key 'years' is given twice"

test scenario-shift-1 {a negative or zero shift fails} -body {
    list [load_fault scenario_shift_negative.tcl] [load_fault scenario_shift_zero.tcl]
} -result [list \
    "scenario scenario_shift_negative.tcl: key 'shift_mv' must be a finite decimal number above zero, not '-5'" \
    "scenario scenario_shift_zero.tcl: key 'shift_mv' must be a finite decimal number above zero, not '0'"]

test scenario-shift-3 {a shift at the kit's VDD fails and one just below it loads} -body {
    list [load_fault scenario_shift_at_vdd.tcl] [dict get [tardy::scenario::load [case_path scenario_shift_below_vdd.tcl]] shift_mv]
} -result [list \
    "scenario scenario_shift_at_vdd.tcl: key 'shift_mv' must be below the kit's VDD of 1800.0 mV, not '1800'" 1799.999]

test scenario-finite-1 {a number past the double range fails in a key and in a toggle count} -body {
    list [load_fault scenario_shift_infinite.tcl] [load_fault scenario_toggles_infinite.tcl]
} -result [list \
    "scenario scenario_shift_infinite.tcl: key 'shift_mv' must be a finite decimal number above zero, not '1e400'" \
    "scenario scenario_toggles_infinite.tcl: key 'toggles' gives pin A a count that is not a finite decimal number of at least zero: '1e400'"]

test scenario-pins-1 {a toggles pin that no stressed cell has fails, and one that a stressed cell has passes} -body {
    set scenario [tardy::scenario::load [case_path scenario_toggles_pin_unknown.tcl]]
    set shipped [tardy::scenario::load [tardy::source_path scenarios eol_10y.tcl]]
    list [catch {tardy::scenario::check_pins $scenario [tardy::cells::names]} message] [string map [list [case_path]/ {}] $message] \
        [catch {tardy::scenario::check_pins $shipped [tardy::cells::names]}] \
        [catch {tardy::scenario::check_pins $shipped {sky130_fd_sc_hd__lpflow_clkinvkapwr_2}}]
} -result [list 1 "scenario scenario_toggles_pin_unknown.tcl: key 'toggles' names pin SLEEPB, which is not an input pin of a stressed cell (A, D, SLEEP, SLEEP_B)" 0 1]

test scenario-shift-2 {a shift of 1 uV loads} -body {
    dict get [tardy::scenario::load [case_path scenario_shift_small.tcl]] shift_mv
} -result 0.001

test scenario-value-1 {a garbled value fails} -body {
    list [load_fault scenario_shift_unit.tcl] [load_fault scenario_toggles_garbled.tcl]
} -result [list \
    "scenario scenario_shift_unit.tcl: key 'shift_mv' must be a finite decimal number above zero, not '50mV'" \
    "scenario scenario_toggles_garbled.tcl: key 'toggles' gives pin SLEEP a count that is not a finite decimal number of at least zero: 'none'"]

# Tcl reads 0x10 as 16 and 010 as 8
test scenario-decimal-1 {a hexadecimal or leading-zero number fails in every numeric key} -body {
    list [load_fault scenario_exponent_hex.tcl] [load_fault scenario_years_octal.tcl] \
         [load_fault scenario_load_hex.tcl] [load_fault scenario_toggles_hex.tcl]
} -result [list \
    "scenario scenario_exponent_hex.tcl: key 'exponent' must be a finite decimal number above zero, not '0x10'" \
    "scenario scenario_years_octal.tcl: key 'years' must be a finite decimal number above zero, not '010'" \
    "scenario scenario_load_hex.tcl: key 'load' must be kit1 to kit7 or a decimal capacitance in pF above zero, not '0x1'" \
    "scenario scenario_toggles_hex.tcl: key 'toggles' gives pin SLEEP a count that is not a finite decimal number of at least zero: '0x0'"]

test scenario-decimal-2 {an exponent, a bare fraction and a decimal count load} -body {
    set scenario [tardy::scenario::load [case_path scenario_decimal_forms.tcl]]
    list [expr {[dict get $scenario shift_mv] * 1}] [expr {[dict get $scenario exponent] * 1}] [tardy::scenario::toggles $scenario A]
} -result {50.0 0.5 1.0}

test scenario-decimal-3 {the decimal form, case by case} -body {
    lmap text {0 0.5 .5 10 1e-3 2.5E+2 -1 010 0x10 0o7 1_0 {} . 1e 0b1 007.5} {tardy::scenario::decimal $text}
} -result {1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0}

# Tcl reads nan as a double and nan <= 0 is false
test scenario-value-2 {years given as nan fails} -body {
    load_fault scenario_years_nan.tcl
} -match glob -result "scenario scenario_years_nan.tcl: key 'years' *"

test scenario-cell-1 {a calibration cell that cells/lpflow.tcl does not describe fails} -body {
    load_fault scenario_cell_undescribed.tcl
} -result "scenario scenario_cell_undescribed.tcl: key 'calibration_cells' names sky130_fd_sc_hd__inv_1, which cells/lpflow.tcl does not describe"

# cycle_ns 10 leaves 5 ns per half cycle, and slew_ns 3.0 is a 5 ns ramp
test scenario-ramp-1 {a ramp of half the cycle fails} -body {
    load_fault scenario_ramp_half_cycle.tcl
} -result "scenario scenario_ramp_half_cycle.tcl: key 'slew_ns' gives a ramp longer than half of cycle_ns"

test scenario-ramp-2 {a ramp just short of half the cycle loads} -body {
    dict get [tardy::scenario::load [case_path scenario_ramp_inside.tcl]] slew_ns
} -result 2.99

test scenario-file-1 {a missing scenario file fails} -body {
    load_fault scenario_absent.tcl
} -result "cannot read scenario_absent.tcl"

test scenario-braces-1 {a braced value over two lines is one value} -setup {
    set path [makeFile "shift_mv 50\nyears 10\nexponent 0.5\ncycle_ns 10\nslew_ns 0.1\nload kit4\ntoggles {default 1\n    SLEEP 0}\ncalibration_cells {sky130_fd_sc_hd__lpflow_clkinvkapwr_2\n    sky130_fd_sc_hd__lpflow_inputiso0p_1}\n" scenario_two_lines.tcl]
} -body {
    set scenario [tardy::scenario::load $path]
    list [tardy::scenario::toggles $scenario SLEEP] [llength [dict get $scenario calibration_cells]]
} -cleanup {
    removeFile scenario_two_lines.tcl
} -result {0 2}

test scenario-braces-2 {an unclosed brace at the end fails} -setup {
    set path [makeFile "shift_mv 50\ntoggles \{default 1\n" scenario_unclosed.tcl]
} -body {
    tardy::scenario::load $path
} -cleanup {
    removeFile scenario_unclosed.tcl
} -returnCodes error -match glob -result {scenario *: unbalanced braces at the end: toggles \{default 1}

# ------------------------------------------------------------------
# Bias-temperature keys
# ------------------------------------------------------------------

test scenario-bti-1 {a garbled, negative or zero bias-temperature key fails with the key named} -body {
    list [load_fault scenario_bti_shift_unit.tcl] [load_fault scenario_bti_shift_negative.tcl] \
        [load_fault scenario_bti_exponent_zero.tcl]
} -result [list \
    "scenario scenario_bti_shift_unit.tcl: key 'bti_shift_mv' must be a finite decimal number above zero, not '30mV'" \
    "scenario scenario_bti_shift_negative.tcl: key 'bti_shift_mv' must be a finite decimal number above zero, not '-30'" \
    "scenario scenario_bti_exponent_zero.tcl: key 'bti_exponent' must be a finite decimal number above zero, not '0'"]

test scenario-bti-2 {an exponent without its shift fails with the missing key named} -body {
    load_fault scenario_bti_exponent_alone.tcl
} -result "scenario scenario_bti_exponent_alone.tcl: key 'bti_shift_mv' is missing, and 'bti_exponent' has no shift to scale"

test scenario-bti-3 {without bias-temperature keys there is no PMOS shift, and the defaults hold} -body {
    set plain [tardy::scenario::load [case_path scenario_shift_small.tcl]]
    set shifted [tardy::scenario::load [case_path scenario_bti_default.tcl]]
    list [tardy::scenario::bti_shift_mv $plain] [format %.6f [tardy::scenario::bti_exponent $plain]] \
        [tardy::scenario::bti_shift_mv $shifted] [format %.6f [tardy::scenario::bti_exponent $shifted]] \
        [tardy::scenario::probability $plain A] [tardy::scenario::probability $plain SLEEP] \
        [tardy::scenario::probability $plain SLEEP_B]
} -result {{} 0.166667 30 0.166667 0.5 0.0 1.0}

test scenario-probability-1 {a probability just outside 0 to 1 fails, and both ends load} -body {
    set ends [tardy::scenario::load [case_path scenario_probability_ends.tcl]]
    list [load_fault scenario_probability_above.tcl] [load_fault scenario_probability_below.tcl] \
        [tardy::scenario::probability $ends A] [tardy::scenario::probability $ends D] \
        [tardy::scenario::probability $ends SLEEP_B] [tardy::scenario::probability $ends B_N]
} -result [list \
    "scenario scenario_probability_above.tcl: key 'probabilities' gives pin A a probability that is not a decimal number from 0 to 1: '1.001'" \
    "scenario scenario_probability_below.tcl: key 'probabilities' gives pin A a probability that is not a decimal number from 0 to 1: '-0.001'" \
    1.0 0.0 1.0 0.3]

test scenario-probability-2 {garbled probabilities and a pin of no stressed cell fail with the key named} -body {
    set scenario [tardy::scenario::load [case_path scenario_probability_pin_unknown.tcl]]
    catch {tardy::scenario::check_pins $scenario [tardy::cells::names]} message
    list [load_fault scenario_probability_garbled.tcl] [string map [list [case_path]/ {}] $message]
} -result [list \
    "scenario scenario_probability_garbled.tcl: key 'probabilities' must be pin and probability pairs, not 'A 0.5 SLEEP'" \
    "scenario scenario_probability_pin_unknown.tcl: key 'probabilities' names pin SLEEPB, which is not an input pin of a stressed cell (A, D, SLEEP, SLEEP_B)"]

cleanupTests
