# ==========================================================================
# report.tcl  Stage 9: the run report
# ==========================================================================

namespace eval tardy::report {}

# The sign-off report of each configuration in use must be newer than
# every published library, so that a report never quotes an earlier
# build's figures. Returns configuration -> report.
proc tardy::report::signoff_reports {} {
    set libraries [glob -nocomplain [tardy::build lib * *.lib]]
    if {[llength $libraries] == 0} {
        tardy::fail "report: no published Liberty under [tardy::build lib]"
    }
    package require json
    set reports {}
    foreach name [tardy::configuration::in_use] {
        set path [tardy::build signoff $name report.json]
        if {![file exists $path]} {
            tardy::fail "report: $path is missing; run the signoff stage first"
        }
        foreach library $libraries {
            if {[file mtime $library] > [file mtime $path]} {
                tardy::fail "report: $path is older than $library; run the signoff stage again"
            }
        }
        if {[catch {json::json2dict [tardy::read_file $path]} report]} {
            tardy::fail "report: cannot read $path: $report"
        }
        foreach key {verdict checks} {
            if {![dict exists $report $key]} {
                tardy::fail "report: $path has no $key"
            }
        }
        dict set reports $name $report
    }
    return $reports
}

proc tardy::report::table {header rows} {
    set out [list "| [join $header { | }] |" "|[string repeat {---|} [llength $header]]"]
    foreach row $rows {
        lappend out "| [join $row { | }] |"
    }
    return [join $out \n]
}

proc tardy::report::check {} {
    signoff_reports
}

