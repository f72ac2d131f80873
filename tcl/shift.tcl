# ==========================================================================
# shift.tcl  Stage 3: threshold shifts and aged netlists
# ==========================================================================

namespace eval tardy::shift {}

# ------------------------------------------------------------------
# Duty ratios
# ------------------------------------------------------------------

# Duty ratio of one entry, checked
proc tardy::shift::duty {label entry} {
    if {![dict exists $entry duty]} {
        tardy::fail "$label: stress gives no 'duty'"
    }
    if {![dict exists $entry model] || ![tardy::kit::is_nmos [dict get $entry model]]} {
        tardy::fail "$label: stress 'model' is not an NMOS model of the kit"
    }
    set duty [tardy::measured [dict get $entry duty] "$label: 'duty'"]
    if {$duty < 0} {
        tardy::fail "$label: 'duty' is below zero: $duty"
    }
    return $duty
}

# ------------------------------------------------------------------
# Model
# ------------------------------------------------------------------

proc tardy::shift::calibrate {scenario duties_by_cell} {
    foreach key {shift_mv years exponent} {
        if {![dict exists $scenario $key]} {
            tardy::fail "scenario key '$key' is missing"
        }
        set value [dict get $scenario $key]
        if {![string is double -strict $value] || !($value > 0) || [string match -nocase *inf* $value]} {
            tardy::fail "scenario key '$key' must be a number above zero, not '$value'"
        }
    }
    if {![dict exists $scenario calibration_cells] || [llength [dict get $scenario calibration_cells]] == 0} {
        tardy::fail "scenario key 'calibration_cells' is missing or empty"
    }

    set worst [worst_device $scenario $duties_by_cell "stress duties" [namespace current]::duty]
    if {!([dict get $worst duty] > 0)} {
        set pin [tardy::hci::stressing_pin [dict get $worst cell] [dict get $worst device]]
        tardy::fail "worst 'duty' of the calibration cells is zero at [dict get $worst cell] [dict get $worst device], whose stress comes most from pin $pin, which toggles gives [tardy::scenario::toggles $scenario $pin] transitions per cycle, so the shift model's A cannot be calibrated"
    }

    # Power law in stress time, n = 0.5 for two-edged NMOS ("Hot carrier
    # effects of SOI NMOS", sections 1 and 2)
    set seconds [expr {[dict get $scenario years] * 365.25 * 86400.0}]
    set exponent [expr {double([dict get $scenario exponent])}]
    set scale [scale [dict get $scenario shift_mv] [dict get $worst duty] $seconds $exponent {shift_mv years exponent} A $scenario]
    return [dict create A $scale t $seconds n $exponent worst $worst]
}

# A or A_p from the target shift in mV and the worst duty. A power of the
# stress time that is not a finite number, or an A that is not, fails
# with the scenario keys that set it.
proc tardy::shift::scale {target duty seconds exponent keys name scenario} {
    set given [join [lmap key $keys {format "%s %s" $key [dict get $scenario $key]}] {, }]
    if {[catch {expr {pow($duty * $seconds, $exponent)}} power] || !($power > 0) || $power == Inf} {
        tardy::fail "scenario keys [join [lmap key $keys {format '%s' $key}] {, }] ($given) give (duty * t)^exponent = [format %.6g $duty] * [format %.6g $seconds] s to the power [format %.6g $exponent], which is not a finite number above zero, so $name cannot be calibrated"
    }
    set scale [expr {$target / 1000.0 / $power}]
    if {!($scale > 0) || $scale == Inf} {
        tardy::fail "scenario keys [join [lmap key $keys {format '%s' $key}] {, }] ($given) give $name = $scale, which is not a finite number above zero"
    }
    return $scale
}

# A_p of dVth = A_p * (D * t)^m, so that the worst PMOS of the
# calibration cells reaches bti_shift_mv. Stress time is counted as D * t
# with no recovery credited, which overstates the shift of a PMOS that is
# stressed part of the time.
proc tardy::shift::calibrate_bti {scenario duties_by_cell} {
    set target [tardy::scenario::bti_shift_mv $scenario]
    if {$target eq ""} {
        tardy::fail "scenario key 'bti_shift_mv' is missing"
    }
    set worst [worst_device $scenario $duties_by_cell "bias-temperature duties" [namespace current]::entry_duty]
    if {!([dict get $worst duty] > 0)} {
        tardy::fail "no PMOS of the calibration cells is ever under bias-temperature stress with the scenario's probabilities, so A_p cannot be calibrated"
    }
    set seconds [expr {[dict get $scenario years] * 365.25 * 86400.0}]
    set exponent [expr {double([tardy::scenario::bti_exponent $scenario])}]
    if {![dict exists $scenario bti_exponent]} {
        dict set scenario bti_exponent $exponent
    }
    set scale [scale $target [dict get $worst duty] $seconds $exponent {bti_shift_mv years bti_exponent} A_p $scenario]
    return [dict create A $scale t $seconds n $exponent worst $worst]
}

