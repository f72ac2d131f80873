# ==========================================================================
# kit.test  Kit values that set a step or stop time
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

tardy::kit::load
set thresholds [tardy::characterise::thresholds]
set inverter sky130_fd_sc_hd__lpflow_clkinvkapwr_2
set latch sky130_fd_sc_hd__lpflow_inputisolatch_1
set small [tardy::read_file [case_path kit_small.lib]]
set small_arc {pin A output Y sense negative_unate}

# The small kit with exact words replaced
proc small_kit {args} {
    set text $::small
    foreach {word replacement} $args {
        if {[regexp -all -- [string map {. \\.} $word] $text] != 1} {
            error "kit_small.lib holds '$word' other than once"
        }
        set text [string map [list $word $replacement] $text]
    }
    return $text
}

# The kit's own Liberty with one group of a cell changed: script takes
# the group's body and returns the new one
proc kit_changed {cell group script} {
    set text [tardy::kit::liberty_text]
    set start [string first "cell (\"$cell\")" $text]
    if {![regexp -indices -start $start -- "$group\\s*\\(\[^)\]*\\)\\s*\\\{" $text match]} {
        error "no $group group in $cell"
    }
    set open [lindex $match 1]
    set close [tardy::kit::close_brace $text $open]
    set body [string range $text $open+1 $close-1]
    return [string replace $text $open+1 $close-1 [apply [list body $script] $body]]
}

# A table body with every number of its values passed through a lambda
proc mapped_values {body lambda} {
    regexp -indices {values\s*\(([^)]*)\)} $body -> span
    set values [string range $body {*}$span]
    set mapped ""
    set start 0
    foreach pair [regexp -all -indices -inline -- {-?[0-9]+\.[0-9]+} $values] {
        append mapped [string range $values $start [lindex $pair 0]-1] [apply $lambda [string range $values {*}$pair]]
        set start [expr {[lindex $pair 1] + 1}]
    }
    append mapped [string range $values $start end]
    return [string replace $body {*}$span $mapped]
}

# A delay in ns at the point 1.5 ns, 0.1 pF of the small kit that gives
# the transient of an edge with the given transition exactly this many
# estimated time points
proc delay_for {count transition} {
    set ramp [tardy::characterise::ramp 1.5e-9 $::thresholds]
    set step [tardy::characterise::step_for [expr {min($ramp, $transition)}]]
    set first [expr {round($tardy::characterise::first_edge / $step)}]
    if {($count - $first) % 2} {
        error "$count points cannot be reached at a step of [expr {$step * 1e12}] ps"
    }
    set wanted [expr {(($count - $first) / 2 - 0.5) * 2 * $step}]
    return [format %.10f [expr {(($wanted - $ramp) / 3 - $transition) * 1e9}]]
}

# Estimated time points of each transient of a point's deck text
proc deck_points {text} {
    set counts {}
    foreach {- stop step} [regexp -all -inline -line {^tran \S+ (\S+) 0 (\S+)$} $text] {
        lappend counts [expr {round($stop / $step)}]
    }
    return $counts
}

# ------------------------------------------------------------------
# Transitions
# ------------------------------------------------------------------

test kit-transition-1 {a transition at zero fails with the table and point named} -body {
    with_kit_text [small_kit 0.1010000000 0.0000000000] {
        tardy::kit::table nokit_inv A Y fall_transition
    }
} -returnCodes error -result {kit Liberty fall_transition table of nokit_inv A to Y at slew 1.5, load 0.1: transition '0.0000000000' is not above zero}

test kit-transition-2 {a transition just below zero fails with the table and point named} -body {
    with_kit_text [small_kit 0.1230000000 -0.0000000001] {
        tardy::kit::table nokit_inv A Y fall_transition
    }
} -returnCodes error -result {kit Liberty fall_transition table of nokit_inv A to Y at slew 0.01, load 0.1: transition '-0.0000000001' is not above zero}

test kit-transition-3 {a transition just above zero is read} -body {
    with_kit_text [small_kit 0.1230000000 0.0000000001] {
        lindex [dict get [tardy::kit::table nokit_inv A Y fall_transition] values] 0
    }
} -result {0.011 1e-10}

