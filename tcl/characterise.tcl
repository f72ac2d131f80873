# ==========================================================================
# characterise.tcl  Stage 4: NLDM tables and pin capacitance
# ==========================================================================

namespace eval tardy::characterise {
    # Maximum time step. Against a 0.5 ps run it moved no delay or
    # transition of inputiso0p_1 A to X by more than 0.3%, where a step
    # tied to the input ramp missed slow-input transitions by up to 35%.
    variable max_step 2e-12
    variable first_edge 0.1e-9
}

# ------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------

proc tardy::characterise::thresholds {} {
    set header [tardy::kit::liberty_header]
    set result {}
    foreach key {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
                 slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise slew_lower_threshold_pct_fall
                 slew_upper_threshold_pct_fall slew_derate_from_library} {
        dict set result $key [tardy::measured [tardy::kit::header_value $header $key] "kit Liberty $key"]
    }
    return $result
}

# Full duration of the rail-to-rail ramp whose measured slew is the table index
proc tardy::characterise::ramp {slew thresholds} {
    set span [expr {([dict get $thresholds slew_upper_threshold_pct_rise] - [dict get $thresholds slew_lower_threshold_pct_rise]) / 100.0}]
    return [expr {$slew * [dict get $thresholds slew_derate_from_library] / $span}]
}

# Half period of one point: ramp, then time for the output to settle.
# The load term is generous, and the settle check catches the rest. The
# half period is a whole number of maximum steps, because ngspice 45 stops
# with "Timestep too small" when a source edge falls half a step off that
# grid (seen at 21.463 ns with a 2 ps step).
proc tardy::characterise::half_period {ramp load {factor 1}} {
    variable max_step
    set wanted [expr {$factor * ($ramp + 0.5e-9 + 40e-9 * $load / 1e-12)}]
    return [expr {2 * $max_step * ceil($wanted / (2 * $max_step))}]
}

# ------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------

proc tardy::characterise::supplies_text {parsed} {
    set lines {}
    set supplies [tardy::cells::supplies]
    foreach port [dict get $parsed ports] {
        if {[dict exists $supplies $port]} {
            lappend lines "V$port $port 0 [dict get $supplies $port]"
        }
    }
    return [join $lines \n]
}

proc tardy::characterise::sides_text {state} {
    set vdd [tardy::kit::get vdd]
    set lines {}
    foreach {pin level} $state {
        lappend lines "Vside_$pin $pin 0 [expr {$level ? $vdd : 0}]"
    }
    return [join $lines \n]
}

proc tardy::characterise::edges {sense} {
    switch -- $sense {
        positive_unate { return {rise fall} }
        negative_unate { return {fall rise} }
        default { tardy::fail "timing sense $sense is not characterised yet" }
    }
}

# One grid point: the input rises, then falls, and both output edges,
# their transitions, the settled levels and the input charge are measured.
proc tardy::characterise::point_text {index pin output sense slew load thresholds factor} {
    variable max_step
    variable first_edge
    set vdd [tardy::kit::get vdd]
    set ramp [ramp $slew $thresholds]
    set half [half_period $ramp $load $factor]
    set stop [expr {$first_edge + 2 * $half}]
    set in_rise [expr {$vdd * [dict get $thresholds input_threshold_pct_rise] / 100.0}]
    set in_fall [expr {$vdd * [dict get $thresholds input_threshold_pct_fall] / 100.0}]
    set number tardy::deck::number
    set lines {}
    lappend lines "alter @vin\[pulse\] = \[ 0 $vdd [$number $first_edge] [$number $ramp] [$number $ramp] [$number [expr {$half - $ramp}]] [$number [expr {4 * $stop}]] \]"
    lappend lines "alter cload [$number $load]"
    lappend lines "tran [$number [expr {$stop / 1000.0}]] [$number $stop] 0 [$number $max_step]"
    set measures {}
    foreach {tag input_edge threshold} [list 1 rise $in_rise 2 fall $in_fall] output_edge [edges $sense] {
        set out [expr {$vdd * [dict get $thresholds output_threshold_pct_$output_edge] / 100.0}]
        set lower [expr {$vdd * [dict get $thresholds slew_lower_threshold_pct_$output_edge] / 100.0}]
        set upper [expr {$vdd * [dict get $thresholds slew_upper_threshold_pct_$output_edge] / 100.0}]
        if {$output_edge eq "fall"} {
            lassign [list $upper $lower] lower upper
        }
        lappend lines "meas tran delay$tag trig v($pin) val=[$number $threshold] $input_edge=1 targ v($output) val=[$number $out] $output_edge=1"
        lappend lines "meas tran slew$tag trig v($output) val=[$number $lower] $output_edge=1 targ v($output) val=[$number $upper] $output_edge=1"
        lappend measures delay$tag slew$tag
    }
    set mid [expr {$first_edge + $half}]
    lappend lines "meas tran level1 find v($output) at=[$number [expr {$mid - 1e-13}]]"
    lappend lines "meas tran level2 find v($output) at=[$number [expr {$stop - 1e-13}]]"
    lappend lines "meas tran charge1 integ i(vin) from=[$number $first_edge] to=[$number $mid]"
    lappend lines "meas tran charge2 integ i(vin) from=[$number $mid] to=[$number [expr {$stop - 1e-13}]]"
    lappend measures level1 level2 charge1 charge2
    set values {}
    foreach measure $measures {
        lappend values "\$&$measure"
    }
    lappend lines "echo tardy_point $index [join $values { }]"
    lappend lines "destroy all"
    return [join $lines \n]
}

