# ==========================================================================
# scenario.tcl  Stress scenarios, read and checked
# ==========================================================================

namespace eval tardy::scenario {
    variable keys     {shift_mv years exponent cycle_ns slew_ns load toggles calibration_cells}
    variable optional {bti_shift_mv bti_exponent probabilities}

    # Levels at which isolation is inactive
    variable levels   {SLEEP 0 SLEEP_B 1}
}

# A shift of the kit's VDD or more leaves a device off at full gate drive,
# so no aged arc of it switches and no shift that large can be asked for
proc tardy::scenario::shift_limit_mv {} {
    return [expr {[tardy::kit::get vdd] * 1000.0}]
}

# A scenario is a file of key and value lines. Every hot-carrier key is
# required and an unknown key is an error, so a misspelt key never falls
# to a default. The bias-temperature keys are optional.
proc tardy::scenario::load {path} {
    variable keys
    variable optional
    set text [tardy::read_file $path]
    set scenario {}
    set pending ""
    foreach raw [split $text \n] {

        # A value in braces may run over several lines
        set pending [string trimleft "$pending $raw"]
        if {![info complete $pending]} {
            continue
        }
        set line [string trim $pending]
        set pending ""
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            tardy::fail "scenario $path: line is not a key and one value: $line"
        }
        lassign $line key value
        if {$key ni $keys && $key ni $optional} {
            tardy::fail "scenario $path: unknown key '$key'"
        }
        if {[dict exists $scenario $key]} {
            tardy::fail "scenario $path: key '$key' is given twice"
        }
        dict set scenario $key $value
    }
    if {[string trim $pending] ne ""} {
        tardy::fail "scenario $path: unbalanced braces at the end: [string trim $pending]"
    }
    foreach key $keys {
        if {![dict exists $scenario $key]} {
            tardy::fail "scenario $path: key '$key' is missing"
        }
    }
    foreach key {shift_mv years cycle_ns slew_ns exponent} {
        set value [dict get $scenario $key]
        if {![decimal $value] || $value <= 0} {
            tardy::fail "scenario $path: key '$key' must be a finite decimal number above zero, not '$value'"
        }
    }
    if {[dict get $scenario shift_mv] >= [shift_limit_mv]} {
        tardy::fail "scenario $path: key 'shift_mv' must be below the kit's VDD of [shift_limit_mv] mV, not '[dict get $scenario shift_mv]'"
    }
    if {[dict get $scenario slew_ns] / 0.6 >= [dict get $scenario cycle_ns] / 2.0} {
        tardy::fail "scenario $path: key 'slew_ns' gives a ramp longer than half of cycle_ns"
    }
    set load [dict get $scenario load]
    if {![regexp {^kit[1-7]$} $load] && !([decimal $load] && $load > 0)} {
        tardy::fail "scenario $path: key 'load' must be kit1 to kit7 or a decimal capacitance in pF above zero, not '$load'"
    }
    set toggles [dict get $scenario toggles]
    if {[catch {dict size $toggles}] || ![dict exists $toggles default]} {
        tardy::fail "scenario $path: key 'toggles' must be pin and count pairs with a default"
    }
    pins_once $path toggles $toggles
    dict for {pin count} $toggles {
        if {![decimal $count] || $count < 0} {
            tardy::fail "scenario $path: key 'toggles' gives pin $pin a count that is not a finite decimal number of at least zero: '$count'"
        }
    }
    set cells [dict get $scenario calibration_cells]
    if {[llength $cells] == 0} {
        tardy::fail "scenario $path: key 'calibration_cells' is empty"
    }
    foreach cell $cells {
        if {$cell ni [tardy::cells::names]} {
            tardy::fail "scenario $path: key 'calibration_cells' names $cell, which cells/lpflow.tcl does not describe"
        }
    }
    check_bti $scenario $path
    check_model $scenario $path
    dict set scenario path $path
    return $scenario
}

# The shift model of each mechanism at a duty of 1, the largest that its
# duties reach: a stress time to the power of an exponent, or an A, that
# is not a finite number above zero fails with the keys that set it.
# The shift stage checks the same at the worst duty that stress found.
proc tardy::scenario::check_model {scenario path} {
    set seconds [expr {[dict get $scenario years] * 365.25 * 86400.0}]
    set models [list {shift_mv years exponent} A]
    if {[dict exists $scenario bti_shift_mv]} {
        if {![dict exists $scenario bti_exponent]} {
            dict set scenario bti_exponent [bti_exponent $scenario]
        }
        lappend models {bti_shift_mv years bti_exponent} A_p
    }
    foreach {keys name} $models {
        lassign $keys shift - exponent
        if {[catch {tardy::shift::scale [dict get $scenario $shift] 1.0 $seconds [dict get $scenario $exponent] $keys $name $scenario} message]} {
            tardy::fail "scenario $path: $message"
        }
    }
}