test kit-transition-4 {a transition that is not a number fails with the table and point named} -body {
    with_kit_text [small_kit 0.0940000000 nan] {
        tardy::kit::table nokit_inv A Y rise_transition
    }
} -returnCodes error -result {kit Liberty rise_transition table of nokit_inv A to Y at slew 1.5, load 0.0005: not a number 'nan'}

test kit-transition-5 {a garbled transition fails with the table and point named} -body {
    with_kit_text [small_kit 0.0150000000 0.01S0000000] {
        tardy::kit::table nokit_inv A Y rise_transition
    }
} -returnCodes error -result {kit Liberty rise_transition table of nokit_inv A to Y at slew 0.01, load 0.0005: not a number '0.01S0000000'}

test kit-transition-6 {a slew index at zero fails in the table and in the grid} -body {
    set text [string map {{index_1("0.0100000000, 1.5000000000")} {index_1("0.0000000000, 1.5000000000")}} $small]
    with_kit_text $text {
        list [catch {tardy::kit::table nokit_inv A Y cell_fall} one] $one [catch {tardy::kit::grid nokit_inv} two] $two
    }
} -result {1 {kit Liberty cell_fall table of nokit_inv A to Y index_1: transition '0.0000000000' is not above zero} 1 {kit slew index of nokit_inv: transition '0.0000000000' is not above zero}}

# ------------------------------------------------------------------
# Delays
# ------------------------------------------------------------------

test kit-delay-1 {a garbled delay fails with the table and point named} -body {
    with_kit_text [small_kit 0.0610000000 0.06l0000000] {
        tardy::kit::table nokit_inv A Y cell_fall
    }
} -returnCodes error -result {kit Liberty cell_fall table of nokit_inv A to Y at slew 1.5, load 0.0005: not a number '0.06l0000000'}

test kit-delay-2 {a delay that overflows to infinity fails with the table and point named} -body {
    with_kit_text [small_kit 0.1310000000 1e400] {
        tardy::kit::table nokit_inv A Y cell_rise
    }
} -returnCodes error -result {kit Liberty cell_rise table of nokit_inv A to Y at slew 0.01, load 0.1: not a number '1e400'}

test kit-delay-3 {a negative delay is read} -body {
    with_kit_text [small_kit 0.0180000000 -0.0180000000] {
        lindex [dict get [tardy::kit::table nokit_inv A Y cell_fall] values] 0
    }
} -result {-0.018 0.112}

test kit-delay-4 {a table without values fails with the table named} -body {
    set text [string map [list "values(\"0.0180000000, 0.1120000000\", \\\n                           \"0.0610000000, 0.4000000000\");" ""] $small]
    with_kit_text $text {
        tardy::kit::table nokit_inv A Y cell_fall
    }
} -returnCodes error -result {kit Liberty cell_fall table of nokit_inv A to Y: no values}

# ------------------------------------------------------------------
# Time points
# ------------------------------------------------------------------

test kit-points-1 {a transient at exactly the limit of time points runs} -body {
    set limit $tardy::characterise::most_points
    with_kit_text [small_kit 0.4000000000 [delay_for $limit 0.101e-9]] {
        set plan [tardy::characterise::plan nokit_inv $small_arc 1.5e-9 0.1e-12 $thresholds]
        set counts [deck_points [tardy::characterise::point_text 0 $small_arc 1.5e-9 0.1e-12 $thresholds 1 $plan]]
    }
    list [expr {[lindex $counts 0] == $limit}] [expr {[lindex $counts 1] < $limit}]
} -result {1 1}

test kit-points-2 {a falling transient one past the limit stops before it runs, with the tables and point named} -body {
    set limit $tardy::characterise::most_points
    with_kit_text [small_kit 0.4000000000 [delay_for [expr {$limit + 1}] 0.144e-9] 0.1010000000 0.1440000000] {
        catch {tardy::characterise::plan nokit_inv $small_arc 1.5e-9 0.1e-12 $thresholds} message
    }
    list [string match "kit Liberty cell_fall, fall_transition tables of nokit_inv A to Y at 1.5 ns, 0.1 pF give * ns, 0.144 ns, which set a transient of [expr {$limit + 1}] time points (* ns at a 2.041 ps step), above the limit of $limit" $message] $message
} -match glob -result {1 *}

