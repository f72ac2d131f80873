# ==========================================================================
# report.tcl  Stage 9: the run report
# ==========================================================================

namespace eval tardy::report {}

# The sign-off report must be newer than every published library, so that
# a report never quotes an earlier build's figures.
proc tardy::report::signoff_report {} {
    set path [tardy::build signoff lpflow report.json]
    if {![file exists $path]} {
        tardy::fail "report: $path is missing; run the signoff stage first"
    }
    set libraries [glob -nocomplain [tardy::build lib * *.lib]]
    if {[llength $libraries] == 0} {
        tardy::fail "report: no published Liberty under [tardy::build lib]"
    }
    foreach library $libraries {
        if {[file mtime $library] > [file mtime $path]} {
            tardy::fail "report: $path is older than $library; run the signoff stage again"
        }
    }
    package require json
    if {[catch {json::json2dict [tardy::read_file $path]} report]} {
        tardy::fail "report: cannot read $path: $report"
    }
    foreach key {verdict checks} {
        if {![dict exists $report $key]} {
            tardy::fail "report: $path has no $key"
        }
    }
    return $report
}

proc tardy::report::table {header rows} {
    set out [list "| [join $header { | }] |" "|[string repeat {---|} [llength $header]]"]
    foreach row $rows {
        lappend out "| [join $row { | }] |"
    }
    return [join $out \n]
}

proc tardy::report::run {cells scenario} {
    set signoff [signoff_report]
    set folder [tardy::stage_begin reports]
    set out {}
    lappend out "# tardy-path run report" ""
    lappend out "Written by tcl/report.tcl from the files of this run under build/." ""

    # Scenario
    lappend out "## 1. Scenario" ""
    lappend out "The shift scenario [file tail [dict get $scenario path]] is user input with no silicon behind it. Every aged figure below follows from it." ""
    set rows {}
    foreach key {shift_mv years exponent cycle_ns slew_ns load toggles calibration_cells} {
        lappend rows [list $key [dict get $scenario $key]]
    }
    lappend out "The scenario holds these values." "" [table {Key Value} $rows] ""
    lappend out "The calibration of the shift model was written by the shift stage as follows." ""
    lappend out "```" [string trimright [tardy::read_file [tardy::build shift calibration.txt]]] "```" ""

    # Duty ratios and shifts
    lappend out "## 2. Duty ratios and threshold shifts" ""
    lappend out "Each NMOS is listed with its hot-carrier duty ratio over the stated cycle of [dict get $scenario cycle_ns] ns and its assigned shift. PMOS are left fresh." ""
    set rows {}
    set lines [split [string trim [tardy::read_file [tardy::build shift shifts.tsv]]] \n]
    foreach line [lrange $lines 1 end] {
        lassign [split $line \t] cell device model duty shift
        lappend rows [list $cell $device $model [format %.4g $duty] [format %.3f $shift]]
    }
    lappend out [table {Cell Device Model Duty {dVth (mV)}} $rows] ""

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

    # Sign-off
    lappend out "## 4. Sign-off" ""
    lappend out "The last sign-off run ended in SIGNOFF [dict get $signoff verdict]. Only SIGNOFF PASS is signed off." ""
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

    # Own tables against the kit's, by arc class
    lappend out "## 5. Own tables against the kit's, by arc class" ""
    lappend out "Every entry of the fresh tables is compared with the kit's entry at the same index, from signoff's models/reference.CORNER.csv. The aged corner has no kit table. Each class gets the count of entries, the median and the 90th percentile of the magnitude of its error, and a histogram of the signed error in 2% bins under histograms/." ""
    file mkdir [file join $folder histograms]
    foreach corner {tt_plain tt_extracted} {
        set rows {}
        foreach row [tardy::histogram::corner [tardy::build signoff lpflow models reference.$corner.csv] $corner [file join $folder histograms]] {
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

    # Left out and not built
    lappend out "## 6. Left out, missed and not built" ""
    lappend out "Every row of signoff/pending is listed. A cell, arc or corner named here is not in the written library." ""
    set rows {}
    foreach {key reason} [tardy::publish::pending_rows] {
        lappend rows [list "`$key`" $reason]
    }
    lappend out [table {Row Reason} $rows] ""

    tardy::write_file [file join $folder report.md] "[join $out \n]\n"
    tardy::stage_end reports
    tardy::say "report: wrote [tardy::build reports report.md]"
}
