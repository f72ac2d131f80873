# ==========================================================================
# liberty.tcl  Liberty writer for candidate NLDM tables
# ==========================================================================

namespace eval tardy::liberty {}

# ------------------------------------------------------------------
# Units
# ------------------------------------------------------------------

# Seconds and farads per Liberty unit, from the kit header
proc tardy::liberty::units {header} {
    set time [tardy::kit::header_value $header time_unit]
    if {![regexp {^([0-9.]+)\s*(ps|ns|us)$} $time -> count unit]} {
        tardy::fail "kit time_unit '$time' is not read yet"
    }
    set seconds [expr {$count * [dict get {ps 1e-12 ns 1e-9 us 1e-6} $unit]}]
    set index [lsearch -index 1 [dict get $header attributes] capacitive_load_unit]
    set text [lindex [dict get $header attributes] $index 2]
    if {![regexp {\(\s*([0-9.]+)\s*,\s*"?(ff|pf)"?\s*\)} [string tolower $text] -> count unit]} {
        tardy::fail "kit capacitive_load_unit '$text' is not read yet"
    }
    set farads [expr {$count * [dict get {ff 1e-15 pf 1e-12} $unit]}]
    return [dict create time $seconds capacitance $farads]
}

proc tardy::liberty::number {value} {
    return [format %.7g $value]
}

proc tardy::liberty::vector {values scale {digits 7}} {
    set out {}
    foreach value $values {
        lappend out [format %.${digits}g [expr {$value / $scale}]]
    }
    return "\"[join $out {, }]\""
}

# ------------------------------------------------------------------
# Library
# ------------------------------------------------------------------

# data: list of candidate table dicts (tardy::characterise::load_tables)
proc tardy::liberty::write {path name data} {
    set header [tardy::kit::liberty_header]
    set units [units $header]
    set thresholds [tardy::characterise::thresholds]
    set out {}
    lappend out "/* $name: written by tardy-path (tcl/liberty.tcl) from its own ngspice runs. */"
    lappend out "library (\"$name\") {"

    # Kit header
    set default_conditions ""
    foreach attribute [dict get $header attributes] {
        lassign $attribute kind key value
        if {$key eq "default_operating_conditions"} {
            set default_conditions $value
        } elseif {$kind eq "simple"} {
            lappend out "    $key : $value;"
        } else {
            lappend out "    $key$value;"
        }
    }
    dict for {conditions body} [dict get $header operating_conditions] {
        lappend out "    operating_conditions (\"$conditions\") {"
        foreach {key value} $body {
            lappend out "        $key : $value;"
        }
        lappend out "    }"
    }
    lappend out "    default_operating_conditions : $default_conditions;"

    # Templates, one per grid size
    set sizes {}
    set slews_all {}
    foreach cell $data {
        lappend sizes [list [llength [dict get $cell slews]] [llength [dict get $cell loads]]]
        lappend slews_all {*}[dict get $cell slews]
        foreach arc [dict get $cell arcs] {
            lassign [arc_index $cell $arc] slews loads
            lappend sizes [list [llength $slews] [llength $loads]]
            lappend slews_all {*}$slews
        }
    }
    foreach size [lsort -unique $sizes] {
        lassign $size rows columns
        lappend out "    lu_table_template (\"delay_template_${rows}x$columns\") {"
        lappend out "        variable_1 : input_net_transition;"
        lappend out "        variable_2 : total_output_net_capacitance;"
        lappend out "        index_1 (\"[join [lseq_text $rows] {, }]\");"
        lappend out "        index_2 (\"[join [lseq_text $columns] {, }]\");"
        lappend out "    }"
    }

    # Constraint templates, by related and constrained pin transition
    set constraint_sizes {}
    set pulse_sizes {}
    foreach cell $data {
        if {[dict exists $cell constraints]} {
            set found [dict get $cell constraints]
            dict for {kind edges} [dict get $found tables] {
                dict for {edge table} $edges {
                    lassign [tardy::constraint::table_index $found $kind $edge] related constrained
                    if {$kind eq "min_pulse_width"} {
                        lappend pulse_sizes [llength $related]
                    } else {
                        lappend constraint_sizes [list [llength $related] [llength $constrained]]
                    }
                }
            }
        }
    }
    foreach size [lsort -unique -command tardy::liberty::by_size $constraint_sizes] {
        lassign $size rows columns
        lappend out "    lu_table_template (\"constraint_template_${rows}x$columns\") {"
        lappend out "        variable_1 : related_pin_transition;"
        lappend out "        variable_2 : constrained_pin_transition;"
        lappend out "        index_1 (\"[join [lseq_text $rows] {, }]\");"
        lappend out "        index_2 (\"[join [lseq_text $columns] {, }]\");"
        lappend out "    }"
    }
    foreach rows [lsort -unique -integer $pulse_sizes] {
        lappend out "    lu_table_template (\"pulse_template_$rows\") {"
        lappend out "        variable_1 : related_pin_transition;"
        lappend out "        index_1 (\"[join [lseq_text $rows] {, }]\");"
        lappend out "    }"
    }

    # Driver waveform: the straight rail-to-rail ramp of every deck
    set slews_all [lsort -real -unique $slews_all]
    lappend out "    lu_table_template (\"driver_waveform_template\") {"
    lappend out "        variable_1 : input_net_transition;"
    lappend out "        variable_2 : normalized_voltage;"
    lappend out "        index_1 (\"[join [lseq_text [llength $slews_all]] {, }]\");"
    lappend out "        index_2 (\"1, 2, 3\");"
    lappend out "    }"
    lappend out "    normalized_driver_waveform (\"driver_waveform_template\") {"
    lappend out "        index_1 ([vector $slews_all 1.0]);"
    lappend out "        index_2 (\"0, 0.5, 1\");"
    set rows {}
    foreach slew $slews_all {
        set ramp [tardy::characterise::ramp [expr {$slew * [dict get $units time]}] $thresholds]
        lappend rows [vector [list 0 [expr {$ramp / 2}] $ramp] [dict get $units time]]
    }
    lappend out "        values ([join $rows ", \\\n                "]);"
    lappend out "    }"

    foreach cell $data {
        lappend out {*}[cell_text $cell $units]
    }
    lappend out "}"
    tardy::write_file $path "[join $out \n]\n"
}

