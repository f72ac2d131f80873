# ==========================================================================
# derate.tcl  Stage 5: per-cell derate lines and their direct check
# ==========================================================================

namespace eval tardy::derate {
    # Points whose fresh delay is below this are not covered, because the
    # ratio of two small delays says nothing of the aging
    variable least_delay 10e-12

    # OpenSTA 3.1.0 warns of any factor above this (warning 469), and
    # applies the factor all the same
    variable largest_factor 2.0
}

# ------------------------------------------------------------------
# Ratios
# ------------------------------------------------------------------

# Input edge of a delay table. OpenSTA picks a cell derate by the edge
# of the arc's input, so an inverting arc's falling output takes -rise.
proc tardy::derate::input_edge {arc table} {
    if {[tardy::characterise::enable_arc $arc]} {
        return rise
    }
    set output [string map {cell_ ""} $table]
    switch -- [dict get $arc sense] {
        positive_unate { return $output }
        negative_unate { return [expr {$output eq "rise" ? "fall" : "rise"}] }
        default { tardy::fail "[dict get $arc pin] to [dict get $arc output]: sense [dict get $arc sense] has no input edge" }
    }
}

proc tardy::derate::arc_name {arc} {
    set name "[dict get $arc pin]-[dict get $arc output]"
    if {[dict exists $arc state] && [dict get $arc state] ne ""} {
        append name @[tardy::cells::when_text [dict get $arc state]]
    }
    return $name
}

# Ratios of aged over fresh delay at every grid point of every delay
# table of one cell, as a list of dicts. Points below the least fresh
# delay are returned apart, as not covered.
proc tardy::derate::ratios {fresh aged} {
    variable least_delay
    set cell [dict get $fresh cell]
    set covered {}
    set uncovered {}
    foreach arc [dict get $fresh arcs] {
        set match {}
        foreach other [dict get $aged arcs] {
            if {[arc_name $other] eq [arc_name $arc]} {
                set match $other
            }
        }
        if {$match eq ""} {
            tardy::fail "$cell [arc_name $arc] has no aged tables"
        }
        lassign [tardy::liberty::arc_index $fresh $arc] slews loads
        if {[tardy::liberty::arc_index $aged $match] ne [list $slews $loads]} {
            tardy::fail "$cell [arc_name $arc]: fresh and aged index values differ"
        }
        foreach table {cell_rise cell_fall} {
            set edge [input_edge $arc $table]
            foreach slew $slews fresh_row [dict get $arc tables $table] aged_row [dict get $match tables $table] {
                foreach load $loads fresh_delay $fresh_row aged_delay $aged_row {
                    foreach value [list $fresh_delay $aged_delay] {
                        tardy::measured $value "$cell [arc_name $arc] $table at $slew ns, $load pF"
                    }
                    set point [dict create cell $cell arc [arc_name $arc] pin [dict get $arc pin] table $table edge $edge \
                        slew $slew load $load fresh $fresh_delay aged $aged_delay]
                    if {$fresh_delay < $least_delay} {
                        lappend uncovered $point
                    } else {
                        dict set point ratio [expr {$aged_delay / $fresh_delay}]
                        lappend covered $point
                    }
                }
            }
        }
    }
    return [list $covered $uncovered]
}

# One line per input edge and bound: the largest ratio is the late
# factor and the smallest the early one, each with the point that set it
proc tardy::derate::lines {covered} {
    set lines {}
    foreach point $covered {
        set edge [dict get $point edge]
        set ratio [dict get $point ratio]
        foreach bound {late early} {
            set key [list $edge $bound]
            if {![dict exists $lines $key]} {
                dict set lines $key [dict create factor $ratio point $point least $ratio most $ratio count 0]
            }
            set line [dict get $lines $key]
            if {($bound eq "late" && $ratio > [dict get $line factor]) || ($bound eq "early" && $ratio < [dict get $line factor])} {
                dict set line factor $ratio
                dict set line point $point
            }
            dict set line least [expr {min([dict get $line least], $ratio)}]
            dict set line most [expr {max([dict get $line most], $ratio)}]
            dict incr line count
            dict set lines $key $line
        }
    }
    return $lines
}