# Bias-temperature keys. bti_exponent scales nothing without bti_shift_mv,
# so it may not stand alone. 1/6 is the diffusion-limited exponent of the
# reaction-diffusion model.
proc tardy::scenario::check_bti {scenario path} {
    if {[dict exists $scenario bti_exponent] && ![dict exists $scenario bti_shift_mv]} {
        tardy::fail "scenario $path: key 'bti_shift_mv' is missing, and 'bti_exponent' has no shift to scale"
    }
    foreach key {bti_shift_mv bti_exponent} {
        if {[dict exists $scenario $key]} {
            set value [dict get $scenario $key]
            if {![decimal $value] || $value <= 0} {
                tardy::fail "scenario $path: key '$key' must be a finite decimal number above zero, not '$value'"
            }
        }
    }
    if {[dict exists $scenario bti_shift_mv] && [dict get $scenario bti_shift_mv] >= [shift_limit_mv]} {
        tardy::fail "scenario $path: key 'bti_shift_mv' must be below the kit's VDD of [shift_limit_mv] mV, not '[dict get $scenario bti_shift_mv]'"
    }
    if {[dict exists $scenario probabilities]} {
        set probabilities [dict get $scenario probabilities]
        if {[catch {dict size $probabilities} size] || $size == 0} {
            tardy::fail "scenario $path: key 'probabilities' must be pin and probability pairs, not '$probabilities'"
        }
        pins_once $path probabilities $probabilities
        dict for {pin probability} $probabilities {
            if {![decimal $probability] || $probability < 0 || $probability > 1} {
                tardy::fail "scenario $path: key 'probabilities' gives pin $pin a probability that is not a decimal number from 0 to 1: '$probability'"
            }
        }
    }
}

# A pin given twice under toggles or probabilities would leave the last
# value standing
proc tardy::scenario::pins_once {path key pairs} {
    set seen {}
    foreach {pin value} $pairs {
        if {$pin in $seen} {
            tardy::fail "scenario $path: key '$key' gives pin $pin twice"
        }
        lappend seen $pin
    }
}

# Shift of the worst PMOS, or "" for a scenario without bias-temperature
# shift
proc tardy::scenario::bti_shift_mv {scenario} {
    if {[dict exists $scenario bti_shift_mv]} {
        return [dict get $scenario bti_shift_mv]
    }
    return ""
}

proc tardy::scenario::bti_exponent {scenario} {
    if {[dict exists $scenario bti_exponent]} {
        return [dict get $scenario bti_exponent]
    }
    return [expr {1.0 / 6.0}]
}

# Probability that an input pin is high: the scenario's own value for the
# pin, then the inactive isolation level, then the scenario's default,
# then 0.5
proc tardy::scenario::probability {scenario pin} {
    variable levels
    set given {}
    if {[dict exists $scenario probabilities]} {
        set given [dict get $scenario probabilities]
    }
    foreach source [list $given $levels $given] key [list $pin $pin default] {
        if {[dict exists $source $key]} {
            return [expr {double([dict get $source $key])}]
        }
    }
    return 0.5
}

# A finite number written in decimal, with no leading zero before other
# digits. Tcl reads 0x10 as 16 and 010 as 8, which a scenario must never
# mean, and 1e400 as Inf.
proc tardy::scenario::decimal {text} {
    return [expr {[regexp {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
        && abs(double($text)) < Inf}]
}

# Every pin under toggles, the default aside, must be an input pin of a
# stressed cell, because a misspelt pin would take the default count
proc tardy::scenario::check_pins {scenario cells} {
    set inputs {}
    foreach cell $cells {
        lappend inputs {*}[tardy::cells::get $cell inputs]
    }
    foreach key {toggles probabilities} {
        if {![dict exists $scenario $key]} {
            continue
        }
        foreach pin [dict keys [dict get $scenario $key]] {
            if {$pin ne "default" && $pin ni $inputs} {
                tardy::fail "scenario [dict get $scenario path]: key '$key' names pin $pin, which is not an input pin of a stressed cell ([join [lsort -unique $inputs] {, }])"
            }
        }
    }
}

# Transitions per cycle of one input pin and edge
proc tardy::scenario::toggles {scenario pin} {
    set toggles [dict get $scenario toggles]
    if {[dict exists $toggles $pin]} {
        return [dict get $toggles $pin]
    }
    return [dict get $toggles default]
}

# Output load during stress in farads
proc tardy::scenario::load_farads {scenario cell} {
    set load [dict get $scenario load]
    if {[regexp {^kit([1-7])$} $load -> position]} {
        set loads [lindex [tardy::kit::grid $cell] 1]
        return [expr {[lindex $loads [expr {$position - 1}]] * 1e-12}]
    }
    return [expr {$load * 1e-12}]
}