# Device of the largest duty over the calibration cells, each duty taken
# from its entry by the given command
proc tardy::shift::worst_device {scenario duties_by_cell what duty_of} {
    set worst {}
    foreach cell [dict get $scenario calibration_cells] {
        if {![dict exists $duties_by_cell $cell] || [dict size [dict get $duties_by_cell $cell]] == 0} {
            tardy::fail "scenario key 'calibration_cells' names $cell, which has no $what"
        }
        dict for {device entry} [dict get $duties_by_cell $cell] {
            set duty [{*}$duty_of "$cell $device" $entry]
            if {$worst eq "" || $duty > [dict get $worst duty]
                    || ($duty == [dict get $worst duty] && [before "$cell $device" "[dict get $worst cell] [dict get $worst device]"])} {
                set worst [dict create cell $cell device $device duty $duty]
            }
        }
    }
    return $worst
}

proc tardy::shift::entry_duty {label entry} {
    return [dict get $entry duty]
}

# Duties of the given cells and of the calibration cells, by cell
proc tardy::shift::read_by_cell {cells scenario reader} {
    set by_cell {}
    foreach cell [concat $cells [dict get $scenario calibration_cells]] {
        if {![dict exists $by_cell $cell]} {
            dict set by_cell $cell [$reader $cell]
        }
    }
    return $by_cell
}

# Equal duties go to the cell and device that sort first, so that the
# pick does not depend on the order in which cells were read.
proc tardy::shift::before {first second} {
    return [expr {$first ne $second && [lindex [lsort -dictionary [list $first $second]] 0] eq $first}]
}

# Shift of each device, its duty taken from its entry by the given command
proc tardy::shift::shifts {calibration duties {duty_of ""}} {
    if {$duty_of eq ""} {
        set duty_of [namespace current]::duty
    }
    set scale    [dict get $calibration A]
    set seconds  [dict get $calibration t]
    set exponent [dict get $calibration n]
    set shifts {}
    dict for {device entry} $duties {
        set duty [{*}$duty_of "device $device" $entry]
        if {$duty == 0} {
            dict set shifts $device 0.0
        } elseif {[catch {expr {$scale * pow($duty * $seconds, $exponent)}} shift] || !($shift >= 0) || $shift == Inf} {
            tardy::fail "device $device at duty $duty: the shift is not a finite number ($shift)"
        } else {
            dict set shifts $device $shift
        }
    }
    return $shifts
}

# ------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------

# Cells that the shift stage ages: every cell with stress output, which
# must hold the given cells and the calibration cells, each stressed with
# the scenario's stress keys
proc tardy::shift::cells {cells scenario} {
    calibration_stressed $scenario
    foreach cell $cells {
        if {![file exists [tardy::build stress $cell duty.tsv]]} {
            tardy::fail "$cell was not stressed (no [tardy::build stress $cell duty.tsv]); run the stress stage"
        }
    }
    set aged [tardy::stress::stressed]
    foreach cell $aged {
        tardy::stress::check_stamp $cell $scenario
        tardy::netlists::path tt_extracted $cell
    }
    return $aged
}

# Every calibration cell of the scenario must have been stressed
proc tardy::shift::calibration_stressed {scenario} {
    if {![dict exists $scenario calibration_cells]} {
        tardy::fail "scenario key 'calibration_cells' is missing"
    }
    foreach cell [dict get $scenario calibration_cells] {
        if {![file exists [tardy::build stress $cell duty.tsv]]} {
            tardy::fail "scenario key 'calibration_cells' names $cell, which was not stressed (no [tardy::build stress $cell duty.tsv])"
        }
    }
}

proc tardy::shift::check {cells scenario} {
    cells $cells $scenario
}

# The calibrations of a scenario on the stress output that stands for
# its calibration cells, before a run writes anything. Stress run with
# the same stress keys comes out as it stands, so it gives the worst
# duties that the shift stage will calibrate on. Returns 0 where some
# calibration cell has no such stress yet.
proc tardy::shift::check_scenario {scenario} {
    foreach cell [dict get $scenario calibration_cells] {
        if {![file exists [tardy::build stress $cell duty.tsv]] || [catch {tardy::stress::check_stamp $cell $scenario}]} {
            return 0
        }
    }
    calibrate $scenario [read_by_cell {} $scenario tardy::hci::duties]
    if {[tardy::scenario::bti_shift_mv $scenario] ne ""} {
        calibrate_bti $scenario [read_by_cell {} $scenario tardy::bti::read_duties]
    }
    return 1
}

