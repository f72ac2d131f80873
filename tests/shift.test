# ==========================================================================
# shift.test  Threshold-shift calibration, shift table and aged netlists
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

scratch_build shift

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

set nfet   sky130_fd_pr__nfet_01v8
set pfet   sky130_fd_pr__pfet_01v8_hvt
set clkinv sky130_fd_sc_hd__lpflow_clkinvkapwr_2
set iso    sky130_fd_sc_hd__lpflow_inputiso0p_1
set isobuf sky130_fd_sc_hd__lpflow_isobufsrc_4

proc make_scenario {shift_mv exponent cells} {
    return [dict create shift_mv $shift_mv years 10 exponent $exponent calibration_cells $cells]
}

# Device and duty pairs to a stress dict of NMOS
proc nmos_duties {args} {
    set duties {}
    foreach {device duty} $args {
        dict set duties $device [dict create model $::nfet width 4.2e-07 length 1.5e-07 vth 0.48 isub_peak 1e-6 duty $duty]
    }
    return $duties
}

# Device, model and duty triples to build/stress/CELL/duty.tsv
proc write_duties {cell args} {
    set lines [list "device\tmodel\twidth_m\tlength_m\tvth_v\tisub_peak_a\tduty"]
    foreach {device model duty} $args {
        lappend lines "$device\t$model\t4.2e-07\t1.5e-07\t0.48\t1e-06\t$duty"
    }
    tardy::write_file [tardy::build stress $cell duty.tsv] "[join $lines \n]\n"
}

# The kit subcircuit stands in for the extracted netlist, so that the
# tests do not depend on a Magic run.
proc write_extracted {args} {
    foreach cell $args {
        tardy::write_file [tardy::build netlists tt_extracted $cell.spice] [tardy::kit::subckt $cell]
    }
}

# Worst pick as a flat list
proc worst {calibration} {
    set worst [dict get $calibration worst]
    return [list [dict get $worst cell] [dict get $worst device] [dict get $worst duty]]
}

# Flat lists of numbers agree within 1e-8 relative, words exactly
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {[string is double -strict $want] && [string is double -strict $got]} {
            if {abs($want - $got) > 1e-8 * abs($want) + 1e-300} {
                return 0
            }
        } elseif {$want ne $got} {
            return 0
        }
    }
    return 1
}
customMatch near near

# ------------------------------------------------------------------
# Calibration and shifts
# ------------------------------------------------------------------

# Three duty ratios, worst in inputiso0p_1:
#   t       = 10 * 365.25 * 86400             = 315576000 s
#   Dmax    = 0.04 (inputiso0p_1 X2)
#   Dmax*t  = 0.04 * 315576000                = 12623040
#   A       = 0.050 / 12623040^0.5            = 0.050 / 3552.89178 = 1.40730433e-5 V/s^0.5
#   X2      = A * (0.04   * t)^0.5            = 50 mV
#   X3      = 50 mV * (0.01   / 0.04)^0.5     = 50 * 0.5  = 25 mV
#   X4      = 50 mV * (0.0025 / 0.04)^0.5     = 50 * 0.25 = 12.5 mV
test shift-calibrate-1 {A and three shifts at n = 0.5} -body {
    set duties [dict create $clkinv [nmos_duties X3 0.01 X4 0.0025] $iso [nmos_duties X2 0.04 X3 0]]
    set calibration [tardy::shift::calibrate [make_scenario 50 0.5 [list $clkinv $iso]] $duties]
    set result [list [dict get $calibration A] [dict get $calibration t] [dict get $calibration n] {*}[worst $calibration]]
    foreach cell [list $clkinv $iso] {
        dict for {device shift} [tardy::shift::shifts $calibration [dict get $duties $cell]] {
            lappend result $device [expr {$shift * 1000}]
        }
    }
    set result
} -match near -result [list 1.40730433e-5 315576000 0.5 $iso X2 0.04 X3 25 X4 12.5 X2 50 X3 0]