test kit-points-3 {a rising transient one past the limit stops too, the falling one of the point within it} -body {
    set limit $tardy::characterise::most_points
    with_kit_text [small_kit 0.2230000000 [delay_for [expr {$limit + 1}] 0.144e-9] 0.0990000000 0.1440000000] {
        catch {tardy::characterise::plan nokit_inv $small_arc 1.5e-9 0.1e-12 $thresholds} message
    }
    list [string match "kit Liberty cell_rise, rise_transition tables of nokit_inv A to Y at 1.5 ns, 0.1 pF give * which set a transient of [expr {$limit + 1}] time points *" $message] $message
} -match glob -result {1 *}

test kit-points-4 {the opening edge of the latch is counted as the one transient of both its edges} -body {
    set arc [lindex [tardy::cells::arcs $latch] 1]
    set plan [tardy::characterise::plan $latch $arc 0.0531329e-9 0.162056e-12 $thresholds]
    set text [tardy::characterise::point_text 0 $arc 0.0531329e-9 0.162056e-12 $thresholds 1 $plan]
    lassign [lindex [tardy::characterise::transients $arc 0.0531329e-9 $thresholds 1 $plan] 0] stop step edges
    list [dict get $arc type] $edges [expr {[deck_points $text] == [list [expr {round($stop / $step)}]]}]
} -result {rising_edge {rise fall} 1}

test kit-points-5 {the kit's tt and ss_100C_1v60 tables plan no transient past half the limit at their grid points} -body {
    set ss [file join [file dirname [tardy::kit::path liberty]] sky130_fd_sc_hd__ss_100C_1v60.lib]
    set largest {}
    foreach text [list [tardy::kit::liberty_text] [tardy::read_file $ss]] {
        set most 0
        with_kit_text $text {
            foreach cell [tardy::cells::names] {
                lassign [tardy::kit::grid $cell] slews loads
                foreach arc [tardy::cells::arcs $cell] {
                    foreach slew $slews {
                        foreach load $loads {
                            set plan [tardy::characterise::plan $cell $arc [expr {$slew * 1e-9}] [expr {$load * 1e-12}] $thresholds]
                            foreach transient [tardy::characterise::transients $arc [expr {$slew * 1e-9}] $thresholds 1 $plan] {
                                lassign $transient stop step
                                set most [expr {max($most, round($stop / $step))}]
                            }
                        }
                    }
                }
            }
        }
        lappend largest $most
    }
    list $largest [expr {2 * [tcl::mathfunc::max {*}$largest] <= $tardy::characterise::most_points}]
} -result {{9650 28558} 1}

# ------------------------------------------------------------------
# Kit copies, checked before a stage writes
# ------------------------------------------------------------------

# A scratch build with made-up tt_plain netlists of the cells, which is
# all that the stage check reads of a build
proc netlist_build {name cells} {
    set folder [scratch_build $name]
    foreach cell $cells {
        tardy::write_file [file join $folder netlists tt_plain $cell.spice] "* made-up\n"
    }
    return $folder
}

test kit-check-1 {the kit's own tables of the six cells pass the stage check} -setup {
    netlist_build kit-check-1 [tardy::cells::names]
} -body {
    tardy::characterise::check [tardy::cells::names] tt_plain
} -result {}

test kit-check-2 {a kit copy whose clkinvkapwr_2 fall_transition values are negative fails the stage check with the table and point named} -setup {
    netlist_build kit-check-2 [list $inverter]
} -body {
    with_kit_text [kit_changed $inverter fall_transition {mapped_values $body {word {return -$word}}}] {
        tardy::characterise::check [list $inverter] tt_plain
    }
} -returnCodes error -result "kit Liberty fall_transition table of $inverter A to Y at slew 0.01, load 0.0005: transition '-0.0105300000' is not above zero"

