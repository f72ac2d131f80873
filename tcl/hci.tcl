# ==========================================================================
# hci.tcl  Substrate-current model, hot-carrier charges and duties
# ==========================================================================

# Constants as printed in "Hot-Carrier Generation in Submicrometer VLSI
# Environment", section II. Esat is in V/m, so Leff is taken in metres.
namespace eval tardy::hci {
    variable a0        2.24e-5
    variable a1        0.10e-5
    variable b         6.4
    variable k_bulk    0.13
    variable k_gate    0.25
    variable esat0     1.10e7
    variable esat1     0.25e7

    # Counted half cycles of a stressed pin
    variable edges     {rise fall}
}

# ------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------

# The drain is whichever channel terminal is higher at this instant, so a
# device whose terminals swap during a transition is still seen forward.
proc tardy::hci::orient {vd vg vs vb} {
    if {$vs > $vd} {
        lassign [list $vd $vs] vs vd
    }
    return [list [expr {$vd - $vs}] [expr {$vg - $vs}] [expr {$vb - $vs}]]
}

# ------------------------------------------------------------------
# Substrate current
# ------------------------------------------------------------------

proc tardy::hci::vdsat {vgs vbs vth leff} {
    variable k_bulk
    variable k_gate
    variable esat0
    variable esat1
    set vgsth [expr {$vgs - $vth - $k_bulk * $vbs - $k_gate * $vgs}]
    set field [expr {$leff * ($esat0 + $esat1 * $vgs)}]
    set denominator [expr {$vgsth + $field}]

    # At and beyond the pole of the printed Vdsat the model has no meaning
    if {$denominator <= 0.0} {
        tardy::fail [format "Vgsth + Leff*Esat = %.6g is not above zero at Vgs = %.6g V, Vbs = %.6g V, Vth = %.6g V, Leff = %.6g m" \
            $denominator $vgs $vbs $vth $leff]
    }
    return [expr {$vgsth * $field / $denominator}]
}

proc tardy::hci::isub {ids vds vgs vbs vth leff} {
    variable a0
    variable a1
    variable b
    set saturation [vdsat $vgs $vbs $vth $leff]
    if {$vds <= $saturation} {
        return 0.0
    }
    return [expr {abs($ids) * ($a0 - $a1 * $vds) * pow($vds - $saturation, $b)}]
}

# ------------------------------------------------------------------
# Peak of a sweep
# ------------------------------------------------------------------

# Largest Isub over a DC sweep of Vgs at one Vds and Vbs, with the gate
# voltage where it occurs
proc tardy::hci::peak {vgs_values ids_values vds vbs vth leff} {
    if {[llength $vgs_values] != [llength $ids_values]} {
        tardy::fail "sweep holds [llength $vgs_values] gate voltages but [llength $ids_values] currents"
    }
    if {[llength $vgs_values] == 0} {
        tardy::fail "sweep holds no points"
    }
    set best -1.0
    set where ""
    foreach vgs $vgs_values ids $ids_values {
        set value [isub $ids $vds $vgs $vbs $vth $leff]
        if {$value > $best} {
            set best $value
            set where $vgs
        }
    }
    return [list $best $where]
}

# Isub,peak of each swept geometry at Vds = VDD
proc tardy::hci::peaks_of {sweeps thresholds} {
    set vdd [tardy::kit::get vdd]
    set peaks {}
    dict for {geometry sweep} $sweeps {
        set length [lindex $geometry 2]
        if {[catch {peak [dict get $sweep gate] [dict get $sweep current] $vdd 0.0 \
                [dict get $thresholds $geometry] $length} found]} {
            tardy::fail "Isub,peak of $geometry: $found"
        }
        lassign $found peak
        if {$peak <= 0.0} {
            tardy::fail "Isub,peak of $geometry is $peak, so no charge can be normalised"
        }
        dict set peaks $geometry $peak
    }
    return $peaks
}

# ------------------------------------------------------------------
# Charges
# ------------------------------------------------------------------

# Isub of one device at each recorded point from index first to last.
# The latch's writing phase lies outside, and is never evaluated, because
# an off pass device with a raised source can pass the pole of the
# printed Vdsat there.
proc tardy::hci::substrate_current {vectors netlist device vth {first 0} {last end}} {
    set columns {}
    foreach {role name} [tardy::stress::terminals $netlist $device] {
        lappend columns [lrange [tardy::wave::vector $vectors $name] $first $last]
    }
    set length [dict get $device length]
    set current {}
    foreach vd [lindex $columns 0] vg [lindex $columns 1] vs [lindex $columns 2] vb [lindex $columns 3] ids [lindex $columns 4] {
        lassign [orient $vd $vg $vs $vb] vds vgs vbs
        if {[catch {isub $ids $vds $vgs $vbs $vth $length} value]} {
            tardy::fail "device [dict get $device name] of [dict get $netlist name]: $value"
        }
        lappend current $value
    }
    return $current
}