# Same duties at n = 0.3:
#   A       = 0.050 / 12623040^0.3            = 0.050 / 135.004793 = 3.70357221e-4 V/s^0.3
#   X2      = 50 mV
#   X3      = 50 mV * (0.01   / 0.04)^0.3     = 50 * 0.659753955 = 32.9876978 mV
#   X4      = 50 mV * (0.0025 / 0.04)^0.3     = 50 * 0.435275282 = 21.7637641 mV
test shift-calibrate-2 {A and three shifts at n = 0.3} -body {
    set duties [dict create $clkinv [nmos_duties X3 0.01 X4 0.0025] $iso [nmos_duties X2 0.04 X3 0]]
    set calibration [tardy::shift::calibrate [make_scenario 50 0.3 [list $clkinv $iso]] $duties]
    set result [list [dict get $calibration A] [dict get $calibration n]]
    foreach cell [list $clkinv $iso] {
        dict for {device shift} [tardy::shift::shifts $calibration [dict get $duties $cell]] {
            lappend result $device [expr {$shift * 1000}]
        }
    }
    set result
} -match near -result {3.70357221e-4 0.3 X3 32.9876978 X4 21.7637641 X2 50 X3 0}

test shift-calibrate-3 {a calibration cell without duties fails} -body {
    tardy::shift::calibrate [make_scenario 50 0.5 [list $clkinv $iso]] [dict create $clkinv [nmos_duties X3 0.01]]
} -returnCodes error -result "scenario key 'calibration_cells' names $iso, which has no stress duties"

test shift-calibrate-4 {a worst duty of zero fails, naming the device and the pin that stresses it} -setup {
    set folder [scratch_build shift-calibrate-4]
    tardy::write_file [file join $folder stress $clkinv charges.tsv] [join [list \
        [join {pin edge device charge_c normalised_charge} \t] \
        [join {A rise X3 1e-15 0.1} \t] [join {A fall X3 2e-15 0.2} \t] \
        [join {A rise X4 0 0} \t] [join {A fall X4 0 0} \t]] \n]\n
} -body {
    set scenario [dict replace [make_scenario 50 0.5 [list $clkinv]] toggles {default 0}]
    tardy::shift::calibrate $scenario [dict create $clkinv [nmos_duties X3 0 X4 0]]
} -returnCodes error -result "worst 'duty' of the calibration cells is zero at $clkinv X3, whose stress comes most from pin A, which toggles gives 0 transitions per cycle, so the shift model's A cannot be calibrated"

test shift-calibrate-8 {the pin that stresses a device most is picked whichever pin comes first} -setup {
    set folder [scratch_build shift-calibrate-8]
} -body {
    set found {}
    foreach order {{SLEEP A} {A SLEEP}} {
        set rows [list [join {pin edge device charge_c normalised_charge} \t]]
        foreach pin $order {
            set charge [expr {$pin eq "A" ? 3e-15 : 1e-15}]
            lappend rows [join [list $pin rise X1 $charge 0.1] \t]
        }
        tardy::write_file [file join $folder stress $iso charges.tsv] "[join $rows \n]\n"
        lappend found [tardy::hci::stressing_pin $iso X1]
    }
    lappend found [catch {tardy::hci::stressing_pin $iso X9} message] \
        [string equal $message "[file join $folder stress $iso charges.tsv] has no charge of X9"]
    tardy::write_file [file join $folder stress $iso charges.tsv] "pin edge device charge_c normalised_charge\nA rise X1 nan 0\n"
    lappend found [catch {tardy::hci::stressing_pin $iso X1} message] [string match "*not a number 'nan'" $message]
} -result {A A 1 1 1 1}

test shift-calibrate-5 {a worst duty just above zero calibrates} -body {
    set calibration [tardy::shift::calibrate [make_scenario 50 0.5 [list $clkinv]] [dict create $clkinv [nmos_duties X3 0 X4 1e-12]]]
    expr {[dict get $calibration A] * sqrt(1e-12 * [dict get $calibration t])}
} -match near -result 0.05