test kit-check-3 {a kit copy whose clkinvkapwr_2 cell_fall values lie near 999 ns fails the stage check at the limit of time points} -setup {
    netlist_build kit-check-3 [list $inverter]
} -body {
    with_kit_text [kit_changed $inverter cell_fall {mapped_values $body {word {format %.10f [expr {999 + $word}]}}}] {
        catch {tardy::characterise::check [list $inverter] tt_plain} message
    }
    list [string match "kit Liberty cell_fall, fall_transition tables of $inverter A to Y at 0.01 ns, 0.0005 pF give 999 ns, * ns, which set a transient of * time points (* ns at a 2 ps step), above the limit of $tardy::characterise::most_points" $message] $message
} -match glob -result {1 *}

test kit-check-4 {a latch constraint slew at zero fails the stage check with the cell named} -setup {
    netlist_build kit-check-4 [list $latch]
} -body {
    with_kit_text [kit_changed $latch rise_constraint {regsub {index_1\("[0-9.]+} $body {index_1("0.0000000000}}] {
        tardy::characterise::check [list $latch] tt_plain
    }
} -returnCodes error -result "kit constraint index of $latch: transition 0.0 is not above zero"

# ------------------------------------------------------------------
# A kit copy through the command line
# ------------------------------------------------------------------

# A PDK_ROOT whose sky130A holds the kit's files, with its tt Liberty
# replaced by the text given
proc kit_root {name text} {
    set root [file join [tcltest::temporaryDirectory] tardy-$name-kit-[pid]]
    file delete -force $root
    lappend ::scratch_folders $root
    set kit [file join $::env(PDK_ROOT) sky130A]
    set copy [file join $root sky130A]
    file mkdir [file join $copy libs.ref sky130_fd_sc_hd]
    file link -symbolic [file join $copy libs.tech] [file join $kit libs.tech]
    foreach part {spice lef} {
        file link -symbolic [file join $copy libs.ref sky130_fd_sc_hd $part] [file join $kit libs.ref sky130_fd_sc_hd $part]
    }
    tardy::write_file [file join $copy [tardy::kit::get liberty]] $text
    return $root
}

# Runs bin/tardy on a scratch build and kit: exit code and what it
# printed. The environment is put back key by key, because an unset of
# the whole env array cuts it off from the processes that exec starts.
proc kit_command {folder root args} {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) $root
    set result [tardy_command $folder {*}$args]
    array set ::env $saved
    return $result
}


# A scratch build with one made-up finished table, which must survive
proc small_build {name} {
    global inverter
    set folder [scratch_build $name]
    tardy::write_file [file join $folder tables tt_plain $inverter.tcl] "cell $inverter corner tt_plain made-up\n"
    return $folder
}

set negative [kit_changed $inverter fall_transition {mapped_values $body {word {return -$word}}}]
set refused "*kit Liberty fall_transition table of $inverter A to Y at slew 0.01, load 0.0005: transition '-0.0105300000' is not above zero*"

test kit-stage-1 {the characterise stage on a kit copy with negative transitions stops before it writes, naming the table} -setup {
    set root [kit_root kit-stage-1 $negative]
    set folder [small_build kit-stage-1]
    set before [snapshot $folder]
} -body {
    lassign [kit_command $folder $root characterise -configuration lpflow -cells $inverter] code text
    list $code [string match $refused $text] [expr {[snapshot $folder] eq $before}] $text
} -match glob -result {1 1 1 *}

test kit-run-1 {a run on a kit copy with negative transitions stops before its first stage writes, naming the table} -setup {
    set root [kit_root kit-run-1 $negative]
    set folder [small_build kit-run-1]
    set before [snapshot $folder]
} -body {
    lassign [kit_command $folder $root run -to characterise -configuration lpflow -cells $inverter -stressed $inverter \
        -scenario [tardy::source_path scenarios eol_10y_clkinvkapwr_2.tcl]] code text
    list $code [string match $refused $text] [expr {[snapshot $folder] eq $before}] [string range $text 0 400]
} -match glob -result {1 1 1 *}
