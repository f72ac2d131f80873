# ==========================================================================
# rerun.test  Checks before clearing, one-cell reruns and stage outputs
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set cells [tardy::cells::names]
set inverter sky130_fd_sc_hd__lpflow_clkinvkapwr_2
set corners {tt_plain tt_extracted tt_aged}
set scenario [tardy::scenario::load [tardy::source_path scenarios eol_10y.tcl]]

# ------------------------------------------------------------------
# Nothing is deleted before the checks
# ------------------------------------------------------------------

test rerun-args-1 {an unknown cell is named and the finished build stays whole} -setup {
    set folder [fake_build rerun-args-1]
    set before [snapshot $folder]
} -body {
    lassign [tardy_command $folder netlists -cells nokit] code text
    list $code [string match "*unknown cell 'nokit'*" $text] [expr {[snapshot $folder] eq $before}] [partial_folders $folder]
} -result {1 1 1 {}}

test rerun-args-2 {a garbled scenario is named and the finished build stays whole} -setup {
    set folder [fake_build rerun-args-2]
    set before [snapshot $folder]
} -body {
    lassign [tardy_command $folder stress -scenario [case_path scenario_exponent_hex.tcl]] code text
    list $code [string match "*key 'exponent' must be a finite decimal number above zero, not '0x10'*" $text] \
        [expr {[snapshot $folder] eq $before}] [partial_folders $folder]
} -result {1 1 1 {}}

test rerun-args-3 {a bad job count is named and the finished build stays whole} -setup {
    set folder [fake_build rerun-args-3]
    set before [snapshot $folder]
} -body {
    lassign [tardy_command $folder -env {TARDY_JOBS abc} characterise] code text
    list $code [string match "*TARDY_JOBS must be a whole number of at least 1, not 'abc'*" $text] \
        [expr {[snapshot $folder] eq $before}]
} -result {1 1 1}

test rerun-args-5 {an unknown configuration is named and the finished build stays whole} -setup {
    set folder [fake_build rerun-args-5]
    set before [snapshot $folder]
} -body {
    lassign [tardy_command $folder derate -configuration noconfig] code text
    list $code [string match "*unknown configuration 'noconfig'; signoff/configurations.tcl names lpflow, lpflow_ci*" $text] \
        [expr {[snapshot $folder] eq $before}] [partial_folders $folder]
} -result {1 1 1 {}}

test rerun-args-4 {an unknown stage, bench, option or last stage is named} -setup {
    set folder [scratch_build rerun-args-4]
} -body {
    set found {}
    foreach {words expected} {
        {nosuchstage}              {*unknown stage 'nosuchstage'*}
        {bench nosuchbench}        {*unknown bench 'nosuchbench'*}
        {stress -cell X}           {*unknown option '-cell'*}
        {run -to nosuchstage}      {*unknown stage 'nosuchstage' after -to*}
        {netlists -cells}          {*option -cells needs a value*}
        {stress -to report}        {*unknown option '-to'*}
    } {
        lassign [tardy_command $folder {*}$words] code text
        lappend found $code [string match $expected $text]
    }
    set found
} -result {2 1 2 1 2 1 2 1 2 1 2 1}

test rerun-args-5 {an unknown stressed cell is named, not a missing netlist} -setup {
    set folder [scratch_build rerun-args-5]
} -body {
    lassign [tardy_command $folder stress -cells nokit -stressed nokit] code text
    list $code [string match "*-cells: unknown cell 'nokit'*" $text] [string match "*netlist*" $text]
} -result {1 1 0}

test rerun-args-6 {a cell named twice or an empty list fails} -body {
    list [catch {tardy::check_cells [list $inverter $inverter] -cells} one] $one \
         [catch {tardy::check_cells {} -stressed} two] $two
} -result [list 1 "-cells names $inverter twice" 1 "-stressed names no cell"]

test rerun-partial-1 {a stage that stops after it began leaves the last build as it was} -setup {
    set folder [fake_build rerun-partial-1]
    set before [snapshot $folder]
} -body {
    lassign [tardy_command $folder derate] code text
    list $code [expr {[snapshot $folder] eq $before}] [partial_folders $folder]
} -result {1 1 {}}

# ------------------------------------------------------------------
# One-cell reruns
# ------------------------------------------------------------------