test shift-calibrate-6 {a duty that is not a number fails} -body {
    set messages {}
    foreach duty {nan 0.01x {}} {
        catch {tardy::shift::calibrate [make_scenario 50 0.5 [list $clkinv]] [dict create $clkinv [nmos_duties X3 0.01 X4 $duty]]} message
        lappend messages $message
    }
    set messages
} -result [list \
    "$clkinv X4: 'duty': not a number 'nan'" \
    "$clkinv X4: 'duty': not a number '0.01x'" \
    "$clkinv X4: 'duty': not a number ''"]

test shift-calibrate-7 {a duty just below zero fails} -body {
    tardy::shift::calibrate [make_scenario 50 0.5 [list $clkinv]] [dict create $clkinv [nmos_duties X3 0.01 X4 -1e-15]]
} -returnCodes error -result "$clkinv X4: 'duty' is below zero: -1e-15"

test shift-calibrate-8 {a zero, negative or missing shift_mv fails} -body {
    set duties [dict create $clkinv [nmos_duties X3 0.01]]
    set messages {}
    foreach shift {0 -1e-9 inf} {
        catch {tardy::shift::calibrate [make_scenario $shift 0.5 [list $clkinv]] $duties} message
        lappend messages $message
    }
    catch {tardy::shift::calibrate [dict remove [make_scenario 50 0.5 [list $clkinv]] shift_mv] $duties} message
    lappend messages $message
} -result [list \
    "scenario key 'shift_mv' must be a number above zero, not '0'" \
    "scenario key 'shift_mv' must be a number above zero, not '-1e-9'" \
    "scenario key 'shift_mv' must be a number above zero, not 'inf'" \
    "scenario key 'shift_mv' is missing"]

test shift-calibrate-9 {a PMOS among the duties fails} -body {
    set duties [dict create $clkinv [nmos_duties X3 0.01]]
    dict set duties $clkinv X0 [dict create model $pfet width 1e-6 length 1.5e-7 vth -0.9 isub_peak 1e-7 duty 0.02]
    tardy::shift::calibrate [make_scenario 50 0.5 [list $clkinv]] $duties
} -returnCodes error -result "$clkinv X0: stress 'model' is not an NMOS model of the kit"

test shift-shifts-1 {zero duty gives zero shift} -body {
    set calibration [dict create A 1e-5 t 315576000.0 n 0.5 worst {}]
    tardy::shift::shifts $calibration [nmos_duties X3 0 X4 0.0]
} -result {X3 0.0 X4 0.0}

# ------------------------------------------------------------------
# Worst NMOS
# ------------------------------------------------------------------

test shift-worst-1 {unequal duties across cells, both orders} -body {
    set result {}
    foreach {clkinv_duty iso_duty} {0.03 0.02 0.02 0.03} {
        foreach order [list [list $clkinv $iso] [list $iso $clkinv]] {
            set duties [dict create $clkinv [nmos_duties X3 $clkinv_duty X4 0.001] $iso [nmos_duties X2 $iso_duty]]
            lappend result [worst [tardy::shift::calibrate [make_scenario 50 0.5 $order] $duties]]
        }
    }
    set result
} -result [list \
    [list $clkinv X3 0.03] [list $clkinv X3 0.03] \
    [list $iso X2 0.03] [list $iso X2 0.03]]

test shift-worst-2 {unequal duties within a cell, both orders} -body {
    list \
        [worst [tardy::shift::calibrate [make_scenario 50 0.5 [list $clkinv]] [dict create $clkinv [nmos_duties X3 0.02 X4 0.021]]]] \
        [worst [tardy::shift::calibrate [make_scenario 50 0.5 [list $clkinv]] [dict create $clkinv [nmos_duties X4 0.02 X3 0.021]]]]
} -result [list [list $clkinv X4 0.021] [list $clkinv X3 0.021]]

# Equal duties go to the cell and device that sort first
test shift-worst-3 {two equal duties pick the same device in either order} -body {
    set result {}
    foreach order [list [list $clkinv $iso] [list $iso $clkinv]] {
        set duties [dict create $iso [nmos_duties X2 0.03] $clkinv [nmos_duties X4 0.03 X3 0.01]]
        lappend result [worst [tardy::shift::calibrate [make_scenario 50 0.5 $order] $duties]]
    }
    foreach devices {{X4 0.03 X3 0.03} {X3 0.03 X4 0.03}} {
        lappend result [worst [tardy::shift::calibrate [make_scenario 50 0.5 [list $clkinv]] [dict create $clkinv [nmos_duties {*}$devices]]]]
    }
    set result
} -result [list [list $clkinv X4 0.03] [list $clkinv X4 0.03] [list $clkinv X3 0.03] [list $clkinv X3 0.03]]