proc tardy::derate::factor_text {factor} {
    return [format %.4f $factor]
}

proc tardy::derate::sdc_line {cell edge bound factor} {
    return "set_timing_derate -cell_delay -$bound -$edge [factor_text $factor] \[get_lib_cells */$cell\]"
}

# ------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------

proc tardy::derate::check {corners} {
    foreach {aged fresh} [tardy::configuration::aged_pairs $corners] {
        if {[llength [tardy::characterise::cells_at $aged]] == 0} {
            tardy::fail "derate: no cell has tables at $aged; run the characterise stage"
        }
        foreach cell [tardy::characterise::cells_at $aged] {
            foreach corner [list $fresh $aged] {
                tardy::characterise::load_tables $corner $cell
            }
        }
    }
}

# One derate file for each aged corner of the run, each in a folder of
# its own with its lines and the points that it does not cover
proc tardy::derate::run {corners} {
    set folder [tardy::stage_begin derate]
    foreach {aged fresh} [tardy::configuration::aged_pairs $corners] {
        write_corner [file join $folder $aged] $aged $fresh
    }
    tardy::stage_end derate
}

# Lines of every cell with tables at the aged corner. An arc left out of
# the fresh or the aged library gives no ratio, and is listed in
# left_out.tsv.
proc tardy::derate::write_corner {folder aged fresh} {
    set omitted [tardy::publish::omissions]
    set sdc [list \
        "# derate_lpflow_$aged.sdc: written by tardy-path (tcl/derate.tcl) from the aged ($aged) over fresh ($fresh) delay ratios." \
        "# Read it with the fresh library only. Read with the aged library it counts the ageing twice." \
        "# Setup, hold and pulse width are not derated."]
    set rows [list [join {cell edge bound factor arc table slew_ns load_pf fresh_ps aged_ps least most points} \t]]
    set left [list [join {cell arc table edge slew_ns load_pf fresh_ps aged_ps} \t]]
    set centres [list [join {cell arc pin table edge slew_ns load_pf} \t]]
    set dropped [list [join {cell arc corner reason} \t]]
    foreach cell [tardy::characterise::cells_at $aged] {
        if {[tardy::publish::cell_left_out $omitted $cell $fresh] || [tardy::publish::cell_left_out $omitted $cell $aged]} {
            tardy::say "derate: $cell is left out of a library, so it has no line at $aged"
            lappend dropped [join [list $cell - [expr {[tardy::publish::cell_left_out $omitted $cell $fresh] ? $fresh : $aged}] cell_left_out] \t]
            continue
        }
        set fresh_data [tardy::characterise::load_tables $fresh $cell]
        set aged_data [tardy::characterise::load_tables $aged $cell]
        set kept {}
        foreach arc [dict get $fresh_data arcs] {
            set out ""
            foreach corner [list $fresh $aged] {
                if {[list $cell $corner [dict get $arc pin] [dict get $arc output]] in [dict get $omitted arcs]} {
                    set out $corner
                }
            }
            if {$out ne ""} {
                tardy::say "derate: $cell [arc_name $arc] is left out at $out, so no ratio is taken from it for $aged"
                lappend dropped [join [list $cell [arc_name $arc] $out arc_left_out] \t]
            } else {
                lappend kept [list [dict get $arc pin] [dict get $arc output]]
            }
        }
        dict set fresh_data arcs [lmap arc [dict get $fresh_data arcs] {
            if {[list [dict get $arc pin] [dict get $arc output]] ni $kept} {
                continue
            }
            set arc
        }]
        dict set aged_data arcs [lmap arc [dict get $aged_data arcs] {
            if {[list [dict get $arc pin] [dict get $arc output]] ni $kept} {
                continue
            }
            set arc
        }]
        lassign [ratios $fresh_data $aged_data] covered uncovered
        foreach point $uncovered {
            lappend left [join [list $cell [dict get $point arc] [dict get $point table] [dict get $point edge] \
                [dict get $point slew] [dict get $point load] \
                [format %.3f [expr {[dict get $point fresh] * 1e12}]] [format %.3f [expr {[dict get $point aged] * 1e12}]]] \t]
        }
        dict for {key line} [lines $covered] {
            lassign $key edge bound
            set point [dict get $line point]
            set row [join [list $cell $edge $bound [factor_text [dict get $line factor]] [dict get $point arc] [dict get $point table] \
                [dict get $point slew] [dict get $point load] \
                [format %.3f [expr {[dict get $point fresh] * 1e12}]] [format %.3f [expr {[dict get $point aged] * 1e12}]] \
                [format %.4f [dict get $line least]] [format %.4f [dict get $line most]] [dict get $line count]] \t]
            set text [format "%s -%s -%s %s from %s %s at %s ns, %s pF; covers %.4f to %.4f over %d points" \
                $cell $bound $edge [factor_text [dict get $line factor]] [dict get $point arc] [dict get $point table] \
                [dict get $point slew] [dict get $point load] [dict get $line least] [dict get $line most] [dict get $line count]]
            lappend sdc [sdc_line $cell $edge $bound [dict get $line factor]]
            lappend rows $row
            tardy::say "derate: $aged $text"
        }

        # Centre of the last interval of both axes of every covered table
        set tables {}
        foreach point $covered {
            dict set tables [list [dict get $point arc] [dict get $point table]] $point
        }
        foreach arc [dict get $fresh_data arcs] {
            lassign [tardy::liberty::arc_index $fresh_data $arc] slews loads
            foreach table {cell_rise cell_fall} {
                if {![dict exists $tables [list [arc_name $arc] $table]]} {
                    continue
                }
                set slew [tardy::refine::midpoint [lindex $slews end-1] [lindex $slews end]]
                set load [tardy::refine::midpoint [lindex $loads end-1] [lindex $loads end]]
                lappend centres [join [list $cell [arc_name $arc] [dict get $arc pin] $table [input_edge $arc $table] $slew $load] \t]
            }
        }
        tardy::say "derate: $cell has [llength $covered] covered points at $aged and [llength $uncovered] below [expr {$tardy::derate::least_delay * 1e12}] ps"
    }
    tardy::write_file [file join $folder [file_name $aged]] "[join $sdc \n]\n"
    tardy::write_file [file join $folder lines.tsv] "[join $rows \n]\n"
    tardy::write_file [file join $folder uncovered.tsv] "[join $left \n]\n"
    tardy::write_file [file join $folder centres.tsv] "[join $centres \n]\n"
    tardy::write_file [file join $folder left_out.tsv] "[join $dropped \n]\n"
}