proc tardy::report::run {scenario} {
    set cells [tardy::characterise::cells_with_tables]
    set reports [signoff_reports]
    set pairs [tardy::configuration::aged_pairs [tardy::configuration::union corners]]
    set folder [tardy::stage_begin reports]
    set out {}
    lappend out "# tardy-path run report" ""
    lappend out "Written by tcl/report.tcl from the files of this run under build/." ""

    # Scenario
    lappend out "## 1. Scenario" ""
    lappend out "The shift scenario is user input with no silicon behind it. Every aged figure below follows from it." ""
    set rows {}
    foreach key {shift_mv years exponent cycle_ns slew_ns load toggles calibration_cells} {
        lappend rows [list $key [regsub -all {\s+} [string trim [dict get $scenario $key]] { }]]
    }
    if {[tardy::scenario::bti_shift_mv $scenario] ne ""} {
        lappend rows [list bti_shift_mv [dict get $scenario bti_shift_mv]] \
            [list bti_exponent [format %.6g [tardy::scenario::bti_exponent $scenario]]]
    }
    set probabilities {}
    foreach cell [tardy::stress::stressed] {
        foreach pin [tardy::cells::get $cell inputs] {
            dict set probabilities $pin [format %.6g [tardy::scenario::probability $scenario $pin]]
        }
    }
    lappend rows [list probabilities $probabilities]
    lappend out "The scenario holds these values, with the probability that each input pin is high as the duties take it." "" [table {Key Value} $rows] ""
    if {[tardy::scenario::bti_shift_mv $scenario] ne ""} {
        lappend out "bti_shift_mv, the PMOS bias-temperature shift at end of life, is user input with no silicon behind it, as shift_mv is." ""
    } else {
        lappend out "The scenario gives no bti_shift_mv, so no PMOS is shifted and no tt_aged_bti netlist was written." ""
    }
    lappend out "The calibration of the shift model was written by the shift stage as follows." ""
    lappend out "```" [string trimright [tardy::read_file [tardy::build shift calibration.txt]]] "```" ""

    # Duty ratios and shifts
    lappend out "## 2. Duty ratios and threshold shifts" ""
    lappend out "Each NMOS is listed with its hot-carrier duty ratio over the stated cycle of [dict get $scenario cycle_ns] ns and its assigned shift. PMOS are left fresh at tt_aged." ""
    set rows {}
    set lines [split [string trim [tardy::read_file [tardy::build shift shifts.tsv]]] \n]
    foreach line [lrange $lines 1 end] {
        lassign [split $line \t] cell device model duty shift
        lappend rows [list $cell $device $model [format %.4g $duty] [format %.3f $shift]]
    }
    lappend out [table {Cell Device Model Duty {dVth (mV)}} $rows] ""
    lappend out {*}[pmos_section [tardy::stress::stressed] $scenario]

    # Ranking per arc
    lappend out "## 3. Worst NMOS of each arc" ""
    lappend out "The three NMOS with the largest normalised charge are listed for every stressed pin and edge. The Vgs-Vds trajectories of the same devices are drawn under build/stress/CELL/plots/." ""
    set stressed [lsort [glob -nocomplain -type d [tardy::build stress *]]]
    if {[llength $stressed] == 0} {
        tardy::fail "report: no stressed cell under [tardy::build stress]"
    }
    set rows {}
    foreach cell_folder $stressed {
        set ranks {}
        set ranking [file join $cell_folder ranking.tsv]
        foreach {number fields} [tardy::read_table $ranking {pin edge rank device normalised_charge} ranking stress] {
            lassign $fields pin edge rank device charge
            if {$rank <= 3} {
                dict lappend ranks "$pin $edge" [format "%s %.3g" $device $charge]
            }
        }
        dict for {arc worst} $ranks {
            lappend rows [list [file tail $cell_folder] {*}$arc {*}[lrange [concat $worst {- - -}] 0 2]]
        }
    }
    lappend out [table {Cell Pin Edge First Second Third} $rows] ""

    # Aged against fresh
    lappend out "## 4. How far the timing moves" ""
    lappend out "Each delay table of an aged library is compared with the fresh table of the corner it is aged against at every grid point. The change is aged minus fresh, in ps and in percent of the fresh delay. tt_aged carries the hot-carrier NMOS shifts alone and tt_aged_bti both mechanisms, and each is compared with tt_extracted. The figure of each cell plots the change against the fresh delay of every point at each aged corner, under moves/." ""
    file mkdir [file join $folder moves]
    set rows {}
    set figures {}
    foreach cell $cells {
        set series {}
        foreach {aged fresh} $pairs {
            if {![file exists [tardy::build tables $aged $cell.tcl]]} {
                continue
            }
            lassign [moves $cell $aged $fresh] cell_rows corner_series
            lappend rows {*}$cell_rows
            lappend series {*}$corner_series
        }
        if {[llength $series] > 0} {
            set image [draw_moves [file join $folder moves $cell] $cell $series]
            lappend figures "!\[$cell\](moves/[file tail $image])"
        }
    }
    lappend out "The changes of every arc and table are listed below, by aged corner." "" \
        [table {Cell Arc Table Corner Points {Least (ps)} {Median (ps)} {Largest (ps)} {Least (%)} {Median (%)} {Largest (%)}} $rows] ""
    set beside [beside $rows [dict keys $pairs]]
    if {[llength $beside] > 0} {
        set header {Cell Arc Table}
        foreach aged [dict keys $pairs] {
            lappend header "Median $aged (ps)" "Largest $aged (ps)" "Largest $aged (%)"
        }
        lappend out "The same tables side by side, for the cells with tables at every aged corner." "" [table $header $beside] ""
    }
    lappend out {*}$figures ""

    # Derate lines
    lappend out "## 5. Derate tables" ""
    lappend out "Each aged corner has its own derate file beside the fresh library it is read with (build/lib/tt_extracted/derate_lpflow_CORNER.sdc), one line for each cell, input edge and bound. It is read with the fresh library only, because with the aged library it counts the ageing twice. Each factor is the largest (late) or smallest (early) aged over fresh ratio of the arcs of that input edge, and each line covers the range of ratios given, so one factor is pessimistic for most of its arcs. Setup, hold and pulse width are not derated." ""
    set rows {}
    foreach {aged fresh} $pairs {
        foreach {number fields} [tardy::read_table [tardy::build derate $aged lines.tsv] \
                {cell edge bound factor arc table slew_ns load_pf fresh_ps aged_ps least most points} lines derate] {
            lassign $fields cell edge bound factor arc table slew load fresh_ps aged_ps least most points
            lappend rows [list $aged $cell -$edge -$bound $factor "$arc $table at $slew ns, $load pF" $least $most $points]
        }
    }
    lappend out [table {Corner Cell Edge Bound Factor {Set by} {Least ratio} {Largest ratio} Points} $rows] ""

    # Timed paths
    lappend out "## 6. Timed paths" ""
    lappend out "Each path is timed by OpenSTA from its input to the input pin of its further cell, on both libraries, and simulated by ngspice on its write_path_spice export. The percent column is the error against ngspice, and for the derated rows the excess of the late arrival on the fresh library with the derate file over the arrival on the aged library. The figures come from the paths bench of the sign-off run." ""
    set rows {}
    foreach name [tardy::configuration::in_use] {
        lassign [tardy::paths::libraries [tardy::configuration::get $name corners]] - fresh - aged
        foreach {number fields} [tardy::read_table [tardy::build paths $name paths.tsv] \
                {design library edge pin sta_ps spice_ps percent tables} paths "sign-off (paths bench)"] {
            lassign $fields design library
            set corner [dict get [dict create fresh $fresh aged $aged derated "$fresh derated"] $library]
            lappend rows [list $name $corner {*}$fields]
        }
    }
    lappend out [table {Configuration Corner Design Library Edge Pin {OpenSTA (ps)} {ngspice (ps)} {Percent} Tables} $rows] ""

    # Sign-off
    lappend out "## 7. Sign-off" ""
    lappend out "Only SIGNOFF PASS is signed off. Each configuration of this build was signed off by a run of its own." ""
    dict for {configuration signoff} $reports {
        lappend out "The last sign-off run of $configuration ended in [dict get $signoff verdict]." ""
        set rows {}
        dict for {name check} [dict get $signoff checks] {
            set figures {}
            if {[dict exists $check figures]} {
                dict for {figure value} [dict get $check figures] {
                    if {[dict exists $value value]} {
                        lappend figures "$figure = [format %.3g [dict get $value value]]"
                    }
                }
            }
            lappend rows [list $name [dict get $check status] [join $figures {, }]]
        }
        lappend out "Each check of that run is listed with its status and figures." "" [table {Check Status Figures} $rows] ""
    }

    # Own tables against the kit's, by arc class
    lappend out "## 8. Own tables against the kit's, by arc class" ""
    lappend out "Every entry of the fresh tables is compared with the kit's entry at the same index, from signoff's models/reference.CORNER.csv. The aged corners have no kit table. Each class gets the count of entries, the median and the 90th percentile of the magnitude of its error, and a histogram of the signed error in 2% bins under histograms/." ""
    file mkdir [file join $folder histograms]
    foreach corner {tt_plain tt_extracted} {
        set owner ""
        foreach name [tardy::configuration::in_use] {
            if {$owner eq "" && $corner in [tardy::configuration::get $name corners]} {
                set owner $name
            }
        }
        if {$owner eq ""} {
            tardy::fail "report: no configuration of this build signs off $corner"
        }
        set signoff [dict get $reports $owner]
        set rows {}
        foreach row [tardy::histogram::corner [tardy::build signoff $owner models reference.$corner.csv] $corner [file join $folder histograms]] {
            lassign $row class count median high image
            lappend rows [list $class $count [format %.2f $median] [format %.2f $high] "!\[$class\](histograms/[file tail $image])"]
        }
        lappend out "The classes at $corner are listed below." "" [table {Class Entries {Median (%)} {90th percentile (%)} Histogram} $rows] ""
        set rows {}
        set checked [tardy::histogram::signoff_errors $signoff $corner]
        foreach class $tardy::histogram::classes {
            if {[dict exists $checked $class]} {
                lassign [tardy::histogram::summary [dict get $checked $class]] count median high
                lappend rows [list $class $count [format %.2f $median] [format %.2f $high]]
            }
        }
        lappend out "The tables against ngspice at the points that signoff's arcs check simulated at $corner are listed below, by the same classes." "" \
            [table {Class Points {Median (%)} {90th percentile (%)}} $rows] ""
    }

    # Latch constraints
    lappend out "## 9. Latch constraints" ""
    lappend out "A setup is the smallest lead of D over the closing SLEEP_B at which D to Q is at most the kit's delay degradation slower than with D far ahead, a pulse width the narrowest SLEEP_B pulse at which SLEEP_B to Q is at most that much slower than with a long pulse, and a hold the smallest lag of D at which Q keeps its level and moves from it by no more than 10% of VDD. The written values against the kit's tt tables are listed below by corner and table, as this build's value less the kit's." ""
    set rows {}
    foreach row [constraint_rows [tardy::characterise::cells_with_tables]] {
        lassign $row cell corner table points median largest
        lappend rows [list $cell $corner $table $points [format %.1f [expr {$median * 1e12}]] [format %.1f [expr {$largest * 1e12}]]]
    }
    if {[llength $rows] == 0} {
        lappend out "No latch was characterised in this build." ""
    } else {
        lappend out [table {Cell Corner Table Points {Median difference (ps)} {Largest difference (ps)}} $rows] ""
        set rows {}
        foreach {aged fresh} $pairs {
            foreach row [constraint_ageing [tardy::characterise::cells_with_tables] $aged $fresh] {
                lassign $row cell table fresh_value aged_value
                lappend rows [list $cell $table $aged [format %.2f [expr {$fresh_value * 1e12}]] [format %.2f [expr {$aged_value * 1e12}]] \
                    [format %+.2f [expr {($aged_value - $fresh_value) * 1e12}]]]
            }
        }
        lappend out "The aged against the fresh (tt_extracted) value at the fastest SLEEP_B and D slews is listed below for each aged corner." "" \
            [table {Cell Table Corner {Fresh (ps)} {Aged (ps)} {Change (ps)}} $rows] ""

        # Constraint grid
        set rows {}
        foreach {number fields} [tardy::read_table [tardy::build tables constraint_rounds.tsv] \
                {cell round probes past_bound worst_ratio enable_added data_added} "constraint rounds" characterise] {
            lassign $fields cell round probes past worst enable data
            lappend rows [list $cell $round $probes $past $worst [string map {, {, } - none} $enable] [string map {, {, } - none} $data]]
        }
        lappend out "The constraint grid starts from the kit's index values and is refined as the delay grids are (section 10), on the searched setup, hold and written pulse width of every corner that refines it, except that a value is added where a probe lies past the full bound. Each table is then written on the values of that grid which it needs. The rounds are listed below, and a build that takes its grids from committed samples has none." "" \
            [table {Cell Round Probes {Past the bound} {Worst (of the bound)} {SLEEP_B slews added (ns)} {D slews added (ns)}} $rows] ""
        set rows {}
        foreach {number fields} [tardy::read_table [tardy::build tables constraint_refinement.tsv] \
                {cell corner table probes worst_ratio difference_ps simulated_ps enable_slew_ns data_slew_ns} "constraint refinement" characterise] {
            lassign $fields cell corner table probes worst difference simulated enable data
            lappend rows [list $cell $corner $table $probes $worst $difference $simulated $enable $data]
        }
        lappend out "The worst searched point off the index of each constraint table is listed below, as the table less the searched value. A table past the full bound (1.0) is a miss, and it is left out of that corner's library." "" \
            [table {Cell Corner Table Probes {Worst (of the bound)} {Table less search (ps)} {Search (ps)} {SLEEP_B slew (ns)} {D slew (ns)}} $rows] ""
    }

    # Refinement
    lappend out "## 10. Grid refinement" ""
    lappend out "Each arc's grid starts from the kit's index values and gains up to two values per axis in each of at most three rounds, where a side midpoint or cell centre of any corner lies more than half of 5% or 2 ps from the table. Later rounds probe the new cells inside a cell that held such a probe, and the cells that the third round makes there are probed once more and gain nothing. The rounds of every arc are listed below." ""
    set rows {}
    foreach {number fields} [tardy::read_table [tardy::build tables rounds.tsv] \
            {cell pin output round probes above_half worst_ratio slews_added loads_added} rounds characterise] {
        lassign $fields cell pin output round probes above worst slews loads
        lappend rows [list $cell "$pin-$output" $round $probes $above $worst [string map {, {, } - none} $slews] [string map {, {, } - none} $loads]]
    }
    lappend out [table {Cell Arc Round Probes {Above half} {Worst (of the bound)} {Slews added (ns)} {Loads added (pF)}} $rows] ""
    set rows {}
    foreach {number fields} [tardy::read_table [tardy::build tables refinement.tsv] \
            {cell pin output corner when table probes worst_ratio worst_ps slew_ns load_pf} refinement characterise] {
        lassign $fields cell pin output corner when table probes worst difference slew load
        if {$worst > $tardy::refine::threshold} {
            lappend rows [list $cell "$pin-$output" $corner $table $worst $difference $slew $load]
        }
    }
    if {[llength $rows] == 0} {
        lappend out "No table holds a probe above half the bound." ""
    } else {
        lappend out "The tables that still hold a probe above half the bound are listed below with their worst probe. A table above the full bound (1.0) is a miss, and its arc is left out of that corner's library." "" \
            [table {Cell Arc Corner Table {Worst (of the bound)} {Error (ps)} {Slew (ns)} {Load (pF)}} $rows] ""
    }

    # Left out and not built
    lappend out "## 11. Left out, missed and not built" ""
    lappend out "Every row of signoff/pending is listed with its reason, which gives the measured error of a miss. A cell, arc or corner named here is not in the written library." ""
    set rows {}
    foreach {key reason} [tardy::publish::pending_rows] {
        lappend rows [list "`$key`" $reason]
    }
    lappend out [table {Row Reason} $rows] ""
    set rows {}
    dict for {configuration signoff} $reports {
        dict for {name check} [dict get $signoff checks] {
            if {![dict exists $check items]} {
                continue
            }
            foreach item [dict get $check items] {
                if {[dict exists $item status] && [dict get $item status] ne "pass"} {
                    lappend rows [list $configuration $name [dict get $item name] [dict get $item status] \
                        [expr {[dict exists $item text] ? [dict get $item text] : "-"}]]
                }
            }
        }
    }
    if {[llength $rows] == 0} {
        lappend out "No item of the sign-off runs failed." ""
    } else {
        lappend out "The items that failed in the sign-off runs are listed below with what they measured." "" [table {Configuration Check Item Status Measured} $rows] ""
    }

    tardy::write_file [file join $folder report.md] "[join $out \n]\n"
    tardy::stage_end reports
    tardy::say "report: wrote [tardy::build reports report.md]"
}

