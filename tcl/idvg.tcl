# ==========================================================================
# idvg.tcl  Id-Vg confirmation of the threshold shifts
# ==========================================================================

namespace eval tardy::idvg {
    variable drain      0.05
    variable step       0.001
    variable bound_mv   1.0
    variable per_deck   40
    variable forms      {aged fresh delvto}
}

# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

proc tardy::idvg::bench {options} {
    variable per_deck
    variable forms
    set table [tardy::build shift idvg.tsv]
    file delete -force $table
    set cells [tardy::stressed_cells $options]
    if {[llength $cells] == 0} {
        tardy::fail "idvg: no stressed cell is given, so no device can be measured"
    }

    # Devices of every aged netlist, and of the netlists aged by both
    # mechanisms when the shift stage wrote them
    set corners [list tt_aged shifts.tsv]
    if {[file exists [tardy::build shift shifts_bti.tsv]]} {
        lappend corners tt_aged_bti shifts_bti.tsv
    }
    set devices {}
    foreach {corner shifts} $corners {
        set assigned [read_shifts [tardy::build shift $shifts]]
        foreach cell $cells {
            set aged [tardy::netlists::path $corner $cell]
            set fresh [tardy::netlists::path tt_extracted $cell]
            foreach device [devices $cell [tardy::read_file $aged] [tardy::read_file $fresh] $assigned $corner] {
                lappend devices [dict merge $device [dict create reads [list $aged $fresh]]]
            }
        }
    }
    if {[llength $devices] == 0} {
        tardy::fail "idvg: the aged netlists of [join $cells {, }] hold no device"
    }

    # Decks of up to per_deck devices each
    set groups {}
    for {set first 0} {$first < [llength $devices]} {incr first $per_deck} {
        lappend groups [lrange $devices $first [expr {$first + $per_deck - 1}]]
    }
    set jobs {}
    set number 0
    foreach group $groups {
        incr number
        set reads {}
        foreach device $group {
            foreach path [dict get $device reads] {
                if {$path ni $reads} {
                    lappend reads $path
                }
            }
        }
        lappend jobs [dict create name idvg_$number deck [deck $group $number] \
            points [expr {3 * [llength $group]}] reads $reads]
    }
    set folders [tardy::pool::run $jobs]

    # Thresholds and shifts
    set rows {}
    foreach group $groups folder $folders {
        set sweep [read_sweep [file join $folder idvg.raw] $group]
        set gates [dict get $sweep gates]
        set index 0
        foreach device $group {
            incr index
            set label "[dict get $device cell] [dict get $device name] at [dict get $device corner]"
            set threshold {}
            foreach form $forms {
                if {[catch {threshold $gates [dict get $sweep currents $index $form]} value]} {
                    tardy::fail "idvg: $form sweep of $label: $value"
                }
                dict set threshold $form $value
            }
            lappend rows [dict create \
                corner      [dict get $device corner] \
                cell        [dict get $device cell] \
                device      [dict get $device name] \
                type        [dict get $device type] \
                assigned_mv [dict get $device assigned_mv] \
                measured_mv [expr {([dict get $threshold aged] - [dict get $threshold fresh]) * 1000.0}] \
                delvto_mv   [expr {([dict get $threshold delvto] - [dict get $threshold fresh]) * 1000.0}]]
        }
    }

    set verdict [compare $rows]
    write_table $table $rows
    foreach miss [dict get $verdict misses] {
        puts stderr "idvg: $miss"
    }
    return [dict get $verdict figures]
}

# ------------------------------------------------------------------
# Assigned shifts
# ------------------------------------------------------------------

# A shift table of the shift stage, as cell -> device -> model and shift_mv
proc tardy::idvg::read_shifts {path} {
    set shifts {}
    foreach {number fields} [tardy::read_table $path {cell device model duty dvth_mv} shift shift] {
        lassign $fields cell device model duty shift
        if {[dict exists $shifts $cell $device]} {
            tardy::fail "$path line $number: $cell $device is listed twice"
        }
        tardy::measured $duty "$path line $number, duty of $cell $device"
        dict set shifts $cell $device [dict create model $model \
            shift_mv [tardy::measured $shift "$path line $number, dvth_mv of $cell $device"]]
    }
    if {[dict size $shifts] == 0} {
        tardy::fail "$path holds no device rows"
    }
    return $shifts
}

# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------

