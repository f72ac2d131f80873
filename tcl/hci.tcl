# ==========================================================================
# hci.tcl  Substrate-current model of the 1986 paper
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