test rerun-keep-1 {a stage begun on one cell keeps the other cells' files} -setup {
    set folder [fake_build rerun-keep-1]
} -body {
    set partial [tardy::stage_begin tables [list $inverter]]
    set kept [lsort [glob -tails -directory [file join $partial tt_aged] *.tcl]]
    tardy::write_file [file join $partial tt_aged $inverter.tcl] "new\n"
    tardy::stage_end tables
    list [llength $kept] [expr {"$inverter.tcl" in $kept}] \
        [llength [glob -directory [file join $folder tables tt_aged] *.tcl]] \
        [tardy::read_file [file join $folder tables tt_aged $inverter.tcl]]
} -result [list 5 0 6 "new\n"]

test rerun-clear-1 {a finished stage clears the later files of its cells and every later whole output} -setup {
    set folder [fake_build rerun-clear-1]
} -body {
    tardy::clear_after netlists [list $inverter]
    set other sky130_fd_sc_hd__lpflow_inputiso0p_1
    list [file exists [file join $folder stress $inverter]] [file exists [file join $folder stress $other duty.tsv]] \
        [file exists [file join $folder netlists tt_aged $inverter.spice]] [file exists [file join $folder netlists tt_aged $other.spice]] \
        [file exists [file join $folder tables tt_plain $inverter.tcl]] [file exists [file join $folder tables tt_plain $other.tcl]] \
        [file exists [file join $folder tables cells $inverter.tcl]] \
        [file exists [file join $folder shift]] [file exists [file join $folder derate]] \
        [file exists [file join $folder lib]] [file exists [file join $folder reports]] \
        [file exists [file join $folder netlists tt_plain $inverter.spice]] \
        [file exists [file join $folder paths]] [file exists [file join $folder stress reference.tsv]]
} -result {0 1 0 1 0 1 0 0 0 0 0 1 0 0}

# The stage on one cell, with its simulation replaced by a made-up one
test rerun-characterise-1 {characterising one cell keeps the other five cells' tables} -setup {
    set folder [fake_build rerun-characterise-1]
    set saved [list [info args tardy::characterise::refine_all] [info body tardy::characterise::refine_all]]
    proc tardy::characterise::refine_all {cells corners thresholds} {
        set groups {}
        set members {}
        foreach cell $cells {
            lassign [tardy::kit::grid $cell] slews loads
            foreach arc [tardy::cells::arcs $cell] {
                set state [tardy::refine::start $slews $loads]
                set points [tardy::refine::needed $state {}]
                set values {}
                foreach point $points {
                    lassign $point slew load
                    set delay [expr {(20 + 30 * $slew + 2000 * $load) * 1e-12}]
                    dict set values $point [list $delay $delay $delay $delay 1.8 0 -1e-15 1e-15]
                }
                set indices {}
                foreach corner $corners {
                    lappend indices [llength $members]
                    lappend members [dict create cell $cell corner $corner netlist - arc $arc state [lindex [dict get $arc states] 0] values $values]
                }
                set worst [tardy::characterise::worst_ratios [list [list [tardy::characterise::measure_sense $arc] $values x]] $slews $loads \
                    [tardy::refine::grid_cells $slews $loads]]
                dict set groups [list $cell [dict get $arc pin] [dict get $arc output]] \
                    [dict create refine [tardy::refine::advance $state $worst] members $indices kit [list $slews $loads]]
            }
        }
        return [dict create groups $groups members $members]
    }
} -body {
    set others [lmap cell $cells {if {$cell eq $inverter} continue; tardy::read_file [file join $folder tables tt_aged $cell.tcl]}]
    tardy::characterise::run [list $inverter] $corners
    set written [tardy::characterise::load_tables tt_aged $inverter]
    list [expr {$others eq [lmap cell $cells {if {$cell eq $inverter} continue; tardy::read_file [file join $folder tables tt_aged $cell.tcl]}]}] \
        [llength [tardy::characterise::cells_with_tables]] [dict get $written cell] \
        [llength [lsearch -all [split [tardy::read_file [file join $folder tables rounds.tsv]] \n] $inverter\t*]]
} -cleanup {
    proc tardy::characterise::refine_all {*}$saved
} -result [list 1 6 $inverter 1]

test rerun-netlists-1 {a one-cell netlist run keeps the other cells and clears the later files of its own} -setup {
    set folder [fake_build rerun-netlists-1]
    set other sky130_fd_sc_hd__lpflow_isobufsrc_4
    set kept [tardy::read_file [file join $folder netlists tt_extracted $other.spice]]
} -body {
    lassign [tardy_command $folder netlists -cells $inverter -stressed $inverter] code text
    list $code [string equal $kept [tardy::read_file [file join $folder netlists tt_extracted $other.spice]]] \
        [regexp {\nC\S* } [tardy::read_file [file join $folder netlists tt_extracted $inverter.spice]]] \
        [file exists [file join $folder stress $inverter]] [file exists [file join $folder stress $other duty.tsv]] \
        [llength [glob -directory [file join $folder tables tt_aged] *.tcl]] [file exists [file join $folder lib]]
} -result {0 1 1 0 1 5 0}