# The derate file is named by the aged corner it stands for and is read
# with the fresh library, beside which it is published
proc tardy::derate::file_name {aged} {
    return derate_lpflow_$aged.sdc
}

proc tardy::derate::published {aged} {
    return [tardy::build lib [tardy::configuration::corner $aged fresh] [file_name $aged]]
}

# ------------------------------------------------------------------
# Direct check
# ------------------------------------------------------------------

# The arc of a cell by its derate name, with the side state of that name
proc tardy::derate::find_arc {cell name} {
    foreach arc [tardy::cells::arcs $cell] {
        foreach state [dict get $arc states] {
            set candidate [dict replace $arc state $state]
            if {[arc_name $candidate] eq $name} {
                return $candidate
            }
        }
    }
    tardy::fail "derate: $cell has no arc $name"
}

# Worst difference between each written factor and the direct ratio at
# the point that set it, and worst amount by which a late factor falls
# below, or an early factor rises above, a direct ratio
proc tardy::derate::setting_error {factor ratio} {
    return [expr {abs($factor - $ratio)}]
}

proc tardy::derate::bound_shortfall {bound factor ratio} {
    switch -- $bound {
        late  { return [expr {max(0.0, $ratio - $factor)}] }
        early { return [expr {max(0.0, $factor - $ratio)}] }
        default { tardy::fail "derate bound must be late or early, not '$bound'" }
    }
}