# ------------------------------------------------------------------
# A cell outside the calibration
# ------------------------------------------------------------------

# The added cell is stressed harder than any calibration cell
test shift-isolation-1 {an added cell moves neither A nor the calibration shifts} -body {
    set scenario [make_scenario 50 0.5 [list $clkinv $iso]]
    set duties [dict create $clkinv [nmos_duties X3 0.01 X4 0.0025] $iso [nmos_duties X2 0.04 X3 0]]
    set alone [tardy::shift::calibrate $scenario $duties]
    dict set duties $isobuf [nmos_duties X1 0.5 X5 0.2]
    set joined [tardy::shift::calibrate $scenario $duties]
    list [expr {$alone eq $joined}] \
        [expr {[tardy::shift::shifts $alone [dict get $duties $clkinv]] eq [tardy::shift::shifts $joined [dict get $duties $clkinv]]}] \
        {*}[tardy::shift::shifts $joined [dict get $duties $isobuf]]
} -match near -result [list 1 1 X1 [expr {0.05 * sqrt(0.5 / 0.04)}] X5 [expr {0.05 * sqrt(0.2 / 0.04)}]]

test shift-isolation-2 {a run with an added cell writes the same calibration rows} -body {
    set scenario [make_scenario 50 0.5 [list $clkinv $iso]]
    write_extracted $clkinv $iso $isobuf
    write_duties $clkinv X3 $nfet 0.01 X4 $nfet 0.0025
    write_duties $iso X2 $nfet 0.04 X3 $nfet 0.02 X6 $nfet 0 X7 $nfet 0.01
    set nmos {}
    foreach device [tardy::netlist::nmos [tardy::netlist::parse [tardy::kit::subckt $isobuf]]] {
        lappend nmos [dict get $device name] $nfet 0.3
    }
    write_duties $isobuf {*}$nmos

    tardy::shift::age [list $clkinv $iso] $scenario
    set alone [tardy::read_file [tardy::build shift shifts.tsv]]
    set aged [tardy::read_file [tardy::build netlists tt_aged $clkinv.spice]]
    tardy::shift::age [list $clkinv $iso $isobuf] $scenario
    set joined [tardy::read_file [tardy::build shift shifts.tsv]]
    list [string equal $alone [join [lrange [split $joined \n] 0 6] \n]\n] \
        [llength [lsearch -all [split $joined \n] $isobuf\t*]] \
        [string equal $aged [tardy::read_file [tardy::build netlists tt_aged $clkinv.spice]]]
} -result {1 9 1}

# ------------------------------------------------------------------
# Stage outputs
# ------------------------------------------------------------------

test shift-run-1 {shift table and calibration record} -body {
    write_extracted $clkinv $iso
    write_duties $clkinv X3 $nfet 0.01 X4 $nfet 0.0025
    write_duties $iso X2 $nfet 0.04 X3 $nfet 0.02 X6 $nfet 0 X7 $nfet 0.003
    tardy::shift::age [list $clkinv $iso] [make_scenario 50 0.5 [list $clkinv $iso]]
    set rows [split [string trim [tardy::read_file [tardy::build shift shifts.tsv]]] \n]
    set record [tardy::read_file [tardy::build shift calibration.txt]]
    list [lindex $rows 0] [lindex $rows 2] [lindex $rows 5] [lindex $rows 6] \
        [regexp -line {^A +1\.407304334e-05 V/s\^0\.5$} $record] \
        [regexp -line {^t +3\.155760e\+08 s \(10 years\)$} $record] \
        [regexp -line {^n +0\.5$} $record] \
        [regexp -line "^worst_cell +$iso X2\$" $record] \
        [regexp -line {^The scenario is user input with no silicon behind it\.$} $record] \
        [file exists [tardy::build shift.partial]] [file exists [tardy::build netlists tt_aged.partial]]
} -result [list "cell\tdevice\tmodel\tduty\tdvth_mv" \
    "$clkinv\tX4\t$nfet\t0.0025\t12.500000" \
    "$iso\tX6\t$nfet\t0\t0.000000" \
    "$iso\tX7\t$nfet\t0.003\t13.693064" 1 1 1 1 1 0 0]