test rerun-stress-1 {stressing one cell keeps the others, so the shift stage that follows calibrates on all six} -setup {
    set folder [fake_build rerun-stress-1]
    set other sky130_fd_sc_hd__lpflow_inputisolatch_1
    set kept [tardy::read_file [file join $folder stress $other duty.tsv]]
} -body {
    lassign [tardy_command $folder stress -cells $inverter -stressed $inverter] stress_code stress_text
    lassign [tardy_command $folder shift] shift_code shift_text
    set aged {}
    foreach row [lrange [split [string trim [tardy::read_file [file join $folder shift shifts.tsv]]] \n] 1 end] {
        dict set aged [lindex [split $row \t] 0] 1
    }
    list $stress_code $shift_code [string equal $kept [tardy::read_file [file join $folder stress $other duty.tsv]]] \
        [llength [dict keys $aged]] [file exists [file join $folder stress $inverter A.recording]]
} -result {0 0 1 6 1}

test rerun-shift-1 {a cell stressed with other stress keys fails the shift check with the key named} -setup {
    set folder [fake_build rerun-shift-1]
    set other sky130_fd_sc_hd__lpflow_inputiso1p_1
    tardy::write_file [file join $folder stress $other scenario.tcl] "[dict replace [tardy::stress::stamp $scenario] slew_ns 0.2]\n"
    set before [snapshot $folder]
} -body {
    lassign [tardy_command $folder shift] code text
    list $code [string match "*stress of $other was run with slew_ns '0.2', and scenario eol_10y.tcl gives '0.1'*" $text] \
        [expr {[snapshot $folder] eq $before}]
} -result {1 1 1}

test rerun-shift-2 {a cell with no stress record or a garbled one fails} -setup {
    set folder [fake_build rerun-shift-2]
    set other sky130_fd_sc_hd__lpflow_inputiso1p_1
} -body {
    file delete [file join $folder stress $other scenario.tcl]
    set one [catch {tardy::stress::check_stamp $other $scenario} first]
    tardy::write_file [file join $folder stress $other scenario.tcl] "cycle_ns \{10\n"
    set two [catch {tardy::stress::check_stamp $other $scenario} second]
    list $one [string match "*has no */scenario.tcl; stress it again" $first] $two [string match "*is garbled*" $second]
} -result {1 1 1 1}

test rerun-shift-4 {stress keys compare as numbers and as pin counts in any order} -body {
    list [tardy::stress::same_value 10 10.0] [tardy::stress::same_value 0.1 0.10001] [tardy::stress::same_value kit4 kit4] \
        [tardy::stress::same_value kit4 kit5] [tardy::stress::same_value {default 1 SLEEP 0} {SLEEP 0.0 default 1}] \
        [tardy::stress::same_value {default 1 SLEEP 0} {default 1 SLEEP 1}] [tardy::stress::same_value {default 1} {default 1 SLEEP 0}]
} -result {1 0 1 0 1 0 0}

test rerun-shift-3 {a scenario calibrated on one cell ages every stressed cell with its A} -setup {
    set folder [fake_build rerun-shift-3]
} -body {
    set one [tardy::scenario::load [tardy::source_path scenarios eol_10y_clkinvkapwr_2.tcl]]
    set aged [tardy::shift::cells [list $inverter] $one]
    list [llength $aged] [dict get $one calibration_cells]
} -result [list 6 $inverter]

# ------------------------------------------------------------------
# Reruns with equal and changed results
# ------------------------------------------------------------------

# Made-up files of the stages after stress for one cell, and whole
# outputs of the stages after it
proc later_files {folder cell} {
    global corners
    tardy::write_file [file join $folder netlists tt_aged $cell.spice] "* made-up aged\n"
    foreach corner $corners {
        tardy::write_file [file join $folder tables $corner $cell.tcl] "cell $cell corner $corner made-up\n"
    }
    tardy::write_file [file join $folder tables cells $cell.tcl] "rounds {} left {} searches {} constraint_rounds {} constraint_left {}\n"
    tardy::characterise::write_summaries [file join $folder tables]
    tardy::write_file [file join $folder shift shifts.tsv] "cell\tdevice\tmodel\tduty\tdvth_mv\n"
    tardy::write_file [file join $folder derate derate_lpflow_tt_aged.sdc] "# made-up\n"
    tardy::write_file [file join $folder lib tt_extracted tardy_lpflow_tt_extracted.lib] "library (made_up) {\n}\n"
}