# Ages every stressed cell, because a change of A moves every shift.
# Returns the cells whose aged netlist changed.
proc tardy::shift::run {cells scenario} {
    return [dict get [age [cells $cells $scenario] $scenario] changed]
}

# Calibrates on the scenario's calibration cells and writes the shift
# table and the aged netlists of the given cells. Returns the calibration
# and the cells whose aged netlist changed.
proc tardy::shift::age {cells scenario} {
    calibration_stressed $scenario
    set duties_by_cell [read_by_cell $cells $scenario tardy::hci::duties]
    set calibration [calibrate $scenario $duties_by_cell]

    # Aged netlists
    set aged [tardy::stage_begin netlists/tt_aged]
    set rows [list [join {cell device model duty dvth_mv} \t]]
    foreach cell $cells {
        set duties [dict get $duties_by_cell $cell]
        set shifts [shifts $calibration $duties]
        set text [tardy::read_file [tardy::netlists::path tt_extracted $cell]]
        check_devices $cell [tardy::netlist::parse $text] $duties

        set offsets {}
        place $cell [dict keys $shifts] $duties $shifts rows offsets
        set header "* $cell, aged by the hot-carrier NMOS offsets of the shift stage\n"
        tardy::write_file [file join $aged $cell.spice] $header[tardy::netlist::age $text $offsets]
    }

    # Both mechanisms, when the scenario states a PMOS shift
    # A cell whose tt_aged_bti netlist goes counts as changed, so that
    # the later stages clear its tables, derate lines and libraries
    set bti ""
    set removed {}
    if {[tardy::scenario::bti_shift_mv $scenario] eq ""} {
        puts "shift: scenario [scenario_name $scenario] gives no bti_shift_mv, so no tt_aged_bti netlists are written"
        foreach path [glob -nocomplain [tardy::build netlists tt_aged_bti *.spice]] {
            lappend removed [file rootname [file tail $path]]
        }
        if {[llength $removed] > 0} {
            puts "shift: removed the tt_aged_bti netlists of [join $removed {, }]"
        }
    } else {
        set bti [age_bti $cells $scenario $calibration $duties_by_cell]
    }

    # Shift tables and calibration record
    set folder [tardy::stage_begin shift]
    tardy::write_file [file join $folder shifts.tsv] "[join $rows \n]\n"
    set record [record $scenario $calibration]
    if {$bti ne ""} {
        tardy::write_file [file join $folder shifts_bti.tsv] "[join [dict get $bti rows] \n]\n"
        append record \n [record_bti $scenario [dict get $bti calibration]]
    }
    tardy::write_file [file join $folder calibration.txt] $record

    set changed [concat [tardy::changed_cells netlists/tt_aged $cells] $removed]
    if {$bti ne ""} {
        lappend changed {*}[tardy::changed_cells netlists/tt_aged_bti $cells]
    }
    tardy::stage_end shift
    tardy::stage_end netlists/tt_aged
    if {$bti ne ""} {
        tardy::stage_end netlists/tt_aged_bti
    } else {
        file delete -force [tardy::build netlists tt_aged_bti]
    }
    return [dict create calibration $calibration changed [lsort -unique $changed]]
}

# The tt_aged_bti netlists: the hot-carrier offsets of tt_aged on every
# NMOS and a bias-temperature offset on every PMOS. Returns the PMOS
# calibration and the rows of shifts_bti.tsv, every device of each cell.
proc tardy::shift::age_bti {cells scenario calibration duties_by_cell} {
    set bti_by_cell [read_by_cell $cells $scenario tardy::bti::read_duties]
    set bti_calibration [calibrate_bti $scenario $bti_by_cell]

    set folder [tardy::stage_begin netlists/tt_aged_bti]
    set rows [list [join {cell device model duty dvth_mv} \t]]
    foreach cell $cells {
        set text [tardy::read_file [tardy::netlists::path tt_extracted $cell]]
        set parsed [tardy::netlist::parse $text]
        set duties [dict get $duties_by_cell $cell]
        set bti_duties [dict get $bti_by_cell $cell]
        check_devices $cell $parsed $duties
        check_pmos $cell $parsed $bti_duties

        # Hot-carrier offsets on every NMOS, as in tt_aged, then the
        # bias-temperature offsets on every PMOS
        set offsets {}
        place $cell [names [tardy::netlist::nmos $parsed]] $duties [shifts $calibration $duties] rows offsets
        set shifts [shifts $bti_calibration $bti_duties [namespace current]::entry_duty]
        place $cell [names [tardy::netlist::pmos $parsed]] $bti_duties $shifts rows offsets
        set header "* $cell, aged by the hot-carrier NMOS and bias-temperature PMOS offsets of the shift stage\n"
        tardy::write_file [file join $folder $cell.spice] $header[tardy::netlist::age $text $offsets]
    }
    return [dict create calibration $bti_calibration rows $rows]
}