test shift-run-2 {shift table holds 0.1 uV steps} -body {
    write_extracted $clkinv
    write_duties $clkinv X3 $nfet 0.04 X4 $nfet 0.0123
    tardy::shift::age [list $clkinv] [make_scenario 50 0.5 [list $clkinv]]
    set row [lindex [split [tardy::read_file [tardy::build shift shifts.tsv]] \n] 2]
    expr {abs([lindex [split $row \t] 4] - 50 * sqrt(0.0123 / 0.04)) < 1e-4}
} -result 1

test shift-run-3 {a missing duty file fails and keeps the last stage output} -body {
    write_extracted $clkinv
    write_duties $clkinv X3 $nfet 0.04 X4 $nfet 0.01
    tardy::shift::age [list $clkinv] [make_scenario 50 0.5 [list $clkinv]]
    set before [tardy::read_file [tardy::build shift shifts.tsv]]
    file delete [tardy::build stress $iso duty.tsv]
    set status [catch {tardy::shift::age [list $clkinv $iso] [make_scenario 50 0.5 [list $clkinv $iso]]} message]
    list $status [string equal $before [tardy::read_file [tardy::build shift shifts.tsv]]]
} -result {1 1}

test shift-run-4 {an NMOS of the netlist without a duty fails} -body {
    write_extracted $clkinv
    write_duties $clkinv X3 $nfet 0.04
    tardy::shift::age [list $clkinv] [make_scenario 50 0.5 [list $clkinv]]
} -returnCodes error -result "$clkinv: NMOS X4 has no stress duty"

test shift-run-5 {a duty on a device the netlist does not hold fails} -body {
    write_extracted $clkinv
    write_duties $clkinv X3 $nfet 0.04 X4 $nfet 0.01 X9 $nfet 0.02
    tardy::shift::age [list $clkinv] [make_scenario 50 0.5 [list $clkinv]]
} -returnCodes error -result "$clkinv: stress gives a duty for X9, which is not an NMOS of the extracted netlist"

test shift-run-6 {a missing extracted netlist fails} -body {
    write_duties $isobuf X1 $nfet 0.04
    write_duties $clkinv X3 $nfet 0.04 X4 $nfet 0.01
    file delete [tardy::build netlists tt_extracted $isobuf.spice]
    tardy::shift::age [list $isobuf] [make_scenario 50 0.5 [list $clkinv]]
} -returnCodes error -match glob -result "netlist */tt_extracted/$isobuf.spice is missing*"

test shift-run-7 {a calibration cell that was not stressed fails naming the key} -body {
    write_extracted $clkinv
    write_duties $clkinv X3 $nfet 0.04 X4 $nfet 0.01
    file delete -force [tardy::build stress $isobuf]
    tardy::shift::age [list $clkinv] [make_scenario 50 0.5 [list $clkinv $isobuf]]
} -returnCodes error -match glob -result "scenario key 'calibration_cells' names $isobuf, which was not stressed (no */stress/$isobuf/duty.tsv)"

test shift-run-8 {a zero, negative or missing shift_mv fails the stage naming the key} -body {
    write_extracted $clkinv
    write_duties $clkinv X3 $nfet 0.04 X4 $nfet 0.01
    set messages {}
    foreach shift {0 -0.001} {
        catch {tardy::shift::age [list $clkinv] [make_scenario $shift 0.5 [list $clkinv]]} message
        lappend messages $message
    }
    catch {tardy::shift::age [list $clkinv] [dict remove [make_scenario 50 0.5 [list $clkinv]] shift_mv]} message
    lappend messages $message
} -result [list \
    "scenario key 'shift_mv' must be a number above zero, not '0'" \
    "scenario key 'shift_mv' must be a number above zero, not '-0.001'" \
    "scenario key 'shift_mv' is missing"]