# Every device of one aged netlist with its lines as written, the matching
# line of the extracted netlist and its assigned shift. At tt_aged only
# the NMOS are shifted, and at tt_aged_bti every device is listed.
proc tardy::idvg::devices {cell aged_text fresh_text assigned {corner tt_aged}} {
    set aged [tardy::netlist::parse $aged_text]
    set fresh [tardy::netlist::parse $fresh_text]
    foreach {parsed what} [list $aged aged $fresh extracted] {
        if {[dict get $parsed name] ne $cell} {
            tardy::fail "$cell: the $what netlist holds subcircuit [dict get $parsed name]"
        }
    }
    set table [expr {$corner eq "tt_aged" ? "shifts.tsv" : "shifts_bti.tsv"}]
    if {![dict exists $assigned $cell]} {
        tardy::fail "$cell: $table has no row for this cell; run the shift stage"
    }
    set listed [dict get $assigned $cell]

    # Lines by device name
    set aged_lines {}
    set sources {}
    foreach line [tardy::netlist::logical_lines $aged_text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {[string match x* $first]} {
            dict set aged_lines $first $line
        } elseif {[string match v* $first]} {
            lappend sources $words
        }
    }
    set fresh_lines {}
    foreach line [tardy::netlist::logical_lines $fresh_text] {
        set first [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {[string match x* $first]} {
            dict set fresh_lines $first $line
        }
    }
    set fresh_devices {}
    foreach device [dict get $fresh devices] {
        dict set fresh_devices [string tolower [dict get $device name]] $device
    }

    set found {}
    set names {}
    foreach device [dict get $aged devices] {
        set name [dict get $device name]
        set key [string tolower $name]
        lappend names $key
        if {![dict exists $fresh_devices $key]} {
            tardy::fail "$cell: device $name of the aged netlist is not in the extracted netlist"
        }
        set original [dict get $fresh_devices $key]
        foreach role {model drain source bulk} {
            if {[dict get $device $role] ne [dict get $original $role]} {
                tardy::fail "$cell: device $name has $role [dict get $device $role] in the aged netlist and [dict get $original $role] in the extracted one"
            }
        }

        # Assigned shift
        set type [string toupper [dict get $device type]]
        if {[dict get $device type] eq "nmos" || $corner ne "tt_aged"} {
            if {![dict exists $listed $name]} {
                tardy::fail "$cell: $type $name of the $corner netlist is not listed in $table"
            }
            if {[dict get $listed $name model] ne [dict get $device model]} {
                tardy::fail "$cell: $table gives $name model [dict get $listed $name model], the $corner netlist [dict get $device model]"
            }
            set shift [dict get $listed $name shift_mv]
        } else {
            if {[dict exists $listed $name]} {
                tardy::fail "$cell: $table lists $name, which is a PMOS of the aged netlist"
            }
            set shift 0.0
        }

        # A gate moved to an inner net must be tied back by one source
        set lines [list [dict get $aged_lines $key]]
        set gate [dict get $device gate]
        set outer [dict get $original gate]
        if {$gate ne $outer} {
            set ties {}
            foreach words $sources {
                set nodes [lrange $words 1 2]
                if {$gate in $nodes && $outer in $nodes} {
                    lappend ties [join $words " "]
                }
            }
            if {[llength $ties] != 1} {
                tardy::fail "$cell: gate net $gate of $name is tied to $outer by [llength $ties] sources, not one"
            }
            lappend lines [lindex $ties 0]
        }

        lappend found [dict create corner $corner cell $cell name $name type [dict get $device type] \
            model [dict get $device model] assigned_mv $shift \
            nets [list [dict get $original drain] $outer [dict get $original source] [dict get $original bulk]] \
            aged $lines fresh [dict get $fresh_lines $key]]
    }

    # Devices listed on one side only
    foreach device [dict keys $listed] {
        if {[string tolower $device] ni $names} {
            tardy::fail "$cell: $table lists $device, which the $corner netlist does not hold"
        }
    }
    foreach key [dict keys $fresh_devices] {
        if {$key ni $names} {
            tardy::fail "$cell: device [dict get $fresh_devices $key name] of the extracted netlist is not in the aged netlist"
        }
    }
    return $found
}

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

# Each device sits in its own wrapper whose ports are its nets, so the
# lines go into the deck unchanged. A device with one net on two terminals
# that need different bias (a diode, for example) cannot be biased this way
# and fails.
# The kit subcircuits set delvto themselves (pfet_01v8_hvt at w=1 l=0.15
# holds -14 mV at tt), and alter replaces that value, so the shift is
# added to the value read back from the instance. delvto adds to the
# signed threshold, so a PMOS takes it with the opposite sign.
proc tardy::idvg::deck {devices number} {
    variable drain
    variable step
    variable forms
    set vdd [tardy::kit::get vdd]
    set wrappers {}
    set drains {}
    set instances {}
    set saves {}
    set alters {}
    set index 0
    foreach device $devices {
        incr index
        set label "[dict get $device cell] [dict get $device name]"
        set ports {}
        foreach net [dict get $device nets] {
            if {$net ni $ports} {
                lappend ports $net
            }
        }
        if {[dict get $device type] eq "nmos"} {
            set bias [dict create gate sweep source 0 bulk 0]
            set level $drain
        } else {
            set bias [dict create gate pgate source supply bulk supply]
            set level [expr {$vdd - $drain}]
        }

        lappend wrappers ".subckt idvg_aged_$index [join $ports { }]" {*}[dict get $device aged] ".ends"
        lappend wrappers ".subckt idvg_fresh_$index [join $ports { }]" [dict get $device fresh] ".ends"

        foreach form $forms {
            set node ${form}_$index
            dict set bias drain $node
            set connections {}
            foreach net $ports {
                set nodes {}
                foreach role {drain gate source bulk} net_of_role [dict get $device nets] {
                    if {$net_of_role eq $net && [dict get $bias $role] ni $nodes} {
                        lappend nodes [dict get $bias $role]
                    }
                }
                if {[llength $nodes] != 1} {
                    tardy::fail "idvg: $label has net $net on more than one terminal, so it cannot be biased"
                }
                lappend connections [lindex $nodes 0]
            }
            set wrapper [expr {$form eq "aged" ? "idvg_aged_$index" : "idvg_fresh_$index"}]
            lappend drains "v$node $node 0 [tardy::deck::number $level]"
            lappend instances "x$node [join $connections { }] $wrapper"
            lappend saves "save i(v$node)"
        }
        set path "@m.xdelvto_$index.[string tolower [dict get $device name]].[tardy::kit::inner_device [dict get $device model]]\[delvto\]"
        set sign [expr {[dict get $device type] eq "nmos" ? "+" : "-"}]
        lappend alters "let delvto_$index = $path" \
            "alter $path = delvto_$index $sign [tardy::deck::number [expr {[dict get $device assigned_mv] / 1000.0}]]"
    }
    return [tardy::deck::fill idvg [dict create \
        GROUP     $number \
        HEADER    [tardy::deck::header] \
        WRAPPERS  [join $wrappers \n] \
        VDD       [tardy::deck::number $vdd] \
        VDS       [tardy::deck::number $drain] \
        DRAINS    [join $drains \n] \
        INSTANCES [join $instances \n] \
        SAVES     [join $saves \n] \
        ALTERS    [join $alters \n] \
        STEP      [tardy::deck::number $step]]]
}

# ------------------------------------------------------------------
# Sweep results
# ------------------------------------------------------------------

# Gate voltages and the drain current of every device and form, in
# magnitudes: |Vgs| from 0 to VDD and the current into the channel
proc tardy::idvg::read_sweep {path devices} {
    variable step
    variable forms
    set vectors [tardy::wave::read_sweep $path "" $step]
    set gates [tardy::wave::scale $vectors]
    set currents {}
    set index 0
    foreach device $devices {
        incr index
        set sign [expr {[dict get $device type] eq "nmos" ? -1.0 : 1.0}]
        foreach form $forms {
            set name i(v${form}_$index)
            if {![dict exists $vectors $name]} {
                tardy::fail "$path: no vector $name for the $form sweep of [dict get $device cell] [dict get $device name]"
            }
            set values {}
            foreach value [dict get $vectors $name] {
                lappend values [expr {$sign * $value}]
            }
            dict set currents $index $form $values
        }
    }
    return [dict create gates $gates currents $currents]
}

# ------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------

# Linear extrapolation at maximum transconductance: gm by central
# differences, and the tangent at the largest gm taken to Id = 0. Vds/2 is
# not subtracted, because only differences of two sweeps are used. The
# first of equal maxima is kept. A maximum next to either end of the sweep
# may lie outside it, so it fails.
proc tardy::idvg::threshold {gates currents} {
    set count [llength $gates]
    if {[llength $currents] != $count} {
        tardy::fail "the sweep holds $count gate voltages but [llength $currents] currents"
    }
    if {$count < 5} {
        tardy::fail "the sweep holds $count points, fewer than 5"
    }
    set voltages {}
    set amperes {}
    foreach gate $gates current $currents {
        lappend voltages [tardy::measured $gate "gate voltage"]
        lappend amperes [tardy::measured $current "drain current"]
    }
    for {set index 1} {$index < $count} {incr index} {
        if {!([lindex $voltages $index] > [lindex $voltages $index-1])} {
            tardy::fail "gate voltage does not rise at point $index ([lindex $voltages $index] V)"
        }
    }

    set best 0
    set largest 0.0
    for {set index 1} {$index < $count - 1} {incr index} {
        set gm [expr {([lindex $amperes $index+1] - [lindex $amperes $index-1])
            / ([lindex $voltages $index+1] - [lindex $voltages $index-1])}]
        if {$gm > $largest} {
            set largest $gm
            set best $index
        }
    }
    if {$best == 0} {
        tardy::fail "the drain current never rises with the gate voltage"
    }
    if {$best == 1 || $best == $count - 2} {
        tardy::fail "the largest transconductance is at the end of the sweep ([lindex $voltages $best] V)"
    }
    return [expr {[lindex $voltages $best] - [lindex $amperes $best] / $largest}]
}

# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------

# Figures over rows of cell, device, type, assigned_mv, measured_mv and
# delvto_mv, with corner tt_aged unless a row names tt_aged_bti, and one
# miss line per device outside the bound. Every PMOS stays fresh at
# tt_aged. A figure over no device of its type fails rather than reading
# zero.
proc tardy::idvg::compare {rows} {
    variable bound_mv
    if {[llength $rows] == 0} {
        tardy::fail "idvg: no device was measured"
    }
    set worst {}
    set counts {}
    set misses {}
    foreach row $rows {
        foreach key {cell device type assigned_mv measured_mv delvto_mv} {
            if {![dict exists $row $key]} {
                tardy::fail "idvg: a result row has no $key: $row"
            }
        }
        set corner tt_aged
        if {[dict exists $row corner]} {
            set corner [dict get $row corner]
        }
        if {$corner ni {tt_aged tt_aged_bti}} {
            tardy::fail "idvg: a result row names corner '$corner', not tt_aged or tt_aged_bti"
        }
        set label "[dict get $row cell] [dict get $row device]"
        foreach key {assigned_mv measured_mv delvto_mv} {
            set $key [tardy::measured [dict get $row $key] "idvg: $key of $label"]
        }
        set type [dict get $row type]
        if {$type ni {nmos pmos}} {
            tardy::fail "idvg: $label has type '$type', not nmos or pmos"
        }
        if {$corner eq "tt_aged" && $type eq "pmos" && $assigned_mv != 0} {
            tardy::fail "idvg: PMOS $label is assigned $assigned_mv mV, but every PMOS stays fresh"
        }
        set error [expr {abs($measured_mv - $assigned_mv)}]
        set key [list $corner $type]
        if {![dict exists $worst $key] || $error > [dict get $worst $key]} {
            dict set worst $key $error
        }
        dict incr counts $corner
        set difference [expr {abs($measured_mv - $delvto_mv)}]
        if {![dict exists $worst delvto] || $difference > [dict get $worst delvto]} {
            dict set worst delvto $difference
        }
        if {$error > $bound_mv} {
            lappend misses [format "%s %s at %s measures %.4f mV against %.4f mV assigned, %.4f mV apart, more than %g mV" \
                [string toupper $type] $label $corner $measured_mv $assigned_mv $error $bound_mv]
        }
    }

    set figures {}
    foreach corner {tt_aged tt_aged_bti} {
        if {![dict exists $counts $corner]} {
            if {$corner eq "tt_aged"} {
                tardy::fail "idvg: no device of the tt_aged netlists was measured"
            }
            continue
        }
        foreach type {nmos pmos} {
            if {![dict exists $worst [list $corner $type]]} {
                tardy::fail "idvg: no [string toupper $type] of the $corner netlists was measured"
            }
        }
        if {$corner eq "tt_aged"} {
            dict set figures idvg_nmos_worst_error_mv [dict get $worst {tt_aged nmos}]
            dict set figures idvg_pmos_worst_shift_mv [dict get $worst {tt_aged pmos}]
            dict set figures idvg_delvto_difference_mv [dict get $worst delvto]
            dict set figures idvg_devices [dict get $counts tt_aged]
        } else {
            dict set figures idvg_bti_nmos_worst_error_mv [dict get $worst {tt_aged_bti nmos}]
            dict set figures idvg_bti_pmos_worst_error_mv [dict get $worst {tt_aged_bti pmos}]
            dict set figures idvg_bti_devices [dict get $counts tt_aged_bti]
        }
    }
    return [dict create figures $figures misses $misses]
}

proc tardy::idvg::write_table {path rows} {
    set lines [list [join {corner cell device type assigned_mv measured_mv delvto_mv} \t]]
    foreach row $rows {
        lappend lines [format "%s\t%s\t%s\t%s\t%.4f\t%.4f\t%.4f" [dict get $row corner] [dict get $row cell] [dict get $row device] \
            [dict get $row type] [dict get $row assigned_mv] [dict get $row measured_mv] [dict get $row delvto_mv]]
    }
    return [tardy::write_file $path "[join $lines \n]\n"]
}