# Order of table sizes {rows columns}, by rows and then columns
proc tardy::liberty::by_size {first second} {
    foreach a $first b $second {
        if {$a != $b} {
            return [expr {$a < $b ? -1 : 1}]
        }
    }
    return 0
}

proc tardy::liberty::lseq_text {count} {
    set values {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend values $i
    }
    return $values
}

# ------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------

# Constraint groups of one input pin of a latch: setup and hold on the
# data input, and the enable's own pulse width with the enable marked
# as the latch's clock. The pulse width names the output whose delay
# its criterion measured.
proc tardy::liberty::constraint_text {pin fields output found time} {
    set enable [dict get $fields enable]
    if {![dict exists $found degradation]} {
        tardy::fail "$pin: the constraint tables carry no delay degradation; characterise the latch again"
    }
    set degrade [format %.6g [expr {100.0 * [dict get $found degradation]}]]
    set out {}
    set tables [dict get $found tables]
    if {$pin eq $enable} {
        lappend out "            clock : \"true\";"
        if {![dict exists $tables min_pulse_width rise]} {
            return $out
        }
        lappend out "            timing () {"
        lappend out "                related_pin : \"$enable\";"
        lappend out "                related_output_pin : \"$output\";"
        lappend out "                timing_type : \"min_pulse_width\";"
        lappend out "                violation_delay_degrade_pct : $degrade;"
        lassign [tardy::constraint::table_index $found min_pulse_width rise] related
        lappend out "                rise_constraint (\"pulse_template_[llength $related]\") {"
        lappend out "                    index_1 ([vector $related 1.0]);"
        lappend out "                    values ([vector [dict get $tables min_pulse_width rise] $time 10]);"
        lappend out "                }"
        lappend out "            }"
        return $out
    }
    if {$pin ne [dict get $fields data_in]} {
        return $out
    }
    lappend out "            clock : \"false\";"

    # A table left out by signoff/pending leaves its group with the other
    # edge, or out where it holds neither
    foreach kind {setup_falling hold_falling} {
        if {![dict exists $tables $kind] || [dict size [dict get $tables $kind]] == 0} {
            continue
        }
        lappend out "            timing () {"
        lappend out "                related_pin : \"$enable\";"
        lappend out "                timing_type : \"$kind\";"

        # A hold is set by the move of the stored level, not by a delay
        if {$kind eq "setup_falling"} {
            lappend out "                violation_delay_degrade_pct : $degrade;"
        }
        foreach edge {rise fall} {
            if {![dict exists $tables $kind $edge]} {
                continue
            }
            set table [dict get $tables $kind $edge]
            lassign [tardy::constraint::table_index $found $kind $edge] related constrained
            set size "[llength $related]x[llength $constrained]"
            if {[llength $table] != [llength $related] || [llength [lindex $table 0]] != [llength $constrained]} {
                tardy::fail "$pin $kind ${edge}_constraint does not fit its index of $size"
            }
            lappend out "                ${edge}_constraint (\"constraint_template_$size\") {"
            lappend out "                    index_1 ([vector $related 1.0]);"
            lappend out "                    index_2 ([vector $constrained 1.0]);"
            # Ten digits, so that rounding never moves a value off the
            # passing end of its 0.05 ps bracket
            set rows {}
            foreach row $table {
                lappend rows [vector $row $time 10]
            }
            lappend out "                    values ([join $rows ", \\\n                        "]);"
            lappend out "                }"
        }
        lappend out "            }"
    }
    return $out
}