test shift-run-9 {a stressed cell outside the calibration without duties fails} -body {
    write_extracted $clkinv $iso
    write_duties $clkinv X3 $nfet 0.04 X4 $nfet 0.01
    file delete -force [tardy::build stress $iso]
    tardy::shift::age [list $clkinv $iso] [make_scenario 50 0.5 [list $clkinv]]
} -returnCodes error -match glob -result "duty table */stress/$iso/duty.tsv is missing; run the stress stage"

# ------------------------------------------------------------------
# Aged netlists
# ------------------------------------------------------------------

test shift-age-1 {one gate source per stressed NMOS, PMOS and idle NMOS fresh} -body {
    write_extracted $clkinv $iso
    write_duties $clkinv X3 $nfet 0.01 X4 $nfet 0.0025
    write_duties $iso X2 $nfet 0.04 X3 $nfet 0.02 X6 $nfet 0 X7 $nfet 0.003
    tardy::shift::age [list $clkinv $iso] [make_scenario 50 0.5 [list $clkinv $iso]]
    set shifted {}
    foreach row [lrange [split [string trim [tardy::read_file [tardy::build shift shifts.tsv]]] \n] 1 end] {
        lassign [split $row \t] cell device model duty shift
        dict set shifted $cell $device $shift
    }

    set result {}
    foreach cell [list $clkinv $iso] {
        set fresh [tardy::netlist::parse [tardy::kit::subckt $cell]]
        set text [tardy::read_file [tardy::build netlists tt_aged $cell.spice]]
        set aged [tardy::netlist::parse $text]
        set sources [regexp -all -inline -line {^Vhc_\S+ .*$} $text]
        set wrong {}
        foreach before [dict get $fresh devices] after [dict get $aged devices] {
            set name [dict get $before name]
            set lines [lsearch -all -inline $sources "Vhc_$name *"]
            set shift [expr {[dict exists $shifted $cell $name] ? [dict get $shifted $cell $name] : 0}]
            if {[dict get $before type] eq "nmos" && $shift > 0} {
                lassign [lindex $lines 0] - plus minus volts
                if {[llength $lines] != 1 || $plus ne [dict get $before gate] || $minus ne "hcg_$name"
                        || [dict get $after gate] ne "hcg_$name" || abs($volts * 1000 - $shift) > 1e-4} {
                    lappend wrong $name
                }
            } elseif {[llength $lines] != 0 || [dict get $after gate] ne [dict get $before gate]} {
                lappend wrong $name
            }
        }
        lappend result [llength $sources] $wrong
    }
    set result
} -result {2 {} 3 {}}

test shift-age-2 {the aged netlist holds each shift to 0.1 uV above 100 mV} -body {
    write_extracted $clkinv
    write_duties $clkinv X3 $nfet 0.04 X4 $nfet 0.03
    tardy::shift::age [list $clkinv] [tardy::scenario::load [case_path scenario_shift_150mv.tcl]]
    set text [tardy::read_file [tardy::build netlists tt_aged $clkinv.spice]]
    regexp -line {^Vhc_X4 \S+ \S+ (\S+)$} $text -> volts
    list $volts [expr {abs($volts - 0.150 * sqrt(0.03 / 0.04)) < 1e-7}]
} -match glob -result {* 1}

# ------------------------------------------------------------------
# Duty files
# ------------------------------------------------------------------

test shift-duties-1 {a tab-separated duty file is read} -body {
    write_extracted $clkinv
    file mkdir [tardy::build stress $clkinv]
    file copy -force [case_path duty_clkinvkapwr_2.tsv] [tardy::build stress $clkinv duty.tsv]
    set calibration [dict get [tardy::shift::age [list $clkinv] [make_scenario 50 0.5 [list $clkinv]]] calibration]
    worst $calibration
} -result [list $clkinv X3 0.0116]