# ------------------------------------------------------------------
# Latch constraints
# ------------------------------------------------------------------

# Written constraint tables of a latch by corner, as {kind edge table} with
# the table in seconds, rows by enable slew and a pulse width as one row
proc tardy::report::constraint_tables {tables} {
    if {![dict exists $tables constraints tables]} {
        tardy::fail "report: the latch tables of [dict get $tables cell] at [dict get $tables corner] hold no constraints"
    }
    set found {}
    dict for {kind edges} [dict get $tables constraints tables] {
        dict for {edge table} $edges {
            if {$kind eq "min_pulse_width"} {
                set table [list $table]
            }
            lappend found $kind $edge $table
        }
    }
    return $found
}

# The written constraints of every latch against the kit's, each table as
# {cell corner table points median largest} in seconds, largest by size
# with its sign. The kit's pulse width is its rise_constraint of the
# enable pin, and its other tables lie on the data pin.
proc tardy::report::constraint_rows {cells} {
    set rows {}
    foreach cell $cells {
        if {![dict exists [tardy::cells::get $cell] latch]} {
            continue
        }
        set arcs [tardy::cells::latch_arcs $cell]
        set data [dict get [lindex $arcs 0] pin]
        set enable [dict get [lindex $arcs 1] pin]
        foreach corner [tardy::configuration::union corners] {
            if {![file exists [tardy::build tables $corner $cell.tcl]]} {
                continue
            }
            set tables [tardy::characterise::load_tables $corner $cell]
            foreach {kind edge table} [constraint_tables $tables] {
                set pin [expr {$kind eq "min_pulse_width" ? $enable : $data}]
                lassign [tardy::kit::constraint_table $cell $pin $enable $kind ${edge}_constraint] kit_related kit_constrained kit

                # The kit's grid points of the refined table
                set found [dict get $tables constraints]
                if {$kind eq "min_pulse_width"} {
                    set row [dict get $found tables min_pulse_width rise]
                    lassign [tardy::constraint::table_index $found min_pulse_width rise] own_related
                    set table [list [lmap value $kit_related {
                        set i [lsearch -exact -real $own_related $value]
                        if {$i < 0} {
                            tardy::fail "report: $cell min_pulse_width at $corner has no index value at $value ns"
                        }
                        lindex $row $i
                    }]]
                } else {
                    set table [tardy::constraint::at_values $found $kind $edge $kit_related $kit_constrained]
                }
                set differences {}
                foreach row $table kit_row $kit {
                    foreach value $row kit_value $kit_row {
                        if {$value eq "" || $kit_value eq ""} {
                            tardy::fail "report: $cell $kind $edge at $corner does not fit the kit's table"
                        }
                        lappend differences [expr {$value - $kit_value * 1e-9}]
                    }
                }
                set sorted [lsort -real $differences]
                set count [llength $sorted]
                set median [expr {$count % 2 ? [lindex $sorted [expr {$count / 2}]] \
                    : ([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
                set largest [lindex $sorted 0]
                if {abs([lindex $sorted end]) > abs($largest)} {
                    set largest [lindex $sorted end]
                }
                lappend rows [list $cell $corner "$kind ${edge}_constraint" $count $median $largest]
            }
        }
    }
    return $rows
}

# Each constraint of every latch with tables at the aged corner at its
# first grid point, fresh and aged, as {cell table fresh aged}
proc tardy::report::constraint_ageing {cells {aged_corner tt_aged} {fresh_corner tt_extracted}} {
    set rows {}
    foreach cell $cells {
        if {![dict exists [tardy::cells::get $cell] latch] || ![file exists [tardy::build tables $aged_corner $cell.tcl]]} {
            continue
        }
        set fresh [constraint_tables [tardy::characterise::load_tables $fresh_corner $cell]]
        set aged {}
        foreach {kind edge table} [constraint_tables [tardy::characterise::load_tables $aged_corner $cell]] {
            dict set aged [list $kind $edge] $table
        }
        foreach {kind edge table} $fresh {
            if {![dict exists $aged [list $kind $edge]]} {
                tardy::fail "report: $cell has $kind $edge at $fresh_corner and not at $aged_corner"
            }
            lappend rows [list $cell "$kind ${edge}_constraint" [lindex $table 0 0] [lindex [dict get $aged [list $kind $edge]] 0 0]]
        }
    }
    return $rows
}

# ------------------------------------------------------------------
# Aged against fresh
# ------------------------------------------------------------------

# Rows of the changes of one cell, and the figure series of its points
proc tardy::report::moves {cell {aged_corner tt_aged} {fresh_corner tt_extracted}} {
    set fresh [tardy::characterise::load_tables $fresh_corner $cell]
    set aged [tardy::characterise::load_tables $aged_corner $cell]
    set rows {}
    set series {}
    foreach arc [dict get $fresh arcs] {
        set match ""
        foreach other [dict get $aged arcs] {
            if {[tardy::derate::arc_name $other] eq [tardy::derate::arc_name $arc]} {
                set match $other
            }
        }
        if {$match eq ""} {
            tardy::fail "report: $cell [tardy::derate::arc_name $arc] has no aged tables"
        }
        foreach table {cell_rise cell_fall} {
            set changes {}
            set shares {}
            set points {}
            foreach fresh_row [dict get $arc tables $table] aged_row [dict get $match tables $table] {
                if {[llength $fresh_row] != [llength $aged_row]} {
                    tardy::fail "report: $cell [tardy::derate::arc_name $arc] $table rows differ in length"
                }
                foreach before $fresh_row after $aged_row {
                    set change [expr {($after - $before) * 1e12}]
                    lappend changes $change
                    lappend shares [expr {100.0 * ($after - $before) / $before}]
                    lappend points [expr {$before * 1e12}] $change
                }
            }
            set ps [list [tcl::mathfunc::min {*}$changes] [tardy::histogram::percentile $changes 50] [tcl::mathfunc::max {*}$changes]]
            set pct [list [tcl::mathfunc::min {*}$shares] [tardy::histogram::percentile $shares 50] [tcl::mathfunc::max {*}$shares]]
            lappend rows [list $cell [tardy::derate::arc_name $arc] $table $aged_corner [llength $changes] \
                {*}[lmap value $ps {format %.2f $value}] {*}[lmap value $pct {format %.2f $value}]]
            lappend series "$aged_corner [tardy::derate::arc_name $arc] $table" $points
        }
    }
    return [list $rows $series]
}

# Rows of the moves table joined by cell, arc and table, with the median
# and largest change at each aged corner, for the tables that every aged
# corner has
proc tardy::report::beside {rows corners} {
    set found {}
    set order {}
    foreach row $rows {
        lassign $row cell arc table corner points least median largest least_pct median_pct largest_pct
        set key [list $cell $arc $table]
        if {$key ni $order} {
            lappend order $key
        }
        dict set found $key $corner [list $median $largest $largest_pct]
    }
    set joined {}
    foreach key $order {
        set row $key
        foreach corner $corners {
            if {![dict exists $found $key $corner]} {
                set row ""
                break
            }
            lappend row {*}[dict get $found $key $corner]
        }
        if {$row ne ""} {
            lappend joined $row
        }
    }
    return $joined
}

proc tardy::report::draw_moves {base cell series} {
    set lines [list "# [file tail $base].gp  Aged minus fresh delay from tcl/report.tcl"]
    set plots {}
    set index 0
    foreach {label points} $series {
        incr index
        lappend lines {*}[tardy::plot::data_block points$index $points %.3f]
        lappend plots "\$points$index using 1:2 with points pt 7 ps 0.6 title [tardy::plot::quote $label]"
    }
    lappend lines \
        "set terminal pngcairo size 720,460 font 'sans,10' noenhanced" \
        "set output [tardy::plot::quote [file tail $base].png]" \
        "set title [tardy::plot::quote "$cell, aged minus fresh delay at every grid point"]" \
        "set xlabel 'fresh delay (ps)'" \
        "set ylabel 'aged minus fresh (ps)'" \
        "set logscale x" \
        "set grid" \
        "set key top left box opaque" \
        "plot [join $plots {, }]"
    return [tardy::plot::render $base $lines]
}

# Every PMOS with its bias-temperature duty and the shift that the
# tt_aged_bti netlists carry
proc tardy::report::pmos_section {cells scenario} {
    set out {}
    if {[tardy::scenario::bti_shift_mv $scenario] eq ""} {
        lappend out "No PMOS is shifted, because the scenario gives no bti_shift_mv." ""
        return $out
    }
    if {[llength $cells] == 0} {
        tardy::fail "report: no stressed cell under [tardy::build stress], so no PMOS duty can be listed"
    }
    set shifts {}
    foreach {number fields} [tardy::read_table [tardy::build shift shifts_bti.tsv] {cell device model duty dvth_mv} shift shift] {
        lassign $fields cell device model duty shift
        dict set shifts $cell $device $shift
    }
    set rows {}
    foreach cell $cells {
        dict for {device entry} [tardy::bti::read_duties $cell] {
            if {![dict exists $shifts $cell $device]} {
                tardy::fail "report: shifts_bti.tsv has no shift of $cell $device"
            }
            lappend rows [list $cell $device [dict get $entry model] [format %.4f [dict get $entry vth]] \
                [format %.4g [dict get $entry duty]] [format %.3f [dict get $shifts $cell $device]]]
        }
    }
    lappend out "Each PMOS is listed with its bias-temperature duty, the share of time with Vsg above its |Vth| over the states of its cell weighted by the scenario's probabilities, and the shift that the tt_aged_bti netlists place on it together with the NMOS shifts above." ""
    lappend out [table {Cell Device Model {abs(Vth) (V)} Duty {dVth (mV)}} $rows] ""
    return $out
}