# Direct delays of single points, fresh and aged, in decks of their own
# under the step rule of the characterisation. requests: list of {cell
# arc slew_ns load_pf}. Returns a dict of {cell arc slew load corner} and
# {table delay}.
proc tardy::derate::direct_delays {requests aged} {
    set fresh [tardy::configuration::corner $aged fresh]
    set thresholds [tardy::characterise::thresholds]
    set runs {}
    set keys {}
    foreach request [lsort -unique $requests] {
        lassign $request cell name slew load
        set arc [find_arc $cell $name]
        foreach corner [list $fresh $aged] {
            lappend runs [dict create cell $cell corner $corner netlist [tardy::netlists::path $corner $cell] \
                arc $arc state [dict get $arc state] kind derate \
                points [list [list 0 [expr {$slew * 1e-9}] [expr {$load * 1e-12}] 1]]]
            lappend keys [list $cell $name $slew $load $corner]
        }
    }
    set delays {}
    foreach run $runs key $keys rows [tardy::characterise::simulate $runs $thresholds] {
        set arc [dict get $run arc]
        set values [dict get $rows 0]
        foreach name [tardy::characterise::table_names [tardy::characterise::measure_sense $arc]] value $values {
            if {[string match cell_* $name]} {
                dict set delays $key $name $value
            }
        }
    }
    return $delays
}

proc tardy::derate::ratio_at {delays cell name slew load table aged} {
    set fresh [tardy::configuration::corner $aged fresh]
    foreach corner [list $fresh $aged] {
        if {![dict exists $delays [list $cell $name $slew $load $corner] $table]} {
            tardy::fail "derate: no direct $table of $cell $name at $slew ns, $load pF on $corner"
        }
    }
    set fresh_delay [dict get $delays [list $cell $name $slew $load $fresh] $table]
    set aged_delay [dict get $delays [list $cell $name $slew $load $aged] $table]
    return [list $fresh_delay $aged_delay]
}

# The bench: every line of each aged corner of the configuration against
# its setting point, and every line as a bound at the last-interval
# centre of each covered table of its edge
proc tardy::derate::bench {options} {
    set pairs [tardy::configuration::aged_pairs [dict get $options corners]]
    if {[llength $pairs] == 0} {
        tardy::fail "derate: configuration [tardy::configuration::current] has no aged corner"
    }
    set figures [dict create derate_lines 0 derate_setting_worst 0.0 derate_centres 0 derate_bound_worst 0.0]
    foreach {aged fresh} $pairs {
        set found [bench_corner $aged $fresh]
        foreach key {derate_lines derate_centres} {
            dict set figures $key [expr {[dict get $figures $key] + [dict get $found $key]}]
        }
        foreach key {derate_setting_worst derate_bound_worst} {
            dict set figures $key [expr {max([dict get $figures $key], [dict get $found $key])}]
        }
    }
    return $figures
}