test shift-duties-2 {a space-separated duty file is read} -body {
    write_extracted $clkinv
    file mkdir [tardy::build stress $clkinv]
    file copy -force [case_path duty_clkinvkapwr_2_spaces.tsv] [tardy::build stress $clkinv duty.tsv]
    set calibration [dict get [tardy::shift::age [list $clkinv] [make_scenario 50 0.5 [list $clkinv]]] calibration]
    worst $calibration
} -result [list $clkinv X3 0.0116]

test shift-duties-3 {a missing or garbled duty file fails} -body {
    write_extracted $clkinv
    set failures {}
    foreach {name pattern} {
        duty_nan.tsv           {*X4*not a number 'nan'}
        duty_row_short.tsv     {*fields*}
        duty_no_header.tsv     {*header*}
        duty_device_twice.tsv  {*X3*twice}
        {}                     {scenario key 'calibration_cells' names*which was not stressed*}
    } {
        file delete -force [tardy::build stress $clkinv]
        if {$name ne ""} {
            file mkdir [tardy::build stress $clkinv]
            file copy [case_path $name] [tardy::build stress $clkinv duty.tsv]
        }
        set status [catch {tardy::shift::age [list $clkinv] [make_scenario 50 0.5 [list $clkinv]]} message]
        lappend failures [expr {$status == 1 && [string match $pattern $message]}]
    }
    set failures
} -result {1 1 1 1 1}

file delete -force [tardy::build]

# ------------------------------------------------------------------
# Bias-temperature calibration and tt_aged_bti netlists
# ------------------------------------------------------------------

proc bti_scenario {cells} {
    return [dict create shift_mv 50 years 10 exponent 0.5 bti_shift_mv 30 calibration_cells $cells]
}

proc pmos_duties {args} {
    set duties {}
    foreach {device duty} $args {
        dict set duties $device [dict create model $::pfet width 1e-06 length 1.5e-07 vth 0.86 duty $duty]
    }
    return $duties
}

# Device and duty pairs to build/stress/CELL/bti.tsv
proc write_bti {cell args} {
    set lines [list "device\tmodel\twidth_m\tlength_m\tvth_v\tduty"]
    foreach {device duty} $args {
        lappend lines "$device\t$::pfet\t1e-06\t1.5e-07\t0.86\t$duty"
    }
    tardy::write_file [tardy::build stress $cell bti.tsv] "[join $lines \n]\n"
}

# Worst PMOS inputiso0p_1 X5 at duty 1, m = 1/6:
#   t          = 315576000 s, t^(1/6) = exp(ln(315576000) / 6) = exp(19.569923 / 6) = 26.0926
#   A_p        = 0.030 / 26.0926 = 1.14975e-3 V/s^(1/6)
#   duty 0.5   : 30 mV * 0.5^(1/6)  = 30 * 0.890899 = 26.7270 mV
#   duty 0.25  : 30 mV * 0.25^(1/6) = 30 * 0.793701 = 23.8110 mV
test shift-bti-1 {A_p and the PMOS shifts at m = 1/6} -body {
    set duties [dict create $clkinv [pmos_duties X1 0.5 X2 0.25] $iso [pmos_duties X5 1.0 X4 0]]
    set calibration [tardy::shift::calibrate_bti [bti_scenario [list $clkinv $iso]] $duties]
    set result [list [format %.5e [dict get $calibration A]] {*}[worst $calibration]]
    foreach cell [list $clkinv $iso] {
        dict for {device shift} [tardy::shift::shifts $calibration [dict get $duties $cell] tardy::shift::entry_duty] {
            lappend result $device [format %.4f [expr {$shift * 1000}]]
        }
    }
    set result
} -result [list 1.14975e-03 $iso X5 1.0 X1 26.7270 X2 23.8110 X5 30.0000 X4 0.0000]

test shift-bti-2 {the worst PMOS with unequal duties across and within cells, both orders} -body {
    set result {}
    foreach duties [list \
            [dict create $clkinv [pmos_duties X1 0.5 X2 0.8] $iso [pmos_duties X5 0.6]] \
            [dict create $iso [pmos_duties X5 0.6] $clkinv [pmos_duties X2 0.8 X1 0.5]]] {
        lappend result {*}[worst [tardy::shift::calibrate_bti [bti_scenario [list $clkinv $iso]] $duties]]
    }
    set result
} -result [list $clkinv X2 0.8 $clkinv X2 0.8]