# Charge of every NMOS in each counted half cycle: edge -> device -> C
proc tardy::hci::transient_charges {vectors netlist stimulus thresholds} {
    lassign [tardy::stress::span [tardy::wave::scale $vectors] [dict get $stimulus start] [dict get $stimulus stop]] first last
    set times [lrange [tardy::wave::scale $vectors] $first $last]
    set charges {}
    foreach device [tardy::netlist::nmos $netlist] {
        set vth [dict get $thresholds [tardy::netlist::geometry $device]]
        set current [substrate_current $vectors $netlist $device $vth $first $last]
        foreach {edge from to} [dict get $stimulus windows] {
            dict set charges $edge [dict get $device name] [tardy::wave::trapezoid $times $current $from $to]
        }
    }
    return $charges
}

# ------------------------------------------------------------------
# Normalised charges and ranking
# ------------------------------------------------------------------

# Devices in order of normalised charge, worst first, ties by name
proc tardy::hci::rank {charges} {
    set pairs {}
    foreach device [lsort -dictionary [dict keys $charges]] {
        lappend pairs $device [dict get $charges $device]
    }
    set ordered {}
    foreach {device value} [lsort -stride 2 -index 1 -real -decreasing $pairs] {
        lappend ordered $device
    }
    return $ordered
}

# Charge divided by ts * Isub,peak, per device of one edge
proc tardy::hci::normalise {netlist charges peaks scenario} {
    set ramp [tardy::stress::ramp $scenario]
    set normalised {}
    foreach device [tardy::netlist::nmos $netlist] {
        set name [dict get $device name]
        set peak [dict get $peaks [tardy::netlist::geometry $device]]
        dict set normalised $name [expr {[dict get $charges $name] / ($ramp * $peak)}]
    }
    return $normalised
}

# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------

proc tardy::hci::write_tables {folder cell netlist charges thresholds peaks scenario cycle} {
    variable edges
    set charge_rows [list [join {pin edge device charge_c normalised_charge} \t]]
    set rank_rows [list [join {pin edge rank device normalised_charge} \t]]
    set weighted {}
    foreach device [tardy::netlist::nmos $netlist] {
        dict set weighted [dict get $device name] 0.0
    }
    foreach pin [tardy::cells::get $cell inputs] {
        set toggles [tardy::scenario::toggles $scenario $pin]
        foreach edge $edges {
            set normalised [normalise $netlist [dict get $charges $pin $edge] $peaks $scenario]
            foreach device [tardy::netlist::nmos $netlist] {
                set name [dict get $device name]
                set charge [dict get $charges $pin $edge $name]
                dict set weighted $name [expr {[dict get $weighted $name] + $toggles * $charge}]
                lappend charge_rows [format "%s\t%s\t%s\t%.6e\t%.6e" $pin $edge $name $charge [dict get $normalised $name]]
            }
            set position 0
            foreach name [rank $normalised] {
                lappend rank_rows [format "%s\t%s\t%d\t%s\t%.6e" $pin $edge [incr position] $name [dict get $normalised $name]]
            }
        }
    }
    set duty_rows [list [join {device model width_m length_m vth_v isub_peak_a duty} \t]]
    foreach device [tardy::netlist::nmos $netlist] {
        set name [dict get $device name]
        set geometry [tardy::netlist::geometry $device]
        set peak [dict get $peaks $geometry]
        lappend duty_rows [format "%s\t%s\t%.6g\t%.6g\t%.6f\t%.6e\t%.6e" $name [dict get $device model] \
            [dict get $device width] [dict get $device length] [dict get $thresholds $geometry] $peak \
            [expr {[dict get $weighted $name] / ($cycle * $peak)}]]
    }
    tardy::write_file [file join $folder duty.tsv] "[join $duty_rows \n]\n"
    tardy::write_file [file join $folder charges.tsv] "[join $charge_rows \n]\n"
    tardy::write_file [file join $folder ranking.tsv] "[join $rank_rows \n]\n"
}

# ------------------------------------------------------------------
# Readers for later stages
# ------------------------------------------------------------------

proc tardy::hci::duties {cell} {
    set path [tardy::build stress $cell duty.tsv]
    set duties {}
    foreach {number fields} [tardy::read_table $path {device model width_m length_m vth_v isub_peak_a duty} duty stress] {
        lassign $fields device model width length vth peak duty
        if {[dict exists $duties $device]} {
            tardy::fail "$path line $number: device $device is listed twice"
        }
        set row [dict create model $model]
        foreach key {width length vth isub_peak duty} value [list $width $length $vth $peak $duty] {
            dict set row $key [tardy::measured $value "$path line $number, $key of $device"]
        }
        dict set duties $device $row
    }
    if {[dict size $duties] == 0} {
        tardy::fail "$path holds no device rows"
    }
    return $duties
}

# The input pin whose transitions put the most charge on a device, from
# the charge table of the cell
proc tardy::hci::stressing_pin {cell device} {
    set path [tardy::build stress $cell charges.tsv]
    set charges {}
    foreach {number fields} [tardy::read_table $path {pin edge device charge_c normalised_charge} charge stress] {
        lassign $fields pin edge name charge
        if {$name eq $device} {
            set value [tardy::measured $charge "$path line $number, charge of $device"]
            dict set charges $pin [expr {([dict exists $charges $pin] ? [dict get $charges $pin] : 0.0) + $value}]
        }
    }
    if {[dict size $charges] == 0} {
        tardy::fail "$path has no charge of $device"
    }
    set best ""
    dict for {pin charge} $charges {
        if {$best eq "" || $charge > [dict get $charges $best]} {
            set best $pin
        }
    }
    return $best
}