# Rows of a shift table for the given devices, and the offsets of those
# with a duty above zero
proc tardy::shift::place {cell devices duties shifts rows_name offsets_name} {
    upvar $rows_name rows $offsets_name offsets
    foreach device $devices {
        set entry [dict get $duties $device]
        set shift [dict get $shifts $device]
        lappend rows [join [list $cell $device [dict get $entry model] \
            [format %.10g [dict get $entry duty]] [format %.6f [expr {$shift * 1000.0}]]] \t]
        if {[dict get $entry duty] > 0} {
            dict set offsets $device $shift
        }
    }
}

proc tardy::shift::names {devices} {
    set names {}
    foreach device $devices {
        lappend names [dict get $device name]
    }
    return $names
}

# Every PMOS of the netlist must carry a bias-temperature duty and no
# other device may
proc tardy::shift::check_pmos {cell parsed duties} {
    set pmos {}
    foreach device [tardy::netlist::pmos $parsed] {
        set name [dict get $device name]
        lappend pmos $name
        if {![dict exists $duties $name]} {
            tardy::fail "$cell: PMOS $name has no bias-temperature duty"
        }
        if {[dict get $duties $name model] ne [dict get $device model]} {
            tardy::fail "$cell: the bias-temperature duty gives $name model [dict get $duties $name model], the netlist [dict get $device model]"
        }
    }
    foreach device [dict keys $duties] {
        if {$device ni $pmos} {
            tardy::fail "$cell: a bias-temperature duty is given for $device, which is not a PMOS of the extracted netlist"
        }
    }
}

# Every NMOS of the netlist must carry a duty and no other device may
proc tardy::shift::check_devices {cell parsed duties} {
    set nmos {}
    foreach device [tardy::netlist::nmos $parsed] {
        lappend nmos [dict get $device name]
        if {![dict exists $duties [dict get $device name]]} {
            tardy::fail "$cell: NMOS [dict get $device name] has no stress duty"
        }
        if {[dict get $duties [dict get $device name] model] ne [dict get $device model]} {
            tardy::fail "$cell: stress gives [dict get $device name] model [dict get $duties [dict get $device name] model], the netlist [dict get $device model]"
        }
    }
    foreach device [dict keys $duties] {
        if {$device ni $nmos} {
            tardy::fail "$cell: stress gives a duty for $device, which is not an NMOS of the extracted netlist"
        }
    }
}

proc tardy::shift::scenario_name {scenario} {
    if {[dict exists $scenario path]} {
        return [file tail [dict get $scenario path]]
    }
    return "given in memory"
}

proc tardy::shift::record {scenario calibration} {
    set worst [dict get $calibration worst]
    set n [dict get $calibration n]
    set lines [list \
        [format "%-12s %s mV" shift_mv [dict get $scenario shift_mv]] \
        [format "%-12s %.9e V/s^%s" A [dict get $calibration A] $n] \
        [format "%-12s %.6e s (%s years)" t [dict get $calibration t] [dict get $scenario years]] \
        [format "%-12s %s" n $n] \
        [format "%-12s %s %s" worst_cell [dict get $worst cell] [dict get $worst device]] \
        [format "%-12s %.10g" worst_duty [dict get $worst duty]] \
        "" \
        "dVth = A * (duty * t)^n, calibrated so that the worst NMOS of the" \
        "calibration cells ([join [dict get $scenario calibration_cells] {, }]) reaches shift_mv." \
        "An exponent of 0.5 is the time exponent of two-edged NMOS in" \
        "\"Hot carrier effects of SOI NMOS\", sections 1 and 2." \
        "" \
        "The scenario is user input with no silicon behind it."]
    return "[join $lines \n]\n"
}

proc tardy::shift::record_bti {scenario calibration} {
    set worst [dict get $calibration worst]
    set n [dict get $calibration n]
    set lines [list \
        [format "%-12s %s mV" bti_shift_mv [dict get $scenario bti_shift_mv]] \
        [format "%-12s %.9e V/s^%.6g" A_p [dict get $calibration A] $n] \
        [format "%-12s %.6g" m $n] \
        [format "%-12s %s %s" worst_cell [dict get $worst cell] [dict get $worst device]] \
        [format "%-12s %.10g" worst_duty [dict get $worst duty]] \
        "" \
        "PMOS: dVth = A_p * (duty * t)^m, calibrated so that the worst PMOS of" \
        "the calibration cells reaches bti_shift_mv. The duty is the share of" \
        "time with Vsg above |Vth|, and no recovery is credited. The default" \
        "m = 1/6 is the diffusion-limited exponent of the reaction-diffusion" \
        "model of bias-temperature instability." \
        "" \
        "bti_shift_mv is user input with no silicon behind it."]
    return "[join $lines \n]\n"
}