proc tardy::characterise::arc_deck {cell corner netlist arc state points thresholds} {
    set parsed [tardy::netlist::read $netlist]
    set blocks {}
    foreach point $points {
        lassign $point index slew load factor
        lappend blocks [point_text $index [dict get $arc pin] [dict get $arc output] [dict get $arc sense] $slew $load $thresholds $factor]
    }
    return [tardy::deck::fill arc [dict create \
        CELL $cell CORNER $corner PIN [dict get $arc pin] OUTPUT [dict get $arc output] \
        STATE [expr {$state eq "" ? "no side inputs" : [tardy::cells::when_text $state]}] \
        HEADER [tardy::deck::header] NETLIST [tardy::deck::path $netlist] \
        SUPPLIES [supplies_text $parsed] SIDES [sides_text $state] \
        VDD [tardy::kit::get vdd] INSTANCE [tardy::deck::instance $parsed] \
        POINTS [join $blocks \n\n]]]
}

# ------------------------------------------------------------------
# Results
# ------------------------------------------------------------------

proc tardy::characterise::parse_points {text deck} {
    set rows {}
    foreach line [split $text \n] {
        if {![string match tardy_point* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 10} {
            tardy::fail "$deck: garbled point line: $line"
        }
        set values {}
        foreach word [lrange $words 2 end] {
            lappend values [tardy::measured $word "$deck point [lindex $words 1]"]
        }
        dict set rows [lindex $words 1] $values
    }
    return $rows
}

proc tardy::characterise::settled {sense values} {
    set vdd [tardy::kit::get vdd]
    lassign [edges $sense] first
    set targets [expr {$first eq "rise" ? [list $vdd 0] : [list 0 $vdd]}]
    foreach level [lrange $values 4 5] target $targets {
        if {abs($level - $target) > 0.01 * $vdd} {
            return 0
        }
    }
    return 1
}

# Jobs of one round: one deck per cell, corner, arc and side state
proc tardy::characterise::round {requests thresholds} {
    set jobs {}
    foreach request $requests {
        dict with request {
            set deck [arc_deck $cell $corner $netlist $arc $state $points $thresholds]
            set label "$cell.$corner.[dict get $arc pin].[join $state {}].[llength $points]x[lindex $points 0 3]"
            lappend jobs [dict create name $label deck $deck points [llength $points] reads [list $netlist]]
        }
    }
    return [tardy::pool::run $jobs]
}

# ------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------

proc tardy::characterise::run {cells corners} {
    set thresholds [thresholds]
    set requests {}
    foreach cell $cells {
        lassign [tardy::kit::grid $cell] slews loads
        set points {}
        set index 0
        foreach slew $slews {
            foreach load $loads {
                lappend points [list $index [expr {$slew * 1e-9}] [expr {$load * 1e-12}] 1]
                incr index
            }
        }
        foreach corner $corners {
            set netlist [tardy::netlists::path $corner $cell]
            foreach arc [tardy::cells::arcs $cell] {
                foreach state [dict get $arc states] {
                    lappend requests [dict create cell $cell corner $corner netlist $netlist arc $arc state $state points $points]
                }
            }
        }
    }

    # First round, then one repeat at four times the half period
    set folders [round $requests $thresholds]
    set results {}
    set repeats {}
    foreach request $requests folder $folders {
        set rows [parse_points [tardy::pool::log_text $folder] $folder]
        set sense [dict get $request arc sense]
        set again {}
        foreach point [dict get $request points] {
            set index [lindex $point 0]
            if {![dict exists $rows $index]} {
                tardy::fail "$folder: no result for point $index"
            }
            if {![settled $sense [dict get $rows $index]]} {
                lappend again [lreplace $point 3 3 4]
            }
        }
        lappend results $rows
        if {[llength $again] > 0} {
            lappend repeats [llength $results] [dict replace $request points $again]
        }
    }
    if {[llength $repeats] > 0} {
        set folders [round [dict values $repeats] $thresholds]
        foreach {position request} $repeats folder $folders {
            set rows [parse_points [tardy::pool::log_text $folder] $folder]
            dict for {index values} $rows {
                if {![settled [dict get $request arc sense] $values]} {
                    tardy::fail "[dict get $request cell] [dict get $request corner] [dict get $request arc pin]: output did not settle at point $index with four times the stop time (deck $folder)"
                }
            }
            set merged [dict merge [lindex $results $position-1] $rows]
            lset results $position-1 $merged
        }
    }

    # Tables per cell and corner
    set folder [tardy::stage_begin tables]
    set vdd [tardy::kit::get vdd]
    set grouped {}
    foreach request $requests rows $results {
        dict with request {}
        lassign [tardy::kit::grid $cell] slews loads
        set tables [tables [dict get $arc sense] $rows [llength $slews] [llength $loads]]
        set capacitance [capacitance $rows [llength $slews] [llength $loads] $vdd]
        dict lappend grouped [list $cell $corner] [dict create pin [dict get $arc pin] output [dict get $arc output] \
            sense [dict get $arc sense] function [dict get $arc function] state $state \
            tables $tables capacitance $capacitance]
    }
    dict for {key entries} $grouped {
        lassign $key cell corner
        lassign [tardy::kit::grid $cell] slews loads
        set pins {}
        foreach entry $entries {
            if {![dict exists $pins [dict get $entry pin]]} {
                dict set pins [dict get $entry pin] [dict get $entry capacitance]
            }
        }
        set data [dict create cell $cell corner $corner slews $slews loads $loads pins $pins arcs $entries]
        tardy::write_file [file join $folder $corner $cell.tcl] "$data\n"
    }
    tardy::stage_end tables
}

# Delay and transition tables in seconds, rows by slew, columns by load
proc tardy::characterise::tables {sense rows slew_count load_count} {
    lassign [edges $sense] first second
    set names [dict create \
        cell_$first 0 ${first}_transition 1 cell_$second 2 ${second}_transition 3]
    set tables {}
    dict for {name column} $names {
        set table {}
        for {set i 0} {$i < $slew_count} {incr i} {
            set row {}
            for {set j 0} {$j < $load_count} {incr j} {
                lappend row [lindex [dict get $rows [expr {$i * $load_count + $j}]] $column]
            }
            lappend table $row
        }
        dict set tables $name $table
    }
    return $tables
}

# Charge over swing at the middle slew and the smallest load
proc tardy::characterise::capacitance {rows slew_count load_count vdd} {
    set index [expr {($slew_count / 2) * $load_count}]
    lassign [lrange [dict get $rows $index] 6 7] rising falling
    return [dict create rise [expr {abs($rising) / $vdd}] fall [expr {abs($falling) / $vdd}]]
}

# Candidate tables of one cell and corner
proc tardy::characterise::load_tables {corner cell} {
    set path [tardy::build tables $corner $cell.tcl]
    set data [tardy::read_file $path]
    foreach key {cell corner slews loads pins arcs} {
        if {[catch {dict exists $data $key} present] || !$present} {
            tardy::fail "$path has no $key"
        }
    }
    return $data
}