proc tardy::derate::bench_corner {aged fresh} {
    variable least_delay
    set lines [tardy::read_table [tardy::build derate $aged lines.tsv] \
        {cell edge bound factor arc table slew_ns load_pf fresh_ps aged_ps least most points} lines derate]
    set centres [tardy::read_table [tardy::build derate $aged centres.tsv] \
        {cell arc pin table edge slew_ns load_pf} centres derate]
    if {[llength $lines] == 0} {
        tardy::fail "derate: [tardy::build derate $aged lines.tsv] holds no line"
    }

    set requests {}
    foreach {number fields} $lines {
        lassign $fields cell edge bound factor name table slew load
        tardy::measured $factor "[tardy::build derate $aged lines.tsv] line $number factor"
        lappend requests [list $cell $name $slew $load]
    }
    foreach {number fields} $centres {
        lassign $fields cell name pin table edge slew load
        lappend requests [list $cell $name $slew $load]
    }
    tardy::characterise::reset_repeats
    set delays [direct_delays $requests $aged]
    set repeats $tardy::characterise::repeats
    puts stderr "derate: $aged [llength [lsort -unique $requests]] direct points, [dict get $repeats step] repeated by the step rule, [dict get $repeats settle] by the settle check"

    set setting 0.0
    set shortfall 0.0
    set checked 0
    foreach {number fields} $lines {
        lassign $fields cell edge bound factor name table slew load
        lassign [ratio_at $delays $cell $name $slew $load $table $aged] fresh_delay aged_delay
        if {$fresh_delay < $least_delay} {
            tardy::fail "derate: line $number of $cell sets its factor at a direct fresh delay of [format %.3f [expr {$fresh_delay * 1e12}]] ps"
        }
        set ratio [expr {$aged_delay / $fresh_delay}]
        set setting [expr {max($setting, [setting_error $factor $ratio])}]
        puts stderr [format "derate: %s %s -%s -%s %s, direct %.4f at its setting point" $aged $cell $bound $edge $factor $ratio]
        foreach {- centre} $centres {
            lassign $centre centre_cell centre_name pin centre_table centre_edge centre_slew centre_load
            if {$centre_cell ne $cell || $centre_edge ne $edge} {
                continue
            }
            lassign [ratio_at $delays $cell $centre_name $centre_slew $centre_load $centre_table $aged] fresh_delay aged_delay
            if {$fresh_delay < $least_delay} {
                puts stderr "derate: $cell $centre_name $centre_table at $centre_slew ns, $centre_load pF is not covered"
                continue
            }
            set ratio [expr {$aged_delay / $fresh_delay}]
            set shortfall [expr {max($shortfall, [bound_shortfall $bound $factor $ratio])}]
            incr checked
            puts stderr [format "derate: %s -%s -%s %s against %.4f at %s %s %s ns, %s pF" \
                $cell $bound $edge $factor $ratio $centre_name $centre_table $centre_slew $centre_load]
        }
    }

    # OpenSTA must read the written file with the fresh library
    sta_edges [tardy::build lib $fresh [tardy::publish::library_name $fresh].lib] [published $aged]
    return [dict create derate_lines [expr {[llength $lines] / 2}] derate_setting_worst $setting \
        derate_centres $checked derate_bound_worst $shortfall]
}

# ------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------

# Warning 469 of OpenSTA 3.1.0 says that a factor lies above 2.0, and
# the factor is applied all the same. It is let through only where the
# line it names holds such a factor, because a bound that the ratios
# set must not be cut to keep the reader quiet.
proc tardy::derate::large_factor_notice {warning lines} {
    variable largest_factor
    if {![regexp {^Warning 469: \S+ line (\d+), derating factor greater than} $warning -> number]} {
        return 0
    }
    set line [lindex $lines $number-1]
    if {![regexp {^set_timing_derate -cell_delay -(late|early) -(rise|fall) (\S+) } $line -> bound edge factor]} {
        return 0
    }
    return [expr {[string is double -strict $factor] && $factor > $largest_factor}]
}

# Runs sta/derate_edge.tcl on a library and a derate file. Any warning
# or error fails, and the u1 arcs are returned as a dict of section and
# input edge (rise_from or fall_from) to the u1 delay in library units.
proc tardy::derate::sta_edges {liberty sdc} {
    foreach file [list $liberty $sdc] {
        if {![file readable $file]} {
            tardy::fail "derate: cannot read $file"
        }
    }
    set text [tardy::run_sta [tardy::source_path sta derate_edge.tcl] \
        [list TARDY_LIBERTY [file normalize $liberty] TARDY_SDC [file normalize $sdc]] "derate: $sdc"]
    set lines [split [tardy::read_file $sdc] \n]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(warning|error)} $line] && ![large_factor_notice $line $lines]} {
            tardy::fail "derate: sta reading $sdc with $liberty: [string trim $line]"
        }
    }
    set delays {}
    set section ""
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^tardy_section (\S+)} $line -> section]} {
            set count 0
        } elseif {[regexp {^\s*([-0-9.]+)\s+[-0-9.]+\s+[v^]\s+u1/Y\s} $line -> delay]} {
            dict set delays $section [lindex {rise_from fall_from} $count] [tardy::measured $delay "sta u1 delay"]
            incr count
        }
    }
    foreach section {fresh derated} {
        foreach edge {rise_from fall_from} {
            if {![dict exists $delays $section $edge]} {
                tardy::fail "derate: sta printed no $section u1 delay for $edge in: $text"
            }
        }
    }
    return $delays
}