test rerun-equal-1 {a stress rerun with equal results keeps every later file byte for byte} -setup {
    set folder [fake_build rerun-equal-1 [list $inverter]]
    set one [tardy::source_path scenarios eol_10y_clkinvkapwr_2.tcl]
    lassign [tardy_command $folder stress -cells $inverter -stressed $inverter -scenario $one] first
    later_files $folder $inverter
    set before [snapshot $folder]
} -body {
    lassign [tardy_command $folder stress -cells $inverter -stressed $inverter -scenario $one] code text
    list $first $code [expr {[snapshot $folder] eq $before}] [partial_folders $folder]
} -result {0 0 1 {}}

# The stress stage on two cells, of which the build holds the stress of
# one as the stage writes it and of the other made up, so only the
# made-up one changes
proc two_cell_rerun {name changed order} {
    global cells
    set folder [fake_build $name]
    lassign [tardy_command $folder stress -cells $order -stressed $order] first
    foreach cell $order {
        later_files $folder $cell
    }
    tardy::write_file [file join $folder stress $changed duty.tsv] "made-up\n"
    set before [snapshot $folder]
    lassign [tardy_command $folder stress -cells $order -stressed $order] code text
    set after [snapshot $folder]

    # Files of the kept cell and of the four cells not named, against
    # the later files of the changed cell
    set same 1
    set cleared 1
    foreach {file text} $before {
        set owner ""
        foreach cell $cells {
            if {[string first $cell $file] >= 0} {
                set owner $cell
            }
        }
        if {$owner eq $changed} {
            if {[string match stress/* $file] || [string match netlists/tt_plain/* $file] || [string match netlists/tt_extracted/* $file]} {
                continue
            }
            if {[dict exists $after $file]} {
                set cleared 0
            }
        } elseif {$owner ne "" && (![dict exists $after $file] || [dict get $after $file] ne $text)} {
            set same 0
        }
    }
    list $first $code $same $cleared [file exists [file join $folder lib]] [file exists [file join $folder derate]]
}

test rerun-equal-2 {a changed stress clears only that cell's later files, with the cells in one order} -body {
    two_cell_rerun rerun-equal-2 sky130_fd_sc_hd__lpflow_inputiso0p_1 [list $inverter sky130_fd_sc_hd__lpflow_inputiso0p_1]
} -result {0 0 1 1 0 0}

test rerun-equal-3 {a changed stress clears only that cell's later files, with the cells in the other order} -body {
    two_cell_rerun rerun-equal-3 $inverter [list sky130_fd_sc_hd__lpflow_inputiso0p_1 $inverter]
} -result {0 0 1 1 0 0}

test rerun-equal-4 {an output that came out as it was keeps its old files and times} -setup {
    set folder [fake_build rerun-equal-4]
    set path [file join $folder lib tt_extracted tardy_lpflow_tt_extracted.lib]
    file mtime $path 1000000000
    tardy::replaced
} -body {
    set partial [tardy::stage_begin lib]
    tardy::write_file [file join $partial tt_extracted tardy_lpflow_tt_extracted.lib] [tardy::read_file $path]
    set kept [tardy::stage_end lib]
    set partial [tardy::stage_begin lib]
    tardy::write_file [file join $partial tt_extracted tardy_lpflow_tt_extracted.lib] "library (other) {\n}\n"
    set replaced [tardy::stage_end lib]
    list $kept [expr {$replaced && [file mtime $path] > 1000000000}] [tardy::replaced] [partial_folders $folder]
} -result {0 1 lib {}}

test rerun-equal-5 {a stage stopped between its two renames gets its last output back} -setup {
    set folder [fake_build rerun-equal-5]
    file rename [file join $folder lib] [file join $folder lib.old]
} -body {
    set partial [tardy::stage_begin lib]
    list [file exists [file join $folder lib tt_extracted tardy_lpflow_tt_extracted.lib]] [file exists [file join $folder lib.old]]
} -cleanup {
    tardy::discard_partial publish
} -result {1 0}

# ------------------------------------------------------------------
# Everything checked before the first stage writes
# ------------------------------------------------------------------

test rerun-calibration-1 {a calibration cell that the run does not stress stops it before it writes} -setup {
    set folder [fake_build rerun-calibration-1 [list $inverter]]
    set before [snapshot $folder]
} -body {
    lassign [tardy_command $folder run -to publish -cells $inverter -stressed $inverter] code text
    list $code [string match "*scenario key 'calibration_cells' names sky130_fd_sc_hd__lpflow_inputiso0p_1, which this run does not stress*" $text] \
        [expr {[snapshot $folder] eq $before}] [partial_folders $folder] [string match "*netlists:*" $text]
} -result {1 1 1 {} 0}

test rerun-calibration-2 {a cell left stressed with other stress keys stops a run before it writes} -setup {
    set folder [fake_build rerun-calibration-2]
    set other sky130_fd_sc_hd__lpflow_inputiso1p_1
    tardy::write_file [file join $folder stress $other scenario.tcl] "[dict replace [tardy::stress::stamp $scenario] cycle_ns 20]\n"
    set before [snapshot $folder]
} -body {
    lassign [tardy_command $folder run -to shift -cells $inverter -stressed $inverter] code text
    list $code [string match "*stress of $other was run with cycle_ns '20'*" $text] [expr {[snapshot $folder] eq $before}]
} -result {1 1 1}

test rerun-build-1 {extraction writes under the moved build and the project's build is left alone} -setup {
    set folder [fake_build rerun-build-1]
    set own [tardy::source_path build extracted $inverter.spice]
    set was [expr {[file exists $own] ? [file mtime $own] : "none"}]
} -body {
    lassign [tardy_command $folder netlists -cells $inverter -stressed $inverter] code text
    list $code [file exists [file join $folder extracted $inverter.spice]] \
        [expr {([file exists $own] ? [file mtime $own] : "none") eq $was}]
} -result {0 1 1}

test rerun-build-2 {the signoff stage refuses a moved build, and so does a run that would reach it} -setup {
    set folder [fake_build rerun-build-2]
    set before [snapshot $folder]
} -body {
    lassign [tardy_command $folder signoff] one first
    lassign [tardy_command $folder run -cells $inverter -stressed $inverter] two second
    list $one [string match "*cannot run on the build that TARDY_BUILD moves to $folder*" $first] \
        $two [string match "*cannot run on the build that TARDY_BUILD moves to $folder*" $second] [expr {[snapshot $folder] eq $before}]
} -result {1 1 1 1 1}

test rerun-scenario-1 {an infinite or too large shift and a toggles pin of no cell stop the stage before it writes} -setup {
    set folder [fake_build rerun-scenario-1]
    set before [snapshot $folder]
} -body {
    set found {}
    foreach {name expected} {
        scenario_shift_infinite.tcl      {*key 'shift_mv' must be a finite decimal number above zero, not '1e400'*}
        scenario_shift_at_vdd.tcl        {*key 'shift_mv' must be below the kit's VDD of 1800.0 mV, not '1800'*}
        scenario_toggles_pin_unknown.tcl {*key 'toggles' names pin SLEEPB, which is not an input pin of a stressed cell*}
    } {
        lassign [tardy_command $folder shift -scenario [case_path $name]] code text
        lappend found $code [string match $expected $text]
    }
    lappend found [expr {[snapshot $folder] eq $before}]
} -result {1 1 1 1 1 1 1}

test rerun-env-1 {a job count in octal or hexadecimal form fails} -setup {
    set folder [fake_build rerun-env-1]
} -body {
    set found {}
    foreach count {010 0x10 8} {
        lassign [tardy_command $folder -env [list TARDY_JOBS $count] shift -scenario [case_path scenario_shift_at_vdd.tcl]] code text
        lappend found [string match "*TARDY_JOBS must be a whole number of at least 1, not '$count'*" $text]
    }
    set found
} -result {1 1 0}

test rerun-env-2 {an unset HOME is named before magic runs} -setup {
    set folder [fake_build rerun-env-2]
    set home $::env(HOME)
    set before [snapshot $folder]
} -body {
    unset ::env(HOME)
    lassign [tardy_command $folder netlists -cells $inverter -stressed $inverter] code text
    set ::env(HOME) $home
    list $code [string match "*HOME is not set to a folder; magic*" $text] [expr {[snapshot $folder] eq $before}]
} -cleanup {
    set ::env(HOME) $home
} -result {1 1 1}

test rerun-env-3 {a scenario that is a folder is named} -setup {
    set folder [fake_build rerun-env-3]
} -body {
    lassign [tardy_command $folder shift -scenario [tardy::source_path scenarios]] code text
    list $code [string match "*cannot read [tardy::source_path scenarios]: it is a folder, not a file*" $text]
} -result {1 1}

cleanupTests
