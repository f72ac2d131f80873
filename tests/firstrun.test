# ==========================================================================
# firstrun.test  A new user's runs: options, scenarios, corners, signals
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set inverter sky130_fd_sc_hd__lpflow_clkinvkapwr_2
set one_cell [list -cells $inverter -stressed $inverter]

# Every file of a build but its cache and the folder that signoff
# extract writes anew on every extraction (its netlist, logs and Magic's
# timestamps), which the netlists stage copies from and no stage
# compares, with its contents and time
proc build_state {folder} {
    set state {}
    foreach {name text} [snapshot $folder] {
        if {![string match cache/* $name] && ![string match extracted/* $name]} {
            dict set state $name [list [file mtime [file join $folder $name]] $text]
        }
    }
    return $state
}

# The one-inverter scenario with a PMOS shift, with lines added or
# replaced, as a file of the test's temporary folder
proc scenario_with {name args} {
    set text [tardy::read_file [case_path scenario_clkinvkapwr_2_bti.tcl]]
    foreach {key value} $args {
        if {[regexp -line "^$key\\s" $text]} {
            regsub -line "^$key\\s.*$" $text [format "%-18s %s" $key [list $value]] text
        } else {
            append text [format "%-18s %s\n" $key [list $value]]
        }
    }
    return [makeFile $text $name.tcl]
}

proc processes_of {folder} {
    if {[catch {exec pgrep -f -- $folder} found]} {
        return {}
    }
    return [lsort $found]
}

# ------------------------------------------------------------------
# Options
# ------------------------------------------------------------------

test firstrun-options-1 {an option given twice is refused before anything runs} -setup {
    set folder [scratch_build firstrun-options-1]
} -body {
    set found {}
    foreach words {
        {run -to netlists -to stress}
        {stress -scenario scenarios/eol_10y.tcl -scenario scenarios/eol_10y_20mv.tcl}
        {characterise -cells sky130_fd_sc_hd__lpflow_clkinvkapwr_2 -cells sky130_fd_sc_hd__lpflow_inputiso0p_1}
    } {
        lassign [tardy_command $folder {*}$words] code text
        lappend found $code [regexp {option -\w+ is given twice} $text]
    }
    lappend found [glob -nocomplain -directory $folder *]
} -result {2 1 2 1 2 1 {}}

test firstrun-options-2 {a malformed list is named as such, not as an empty one} -setup {
    set folder [scratch_build firstrun-options-2]
} -body {
    set found {}
    foreach {flag value} {-configuration "lpflow \{" -cells "\{sky130" -stressed "a \"b"} {
        lassign [tardy_command $folder derate $flag $value] code text
        lappend found $code [string match "*option $flag takes a list, and '$value' is not a well-formed Tcl list*" $text]
    }
    lappend found [catch {tardy::configuration::use "lpflow \{"} message] $message
} -cleanup {
    tardy::configuration::use lpflow
} -result [list 2 1 2 1 2 1 1 "configuration list 'lpflow \{' is not a well-formed list"]

test firstrun-jobs-1 {a job count one past the maximum, or far past it, is refused, and the maximum is taken} -setup {
    set saved [array get ::env TARDY_JOBS]
} -body {
    set found {}
    foreach count [list [expr {$tardy::pool::max_workers + 1}] 99999999999999999999 $tardy::pool::max_workers] {
        set ::env(TARDY_JOBS) $count
        catch {tardy::pool::workers} result
        lappend found $result
    }
    set found
} -cleanup {
    unset -nocomplain ::env(TARDY_JOBS)
    array set ::env $saved
} -result [list "TARDY_JOBS must be at most 64, not '65'" "TARDY_JOBS must be at most 64, not '99999999999999999999'" 64]

# ------------------------------------------------------------------
# Scenario values the model cannot use
# ------------------------------------------------------------------

# (10 years in seconds)^n overflows past n = 709.78 / ln(3.15576e8),
# 36.27, and a duty of 1 is the largest that either model reads
test firstrun-scenario-1 {a bti_exponent whose power of the stress time is not finite is refused with its key} -body {
    set found {}
    foreach exponent {36.2 36.3 50 1e300} {
        if {[catch {tardy::scenario::load [scenario_with bti_exponent bti_exponent $exponent]} message]} {
            lappend found [string match "*scenario keys 'bti_shift_mv', 'years', 'bti_exponent' (bti_shift_mv 30, years 10, bti_exponent *) give*so A_p cannot be calibrated" $message]
        } else {
            lappend found loaded
        }
    }
    set found
} -result {loaded 1 1 1}

test firstrun-scenario-2 {the hot-carrier exponent is held to the same model check} -body {
    list [catch {tardy::scenario::load [scenario_with exponent exponent 37]} message] \
        [string match "*scenario keys 'shift_mv', 'years', 'exponent' (shift_mv 50, years 10, exponent 37) give*so A cannot be calibrated" $message]
} -result {1 1}

test firstrun-scenario-3 {a pin given twice under probabilities or toggles is refused} -body {
    set found {}
    foreach {key value expected} {
        probabilities {{default 0.5 SLEEP 0 SLEEP 1 SLEEP_B 1}} {*key 'probabilities' gives pin SLEEP twice}
        toggles       {{default 1 A 1 SLEEP 0 A 2 SLEEP_B 0}}   {*key 'toggles' gives pin A twice}
    } {
        lappend found [catch {tardy::scenario::load [scenario_with twice $key [lindex $value 0]]} message] [string match $expected $message]
    }
    set found
} -result {1 1 1 1}

test firstrun-scenario-4 {A and A_p from the worst duty that stress found: a power that underflows fails with its keys} -body {
    set scenario [tardy::scenario::load [case_path scenario_clkinvkapwr_2_bti.tcl]]
    set seconds [expr {10 * 365.25 * 86400.0}]
    set found {}
    foreach duty {0.5 1e-300} {
        if {[catch {tardy::shift::scale 30 $duty $seconds 2.0 {bti_shift_mv years bti_exponent} A_p [dict replace $scenario bti_exponent 2]} result]} {
            lappend found [string match "scenario keys 'bti_shift_mv', 'years', 'bti_exponent' (bti_shift_mv 30, years 10, bti_exponent 2) give (duty \\* t)^exponent = 1e-300 *, which is not a finite number above zero, so A_p cannot be calibrated" $result]
        } else {
            lappend found [format %.6e $result]
        }
    }
    set found
} -result [list [format %.6e [expr {0.03 / pow(0.5 * 10 * 365.25 * 86400.0, 2)}]] 1]

test firstrun-scenario-5 {a run with a bti_exponent past the model stops before any stage writes} -setup {
    set folder [fake_build firstrun-scenario-5]
    set before [snapshot $folder]
} -body {
    lassign [tardy_command $folder run -to shift -configuration lpflow {*}$one_cell -scenario [scenario_with bti_exponent bti_exponent 50]] code text
    list $code [string match "*'bti_exponent'*so A_p cannot be calibrated*" $text] [expr {[snapshot $folder] eq $before}] [partial_folders $folder]
} -result {1 1 1 {}}

test firstrun-measured-1 {a printed number that overflows a double is refused as ngspice's inf and nan are} -body {
    set found {}
    foreach text {1.7e308 1e400 -1e400 inf nan 0.0x7} {
        lappend found [expr {[catch {tardy::measured $text figure} result] ? $result : "read"}]
    }
    set found
} -result {read {figure: not a number '1e400'} {figure: not a number '-1e400'} {figure: not a number 'inf'} {figure: not a number 'nan'} {figure: not a number '0.0x7'}}

# ------------------------------------------------------------------
# Corners that the run cannot build
# ------------------------------------------------------------------

test firstrun-corners-1 {a corner that needs bti_shift_mv from a scenario without it stops the run before it writes} -setup {
    set folder [fake_build firstrun-corners-1]
    set before [snapshot $folder]
} -body {
    lassign [tardy_command $folder run -to publish {*}$one_cell -scenario scenarios/eol_10y_clkinvkapwr_2.tcl] code text
    list $code [string match "*corner tt_aged_bti of configuration lpflow_ss_bti needs scenario key 'bti_shift_mv'*" $text] \
        [expr {[snapshot $folder] eq $before}] [partial_folders $folder] [string match "*netlists:*" $text]
} -result {1 1 1 {} 0}

test firstrun-corners-2 {a configuration whose corner takes the grid of a group that the run does not refine stops before it writes} -setup {
    set folder [fake_build firstrun-corners-2]
    set before [snapshot $folder]
} -body {
    lassign [tardy_command $folder run -to publish -configuration lpflow_ss_bti_ci] code text
    list $code [string match "*$inverter at tt_aged_bti (configuration lpflow_ss_bti_ci) takes the grid of its group, which this run does not refine*" $text] \
        [expr {[snapshot $folder] eq $before}] [string match "*netlists:*" $text]
} -result {1 1 1 0}

# Tables of the inverter at two corners of the tt group, one refined by
# the run and one kept, with the grid of the kept one as given
proc kept_case {name slews} {
    global inverter
    set folder [scratch_build $name]
    set arc [dict create pin A output Y when {} slews {0.01 0.5 1.5} loads {0.001 0.01}]
    foreach corner {tt_extracted tt_aged_bti} {
        tardy::write_file [file join $folder tables $corner $inverter.tcl] "[dict create cell $inverter corner $corner arcs [list $arc]]\n"
        dict set arc slews $slews
    }
    set old [dict create rounds {} left [list [dict create corner tt_aged_bti pin A] [dict create corner tt_extracted pin A]] \
        searches [list [list $inverter tt_aged_bti x] [list $inverter tt_extracted y]]]
    tardy::write_file [file join $folder tables cells $inverter.tcl] "$old\n"
    set partial [file join $folder tables.partial]
    file mkdir [file join $partial tt_extracted]
    file copy [file join $folder tables tt_extracted $inverter.tcl] [file join $partial tt_extracted $inverter.tcl]
    return $partial
}

test firstrun-corners-3 {a kept table on the grid that the run wrote is kept with its probes and searches} -setup {
    set partial [kept_case firstrun-corners-3 {0.01 0.5 1.5}]
    tardy::configuration::use lpflow
} -body {
    set kept [dict create tt_aged_bti [tardy::read_file [tardy::build tables tt_aged_bti $inverter.tcl]]]
    set record [tardy::characterise::keep_record $partial $inverter {rounds {} left {} searches {}} $kept]
    list [file exists [file join $partial tt_aged_bti $inverter.tcl]] [dict get $record left] [dict get $record searches]
} -result [list 1 {{corner tt_aged_bti pin A}} [list [list $inverter tt_aged_bti x]]]

test firstrun-corners-4 {a kept table off the grid that the run wrote stops the stage, naming what it would remove} -setup {
    set partial [kept_case firstrun-corners-4 {0.01 0.7 1.5}]
    tardy::configuration::use lpflow
} -body {
    set kept [dict create tt_aged_bti [tardy::read_file [tardy::build tables tt_aged_bti $inverter.tcl]]]
    list [catch {tardy::characterise::keep_record $partial $inverter {rounds {} left {} searches {}} $kept} message] \
        [string match "characterise: this run gave $inverter a new grid at tt_extracted, and its tables at tt_aged_bti, which only lpflow_ss_bti and lpflow_ss_bti_ci name, lie on the old one*" $message]
} -result {1 1}

# ------------------------------------------------------------------
# Extraction stopped by a signal
# ------------------------------------------------------------------

test firstrun-signal-1 {TERM during extraction ends signoff and Magic with the tclsh, and a rerun removes the unfinished folders} -setup {
    set folder [scratch_build firstrun-signal-1]
    set ::env(TARDY_BUILD) $folder
    set channel [open [list | tclsh [tardy::source_path bin tardy] netlists -configuration lpflow 2>@1] r]
    unset ::env(TARDY_BUILD)
} -body {
    set seen 0
    for {set tries 0} {$tries < 300 && !$seen} {incr tries} {
        after 100
        set seen [expr {![catch {exec pgrep -f -- "magic.*$folder"}]}]
    }
    exec kill -TERM [pid $channel]
    catch {close $channel}

    # Unbound, Magic finished its cell and signoff wrote its output for
    # about half a second after the tclsh had ended
    after 100
    set left [processes_of $folder]
    set partials [llength [partial_folders $folder]]
    lassign [tardy_command $folder netlists -configuration lpflow {*}$one_cell] code text
    list $seen $left $partials $code [regexp {netlists: removed \S+\.partial, which a stopped run left unfinished} $text] [partial_folders $folder]
} -cleanup {
    foreach process [processes_of $folder] {
        catch {exec kill -KILL $process}
    }
} -result {1 {} 2 0 1 {}}

# ------------------------------------------------------------------
# One inverter built as a new user builds it
# ------------------------------------------------------------------

# The one-cell command of README section 1.2, as written there
proc readme_command {} {
    set text [tardy::read_file [tardy::source_path README.md]]
    if {![regexp {\n    (tclsh bin/tardy run [^\n]*(?:\\\n[^\n]*)*)\n} $text -> command]} {
        error "README.md holds no indented tclsh bin/tardy run command"
    }
    return [lrange [string map [list \\\n { }] $command] 2 end]
}

test firstrun-build-1 {the README's one-cell command builds the inverter on a fresh build as written} -setup {
    set folder [scratch_build firstrun-build]
} -body {
    set words [readme_command]
    lassign [tardy_command $folder {*}$words] code text
    set libraries {}
    foreach corner {tt_plain tt_extracted tt_aged} {
        set path [file join $folder lib $corner tardy_lpflow_$corner.lib]
        lappend libraries [expr {[file exists $path] && [string first "cell (\"$inverter\")" [tardy::read_file $path]] >= 0}]
    }
    list $code [lsearch -exact $words -configuration] $libraries
} -match glob -result {0 [1-9]* {1 1 1}}

test firstrun-build-2 {the inverter at both configurations with a PMOS shift} -body {
    lassign [tardy_command $folder run -to publish -configuration "lpflow lpflow_ss_bti" {*}$one_cell \
        -scenario [case_path scenario_clkinvkapwr_2_bti.tcl]] code text
    list $code [file exists [file join $folder tables tt_aged_bti $inverter.tcl]] \
        [file exists [file join $folder lib tt_aged_bti tardy_lpflow_tt_aged_bti.lib]] \
        [file exists [file join $folder lib tt_extracted derate_lpflow_tt_aged_bti.sdc]]
} -result {0 1 1 1}

test firstrun-build-3 {a rerun with equal keys from a scenario of another name on a later day keeps every file and its time} -setup {
    set renamed [file join $folder other_name.tcl]
    file copy -force [case_path scenario_clkinvkapwr_2_bti.tcl] $renamed
    set before [build_state $folder]
    after 1100
} -body {
    set ::env(TARDY_BUILD) $folder
    set status [catch {exec tclsh [case_path tardy_next_day.tcl] [tardy::source_path bin tardy] run -to publish \
        -configuration "lpflow lpflow_ss_bti" {*}$one_cell -scenario $renamed 2>@1} text]
    unset ::env(TARDY_BUILD)
    set after [build_state $folder]
    set moved {}
    dict for {name entry} $before {
        if {![dict exists $after $name] || [dict get $after $name] ne $entry} {
            lappend moved $name
        }
    }
    list $status [lrange $moved 0 4] [regexp {changed \S+, whose later files are cleared} $text]
} -cleanup {
    file delete $renamed
} -result {0 {} 0}

test firstrun-build-4 {a run of one configuration keeps the corner, tables, derate file and library that only the other names} -setup {
    set paths [list [file join tables tt_aged_bti $inverter.tcl] [file join lib tt_aged_bti tardy_lpflow_tt_aged_bti.lib] \
        [file join lib tt_extracted derate_lpflow_tt_aged_bti.sdc] [file join derate tt_aged_bti derate_lpflow_tt_aged_bti.sdc]]
    set before [lmap path $paths {tardy::read_file [file join $folder $path]}]
} -body {
    lassign [tardy_command $folder run -to publish -configuration lpflow {*}$one_cell -scenario [case_path scenario_clkinvkapwr_2_bti.tcl]] code text
    list $code [expr {[lmap path $paths {expr {[file exists [file join $folder $path]] ? [tardy::read_file [file join $folder $path]] : ""}}] eq $before}] \
        [string match "*kept the tables of $inverter at tt_aged_bti, which only lpflow_ss_bti and lpflow_ss_bti_ci name*" $text] \
        [string match "*publish: tt_aged_bti is written again from its kept tables*" $text]
} -result {0 1 1 1}

test firstrun-build-5 {a scenario without bti_shift_mv clears the tt_aged_bti netlist, tables, derate lines and library} -body {
    lassign [tardy_command $folder run -to publish -configuration lpflow {*}$one_cell -scenario scenarios/eol_10y_clkinvkapwr_2.tcl] code text
    lassign [tardy_command $folder derate {*}$one_cell -scenario scenarios/eol_10y_clkinvkapwr_2.tcl] derate derate_text
    list $code [file exists [file join $folder netlists tt_aged_bti]] [file exists [file join $folder tables tt_aged_bti $inverter.tcl]] \
        [file exists [file join $folder lib tt_aged_bti]] [file exists [file join $folder lib tt_extracted derate_lpflow_tt_aged_bti.sdc]] \
        [file exists [file join $folder lib tt_aged tardy_lpflow_tt_aged.lib]] \
        $derate [string match "*no cell has tables at tt_aged_bti*" $derate_text]
} -result {0 0 0 0 0 1 1 1}

cleanupTests