test shift-bti-3 {no PMOS ever stressed, or no bti_shift_mv, fails} -body {
    set duties [dict create $clkinv [pmos_duties X1 0 X2 0]]
    set messages {}
    catch {tardy::shift::calibrate_bti [bti_scenario [list $clkinv]] $duties} message
    lappend messages $message
    catch {tardy::shift::calibrate_bti [make_scenario 50 0.5 [list $clkinv]] $duties} message
    lappend messages $message
} -result {{no PMOS of the calibration cells is ever under bias-temperature stress with the scenario's probabilities, so A_p cannot be calibrated} {scenario key 'bti_shift_mv' is missing}}

# Worst PMOS at duty 0.5: A_p = 0.030 / (0.5 * t)^(1/6) = 0.030 / (26.0926 * 0.890899) = 1.29055e-3
test shift-bti-4 {tt_aged_bti holds the NMOS offsets of tt_aged and a raised gate on every stressed PMOS} -body {
    write_extracted $clkinv
    write_duties $clkinv X3 $nfet 0.01 X4 $nfet 0.0025
    write_bti $clkinv X0 0.5 X1 0.5 X2 0
    tardy::shift::age [list $clkinv] [bti_scenario [list $clkinv]]
    set text [tardy::read_file [tardy::build netlists tt_aged_bti $clkinv.spice]]
    set aged [tardy::read_file [tardy::build netlists tt_aged $clkinv.spice]]
    set rows [lrange [split [string trim [tardy::read_file [tardy::build shift shifts_bti.tsv]]] \n] 1 end]
    list [regexp -all -inline -line {^V\S+ .*$} $text] [regexp -all -inline -line {^V\S+ .*$} $aged] [llength $rows] \
        [regexp -line {^X0 \S+ btg_X0 } $text] [regexp -line {^X2 \S+ A } $text] \
        [regexp -line {^A_p +1\.2905[0-9]+e-03 V/s\^0\.166667$} [tardy::read_file [tardy::build shift calibration.txt]]]
} -result [list {{Vbt_X0 btg_X0 A 0.03} {Vbt_X1 btg_X1 A 0.03} {Vhc_X3 A hcg_X3 0.05} {Vhc_X4 A hcg_X4 0.025}} \
    {{Vhc_X3 A hcg_X3 0.05} {Vhc_X4 A hcg_X4 0.025}} 5 1 1 1]

test shift-bti-5 {a scenario without bti_shift_mv removes the old tt_aged_bti netlists and counts their cells as changed} -body {
    write_extracted $clkinv
    write_duties $clkinv X3 $nfet 0.01 X4 $nfet 0.0025
    write_bti $clkinv X0 0.5 X1 0.5 X2 0
    tardy::shift::age [list $clkinv] [bti_scenario [list $clkinv]]
    set before [file exists [tardy::build netlists tt_aged_bti $clkinv.spice]]
    set again [tardy::shift::age [list $clkinv] [make_scenario 50 0.5 [list $clkinv]]]
    list $before [file exists [tardy::build netlists tt_aged_bti]] [file exists [tardy::build shift shifts_bti.tsv]] [dict get $again changed]
} -output "shift: scenario given in memory gives no bti_shift_mv, so no tt_aged_bti netlists are written\nshift: removed the tt_aged_bti netlists of $clkinv\n" -result [list 1 0 0 $clkinv]

test shift-bti-6 {a PMOS of the netlist without a duty fails} -body {
    write_extracted $clkinv
    write_duties $clkinv X3 $nfet 0.01 X4 $nfet 0.0025
    write_bti $clkinv X0 0.5 X1 0.5
    tardy::shift::age [list $clkinv] [bti_scenario [list $clkinv]]
} -returnCodes error -result "$clkinv: PMOS X2 has no bias-temperature duty"

cleanupTests