# Index of an arc's tables: its own refined grid, else the cell's grid
proc tardy::liberty::arc_index {cell arc} {
    if {[dict exists $arc slews] != [dict exists $arc loads]} {
        tardy::fail "[dict get $cell cell] [dict get $arc pin] to [dict get $arc output]: an arc grid needs both slews and loads"
    }
    if {[dict exists $arc slews]} {
        return [list [dict get $arc slews] [dict get $arc loads]]
    }
    return [list [dict get $cell slews] [dict get $cell loads]]
}

# Footprint of a cell from the kit Liberty of its corner, because it is
# a name and not a measured value
proc tardy::liberty::footprint {cell corner} {
    if {[catch {tardy::configuration::corner_liberty $corner} path]} {
        tardy::fail "$cell has no footprint at $corner: $path"
    }
    return [tardy::kit::footprint $cell $path]
}

proc tardy::liberty::cell_text {data units} {
    set name [dict get $data cell]
    set facts [tardy::cells::get $name]
    set ports [dict get [tardy::netlist::read [tardy::netlists::path [dict get $data corner] $name]] ports]
    set supplies [tardy::cells::supplies]
    set power [dict get $facts power]
    set ground [dict get $facts ground]
    set time [dict get $units time]
    set farads [dict get $units capacitance]
    set slews [dict get $data slews]
    set loads [dict get $data loads]

    set out {}
    lappend out "    cell (\"$name\") {"
    lappend out "        area : [number [tardy::kit::area $name]];"
    lappend out "        cell_footprint : \"[footprint $name [dict get $data corner]]\";"
    dict for {key value} [dict get $facts attributes] {
        lappend out "        $key : \"$value\";"
    }
    set latch {}
    if {[dict exists $facts latch]} {
        set latch [dict get $facts latch]
        set fields [lrange $latch 2 end]
        lappend out "        latch (\"[lindex $latch 0]\",\"[lindex $latch 1]\") {"
        lappend out "            data_in : \"[dict get $fields data_in]\";"
        lappend out "            enable : \"[dict get $fields enable]\";"
        lappend out "        }"
        if {![dict exists $data constraints]} {
            tardy::fail "$name: the latch has no constraint tables"
        }
        set output [dict get [lindex [tardy::cells::latch_arcs $name] 1] output]
    }

    # Power and ground pins
    foreach port $ports {
        if {![dict exists $supplies $port]} {
            continue
        }
        set type [tardy::cells::pg_type $port]
        lappend out "        pg_pin (\"$port\") {"
        lappend out "            pg_type : \"$type\";"
        lappend out "            voltage_name : \"$port\";"
        switch -- $type {
            primary_power { lappend out "            related_bias_pin : \"VPB\";" }
            primary_ground { lappend out "            related_bias_pin : \"VNB\";" }
            nwell - pwell { lappend out "            physical_connection : \"device_layer\";" }
        }
        lappend out "        }"
    }

    # Inputs
    set arcs [dict get $data arcs]
    foreach pin [dict get $facts inputs] {
        if {![dict exists $data pins $pin]} {
            tardy::fail "$name: input $pin has no measured capacitance"
        }
        set rise [expr {[dict get $data pins $pin rise] / $farads}]
        set fall [expr {[dict get $data pins $pin fall] / $farads}]
        lappend out "        pin (\"$pin\") {"
        lappend out "            direction : \"input\";"
        lappend out "            capacitance : [number [expr {($rise + $fall) / 2}]];"
        lappend out "            rise_capacitance : [number $rise];"
        lappend out "            fall_capacitance : [number $fall];"
        lappend out "            max_transition : [number [lindex $slews end]];"
        lappend out "            related_power_pin : \"$power\";"
        lappend out "            related_ground_pin : \"$ground\";"
        if {$pin in [dict get $facts enables]} {
            lappend out "            isolation_cell_enable_pin : \"true\";"
        }
        if {$pin in [dict get $facts data_pins]} {
            lappend out "            isolation_cell_data_pin : \"true\";"
        }
        if {$latch ne ""} {
            lappend out {*}[constraint_text $pin [lrange $latch 2 end] $output [dict get $data constraints] $time]
        }
        lappend out "        }"
    }

    # Outputs and their timing groups
    foreach {output function} [dict get $facts outputs] {
        lappend out "        pin (\"$output\") {"
        lappend out "            direction : \"output\";"
        lappend out "            function : \"$function\";"
        lappend out "            max_capacitance : [number [lindex $loads end]];"
        lappend out "            related_power_pin : \"$power\";"
        lappend out "            related_ground_pin : \"$ground\";"
        lappend out "            power_down_function : \"(!$power+$ground)\";"
        foreach arc $arcs {
            if {[dict get $arc output] ne $output} {
                continue
            }
            lappend out "            timing () {"
            lappend out "                related_pin : \"[dict get $arc pin]\";"
            lappend out "                timing_sense : \"[dict get $arc sense]\";"
            lappend out "                timing_type : \"[expr {[dict exists $arc type] ? [dict get $arc type] : "combinational"}]\";"
            set when [expr {[dict exists $arc when] ? [dict get $arc when] : [tardy::cells::when_text [dict get $arc state]]}]
            if {$when ne ""} {
                lappend out "                when : \"$when\";"
            }
            lassign [arc_index $data $arc] arc_slews arc_loads
            set size "[llength $arc_slews]x[llength $arc_loads]"
            foreach table {cell_rise rise_transition cell_fall fall_transition} {
                if {![dict exists $arc tables $table]} {
                    tardy::fail "$name [dict get $arc pin] to $output has no $table"
                }
                set values [dict get $arc tables $table]
                if {[llength $values] != [llength $arc_slews] || [llength [lindex $values 0]] != [llength $arc_loads]} {
                    tardy::fail "$name [dict get $arc pin] to $output: $table does not fit its index of $size"
                }
                lappend out "                $table (\"delay_template_$size\") {"
                lappend out "                    index_1 ([vector $arc_slews 1.0]);"
                lappend out "                    index_2 ([vector $arc_loads 1.0]);"
                set rows {}
                foreach row $values {
                    lappend rows [vector $row $time]
                }
                lappend out "                    values ([join $rows ", \\\n                        "]);"
                lappend out "                }"
            }
            lappend out "            }"
        }
        lappend out "        }"
    }
    lappend out "    }"
    return $out
}
