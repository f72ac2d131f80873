# ==========================================================================
# publish.test  Pending rows leave cells, arcs and corners out
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set inverter sky130_fd_sc_hd__lpflow_clkinvkapwr_2
set isolator sky130_fd_sc_hd__lpflow_inputiso0p_1
set latch    sky130_fd_sc_hd__lpflow_inputisolatch_1

# Candidate tables with made-up values on a 2 by 2 grid, all corners
proc candidate {folder corner cell} {
    tardy::write_file [file join $folder netlists $corner $cell.spice] [tardy::kit::subckt $cell]
    set arcs {}
    foreach arc [tardy::cells::arcs $cell] {
        set tables {}
        foreach name {cell_rise rise_transition cell_fall fall_transition} {
            dict set tables $name {{1e-11 2e-11} {3e-11 4e-11}}
        }
        lappend arcs [dict create pin [dict get $arc pin] output [dict get $arc output] sense [dict get $arc sense] \
            function [dict get $arc function] state [lindex [dict get $arc states] 0] tables $tables]
    }
    set pins {}
    foreach pin [tardy::cells::get $cell inputs] {
        dict set pins $pin {rise 1e-15 fall 1.2e-15}
    }
    set data [dict create cell $cell corner $corner slews {0.01 0.1} loads {0.001 0.01} pins $pins arcs $arcs]
    if {[dict exists [tardy::cells::get $cell] latch]} {
        set tables {}
        foreach kind {setup_falling hold_falling} {
            dict set tables $kind [dict create rise {{1e-11 2e-11} {3e-11 4e-11}} fall {{5e-11 6e-11} {7e-11 8e-11}}]
        }
        dict set tables min_pulse_width rise {2e-10 3e-10}
        dict set data constraints [dict create related {0.01 0.5} constrained {0.01 0.5} tables $tables degradation 0.1]
    }
    tardy::write_file [file join $folder tables $corner $cell.tcl] $data
    tardy::write_file [file join $folder tables cells $cell.tcl] "rounds {} left {} searches {} constraint_rounds {} constraint_left {}\n"
    tardy::characterise::write_summaries [file join $folder tables]
    tardy::write_file [file join $folder derate tt_aged [tardy::derate::file_name tt_aged]] "[tardy::derate::sdc_line $cell rise late 1.05]\n"
}

# A refinement record of one cell whose tables miss at one corner
proc missing {folder cell corner pin output} {
    set left [dict create cell_rise [dict create probes 84 worst 1.0222 difference 9.21e-12 simulated 180.27e-12 slew 0.378493 load 0.00160063]]
    tardy::write_file [file join $folder tables cells $cell.tcl] \
        "[dict create rounds {} left [list [dict create pin $pin output $output corner $corner when !SLEEP left $left]] searches {} constraint_rounds {} constraint_left {}]\n"
    tardy::characterise::write_summaries [file join $folder tables]
}

proc published {folder corner} {
    return [tardy::read_file [file join $folder lib $corner tardy_lpflow_$corner.lib]]
}

proc publish_with {rows} {
    set pending [file join $tardy::build pending]
    tardy::write_file $pending $rows
    set omitted [tardy::publish::left_out [tardy::publish::pending_rows $pending]]
    return $omitted
}

test publish-rows-1 {exact rows leave parts out, wildcards over every cell do not} -body {
    publish_with [join [list \
        "lpflow:liberty:$isolator/tt_aged/present   misses by 6.1%" \
        "lpflow:liberty:*/*/present                 any cell that misses" \
        "lpflow:liberty:tt_plain/present            corner not built" \
        "tardy:arc:$inverter/tt_aged/A/Y            misses by 5.2%" \
        "tardy:arc:*                                any arc that misses" \
        "tardy:constraint:$latch/tt_aged/setup_falling/rise_constraint   misses by 5.04 of the bound" \
        "tardy:constraint:*                         any table that misses"] \n]
} -setup {
    scratch_build publish-rows-1
} -result [dict create cells [list [list $isolator tt_aged]] corners tt_plain arcs [list [list $inverter tt_aged A Y]] \
    constraints [list [list $latch tt_aged setup_falling/rise_constraint]]]

test publish-rows-2 {a row without a reason fails} -setup {
    scratch_build publish-rows-2
} -body {
    publish_with "tardy:arc:$inverter/tt_aged/A/Y\n"
} -returnCodes error -match glob -result {*row has no reason*}

test publish-left-out-1 {a listed arc that misses is not written, the other arc is} -setup {
    set folder [scratch_build publish-left-out-1]
    candidate $folder tt_aged $isolator
    missing $folder $isolator tt_aged SLEEP X
    set saved [info body tardy::publish::pending_rows]
    set rows "tardy:arc:$isolator/tt_aged/SLEEP/X   misses by 5.5%\n"
} -body {
    set tardy::build $folder
    proc tardy::publish::pending_rows {{path ""}} [list return [list tardy:arc:$isolator/tt_aged/SLEEP/X {misses by 5.5%}]]
    tardy::publish::run tt_aged
    set text [published $folder tt_aged]
    list [regexp {related_pin : "A"} $text] [regexp {related_pin : "SLEEP"} $text]
} -cleanup {
    proc tardy::publish::pending_rows {{path ""}} $saved
} -result {1 0}

test publish-left-out-2 {a listed cell is not written at its corner only} -setup {
    set folder [scratch_build publish-left-out-2]
    foreach corner {tt_extracted tt_aged} {
        foreach cell [list $inverter $isolator] {
            candidate $folder $corner $cell
        }
    }
    set saved [info body tardy::publish::pending_rows]
} -body {
    proc tardy::publish::pending_rows {{path ""}} [list return [list lpflow:liberty:$inverter/tt_aged/present {misses by 6%}]]
    tardy::publish::run {tt_extracted tt_aged}
    list [regexp -all {cell \("} [published $folder tt_aged]] [regexp -all {cell \("} [published $folder tt_extracted]]
} -cleanup {
    proc tardy::publish::pending_rows {{path ""}} $saved
} -result {1 2}

test publish-left-out-3 {a corner whose every cell is listed must be listed itself} -setup {
    set folder [scratch_build publish-left-out-3]
    candidate $folder tt_aged $inverter
    set saved [info body tardy::publish::pending_rows]
} -body {
    proc tardy::publish::pending_rows {{path ""}} [list return [list lpflow:liberty:$inverter/*/present {not characterised}]]
    tardy::publish::run tt_aged
} -cleanup {
    proc tardy::publish::pending_rows {{path ""}} $saved
} -returnCodes error -match glob -result {publish: every cell of corner tt_aged is left out*}

test publish-derate-1 {the derate lines are published beside the fresh library} -setup {
    set folder [scratch_build publish-derate-1]
    candidate $folder tt_extracted $inverter
    candidate $folder tt_aged $inverter
} -body {
    tardy::publish::run {tt_extracted tt_aged}
    list [tardy::read_file [file join $folder lib tt_extracted derate_lpflow_tt_aged.sdc]] \
        [file exists [file join $folder lib tt_aged derate.sdc]] [glob -nocomplain -tails -directory [file join $folder lib tt_aged] *]
} -result [list "set_timing_derate -cell_delay -late -rise 1.0500 \[get_lib_cells */$inverter\]\n" 0 tardy_lpflow_tt_aged.lib]

test publish-derate-2 {a missing derate file fails the check of the stage} -setup {
    set folder [scratch_build publish-derate-2]
    candidate $folder tt_aged $inverter
    file delete [file join $folder derate tt_aged derate_lpflow_tt_aged.sdc]
} -body {
    tardy::publish::check tt_aged
} -returnCodes error -match glob -result {publish: */derate/tt_aged/derate_lpflow_tt_aged.sdc is missing; run the derate stage}

test publish-miss-1 {a refinement miss is left out even where no row names it} -setup {
    set folder [scratch_build publish-miss-1]
    candidate $folder tt_aged $isolator
    missing $folder $isolator tt_aged SLEEP X
    set saved [info body tardy::publish::pending_rows]
} -body {
    proc tardy::publish::pending_rows {{path ""}} {return {}}
    tardy::publish::run tt_aged
    set text [published $folder tt_aged]
    list [regexp {related_pin : "A"} $text] [regexp {related_pin : "SLEEP"} $text]
} -cleanup {
    proc tardy::publish::pending_rows {{path ""}} $saved
} -result {1 0}

test publish-miss-2 {a miss without a row disagrees, and a row without a miss stops the stage} -setup {
    set folder [scratch_build publish-miss-2]
    candidate $folder tt_aged $isolator
    missing $folder $isolator tt_aged SLEEP X
} -body {
    set missed [tardy::characterise::read_misses]
    list [tardy::publish::disagreements [list tardy:arc:$isolator/tt_aged/SLEEP/X {misses by 5.1%}] $missed] \
         [tardy::publish::disagreements {} $missed] \
         [catch {tardy::publish::stale_rows [list tardy:arc:$isolator/tt_aged/SLEEP/X {misses by 5.1%}] $missed} none] $none \
         [catch {tardy::publish::stale_rows [list tardy:arc:$isolator/tt_aged/A/X {misses by 5.1%}] {}} message] $message
} -result [list {} \
    [list "$isolator SLEEP to X at tt_aged: cell_rise misses by 9.210 ps (5.109%) at 0.378493 ns, 0.00160063 pF, and no row of signoff/pending names tardy:arc:$isolator/tt_aged/SLEEP/X"] \
    0 {} 1 "publish: nothing missed under the row(s) tardy:arc:$isolator/tt_aged/A/X of signoff/pending, so the arc would be left out of a library it passes; remove the row(s)"]

# A latch record whose constraint table at one corner was left the given
# share of the bound from a probe after refinement
proc constraint_missing {folder cell corner table share} {
    set left [list [dict create corner $corner table [string map {/ " "} $table] probes 64 worst $share \
        difference -10.54e-12 simulated 41.82e-12 enable 0.01 data 0.255]]
    tardy::write_file [file join $folder tables cells $cell.tcl] \
        "[dict create rounds {} left {} searches {} constraint_rounds {} constraint_left $left]\n"
    tardy::characterise::write_summaries [file join $folder tables]
}

test publish-constraint-1 {a listed constraint table that misses is not written at its corner, its other edge and corners are} -setup {
    set folder [scratch_build publish-constraint-1]
    foreach corner {tt_extracted tt_aged} {
        candidate $folder $corner $latch
    }
    constraint_missing $folder $latch tt_aged setup_falling/rise_constraint 5.04
    set saved [info body tardy::publish::pending_rows]
} -body {
    proc tardy::publish::pending_rows {{path ""}} [list return [list tardy:constraint:$::latch/tt_aged/setup_falling/rise_constraint {misses}]]
    tardy::publish::run {tt_extracted tt_aged}
    set counts {}
    foreach corner {tt_extracted tt_aged} {
        set text [published $folder $corner]
        lappend counts [regexp -all {timing_type : "setup_falling"} $text] [regexp -all {rise_constraint \("constraint} $text] \
            [regexp -all {fall_constraint \("constraint} $text] [regexp -all {min_pulse_width} $text]
    }
    set counts
} -cleanup {
    proc tardy::publish::pending_rows {{path ""}} $saved
} -result {1 2 2 1 1 1 2 1}

test publish-constraint-2 {a constraint miss without a row disagrees, and a row without a miss stops the stage} -setup {
    set folder [scratch_build publish-constraint-2]
    candidate $folder tt_aged $latch
    constraint_missing $folder $latch tt_aged hold_falling/fall_constraint 3.57
} -body {
    set missed [tardy::characterise::read_constraint_misses]
    set row [list tardy:constraint:$latch/tt_aged/hold_falling/fall_constraint {misses by 3.57 of the bound}]
    list [tardy::publish::disagreements $row {} $missed] [tardy::publish::disagreements {} {} $missed] \
        [catch {tardy::publish::stale_rows $row {} * $missed}] \
        [catch {tardy::publish::stale_rows [list tardy:constraint:$latch/tt_aged/hold_falling/rise_constraint r] {} * $missed} message] $message
} -result [list {} \
    [list "$latch hold_falling/fall_constraint at tt_aged misses by -10.540 ps at enable slew 0.01 ns, data slew 0.255 ns, 3.5700 of the bound, and no row of signoff/pending names tardy:constraint:$latch/tt_aged/hold_falling/fall_constraint"] \
    0 1 "publish: nothing missed under the row(s) tardy:constraint:$latch/tt_aged/hold_falling/rise_constraint of signoff/pending, so the table would be left out of a library it passes; remove the row(s)"]

test publish-constraint-3 {a constraint table just past the bound misses, one at the bound does not, in either order} -setup {
    set folder [scratch_build publish-constraint-3]
} -body {
    set header "cell\tcorner\ttable\tprobes\tworst_ratio\tdifference_ps\tsimulated_ps\tenable_slew_ns\tdata_slew_ns"
    set found {}
    foreach rows [list [list "$latch\ttt_aged\tsetup_falling/rise_constraint\t64\t1.0001\t-2.1\t41.8\t0.01\t0.255" \
                             "$latch\ttt_plain\tsetup_falling/rise_constraint\t64\t1.0000\t-2.0\t40.0\t0.01\t0.255"] \
                       [list "$latch\ttt_plain\tsetup_falling/rise_constraint\t64\t1.0000\t-2.0\t40.0\t0.01\t0.255" \
                             "$latch\ttt_aged\tsetup_falling/rise_constraint\t64\t1.0001\t-2.1\t41.8\t0.01\t0.255"]] {
        set path [tardy::write_file [file join $folder constraint_refinement.tsv] "[join [concat [list $header] $rows] \n]\n"]
        lappend found [lmap miss [tardy::characterise::read_constraint_misses $path] {dict get $miss corner}]
    }
    set found
} -result {tt_aged tt_aged}

test publish-constraint-4 {a missing or garbled constraint refinement table fails} -setup {
    set folder [scratch_build publish-constraint-4]
} -body {
    set header "cell\tcorner\ttable\tprobes\tworst_ratio\tdifference_ps\tsimulated_ps\tenable_slew_ns\tdata_slew_ns"
    set outcomes {}
    foreach row [list "$latch\ttt_aged\tsetup_falling/rise_constraint\t64\tnan\t-2.1\t41.8\t0.01\t0.255" \
                      "$latch\ttt_aged\tsetup_falling/rise\t64\t1.2\t-2.1\t41.8\t0.01\t0.255" \
                      "$latch\ttt_aged\tsetup_falling/rise_constraint\t0\t1.2\t-2.1\t41.8\t0.01\t0.255" \
                      "$latch\ttt_aged\tsetup_falling/rise_constraint\t64\t1.2\t-2.1\t41.8\t0.01"] {
        set path [tardy::write_file [file join $folder constraint_refinement.tsv] "$header\n$row\n"]
        catch {tardy::characterise::read_constraint_misses $path} message
        lappend outcomes [string map [list $path TABLE] $message]
    }
    file delete $path
    lappend outcomes [catch {tardy::characterise::read_constraint_misses $path}]
} -result [list {TABLE line 2, worst_ratio: not a number 'nan'} \
    {TABLE line 2: 'setup_falling/rise' is not a constraint table (setup_falling/rise_constraint, setup_falling/fall_constraint, hold_falling/rise_constraint, hold_falling/fall_constraint, min_pulse_width/rise_constraint)} \
    {TABLE line 2: probes '0' is not a count of at least 1} \
    "TABLE line 2: 8 fields, not 9: $latch\ttt_aged\tsetup_falling/rise_constraint\t64\t1.2\t-2.1\t41.8\t0.01" 1]

test publish-rows-3 {a liberty row leaves its part out of its own configuration's library only} -setup {
    scratch_build publish-rows-3
} -body {
    set pending [tardy::write_file [file join $tardy::build pending] [join [list \
        "lpflow_ci:liberty:$isolator/tt_aged/present   misses by 6.1%" \
        "lpflow:liberty:tt_plain/present               corner not built"] \n]]
    set rows [tardy::publish::pending_rows $pending]
    list [tardy::publish::left_out $rows lpflow_ci] [tardy::publish::left_out $rows lpflow]
} -result [list [dict create cells [list [list $isolator tt_aged]] corners {} arcs {} constraints {}] [dict create cells {} corners tt_plain arcs {} constraints {}]]

test publish-miss-3 {a row without a miss is judged only where its cell was built} -body {
    list [catch {tardy::publish::stale_rows [list tardy:arc:$isolator/tt_aged/A/X {misses by 5.1%}] {} [list $inverter]}] \
         [catch {tardy::publish::stale_rows [list tardy:arc:$isolator/tt_aged/A/X {misses by 5.1%}] {} [list $inverter $isolator]}]
} -result {0 1}

test publish-miss-4 {a stale arc row stops publish before the last library is touched} -setup {
    set folder [scratch_build publish-miss-4]
    candidate $folder tt_aged $isolator
    tardy::write_file [file join $folder lib tt_aged [tardy::publish::library_name tt_aged].lib] "library (last) {\n}\n"
    set saved [info body tardy::publish::pending_rows]
} -body {
    proc tardy::publish::pending_rows {{path ""}} [list return [list tardy:arc:$isolator/tt_aged/A/X {misses by 5.1%}]]
    set code [catch {tardy::publish::run tt_aged} message]
    list $code [string match "publish: nothing missed under the row(s) tardy:arc:$isolator/tt_aged/A/X of signoff/pending*" $message] \
        [tardy::read_file [file join $folder lib tt_aged [tardy::publish::library_name tt_aged].lib]] [file exists [file join $folder lib.partial]]
} -cleanup {
    proc tardy::publish::pending_rows {{path ""}} $saved
} -result [list 1 1 "library (last) {\n}\n" 0]

test publish-rows-4 {a pending row holding a control character fails, and a tab does not} -setup {
    scratch_build publish-rows-4
} -body {
    set found {}
    foreach character [list \x1c \x1f \x01 \t] {
        set pending [tardy::write_file [file join $tardy::build pending] "tardy:test:one${character}the reason\n"]
        lappend found [catch {tardy::publish::pending_rows $pending} message]
        if {$character eq "\x01"} {
            lappend found [string match "*pending line 1 holds the control character 0x01: tardy:test:one?the reason" $message]
        }
    }
    set found
} -result {1 1 1 1 0}

proc samples_of {folder cells} {
    foreach cell $cells {
        foreach corner {tt_plain tt_extracted tt_aged} {
            candidate $folder $corner $cell
        }
    }
    set saved [tardy::configuration::current]
    set saved_rows [info body tardy::publish::pending_rows]
    proc tardy::publish::pending_rows {{path ""}} {return {}}
    try {
        tardy::configuration::use lpflow_ci
        return [tardy::publish::samples [file join $folder samples]]
    } finally {
        tardy::configuration::use $saved
        proc tardy::publish::pending_rows {{path ""}} $saved_rows
    }
}

test publish-samples-1 {the samples of a CI configuration hold its own cells alone, from the larger build's tables} -setup {
    set folder [scratch_build publish-samples-1]
} -body {
    set written [samples_of $folder [list $isolator $inverter sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_inputisolatch_1]]
    set text [tardy::read_file [lindex $written 0]]
    list [lmap path $written {file join {*}[lrange [file split $path] end-2 end]}] \
        [llength [regexp -all -inline {\n\s*cell \(} $text]] [regexp {inputiso1p_1} $text] [regexp {inputisolatch_1} $text]
} -result {{lpflow_ci/tt_plain/tardy_lpflow_tt_plain.lib lpflow_ci/tt_extracted/tardy_lpflow_tt_extracted.lib lpflow_ci/tt_aged/tardy_lpflow_tt_aged.lib} 3 0 1}

test publish-samples-3 {a cell of the sample without tables fails} -setup {
    set folder [scratch_build publish-samples-3]
} -body {
    samples_of $folder [list $isolator $inverter]
} -returnCodes error -match glob -result {samples: sky130_fd_sc_hd__lpflow_inputisolatch_1 of configuration lpflow_ci has no tables under */tables}

test publish-samples-2 {a configuration that samples no other has no samples of its own} -body {
    tardy::publish::samples /nonexistent
} -returnCodes error -result {samples: configuration lpflow samples no other, so its samples are the published libraries}

# ------------------------------------------------------------------
# Names taken from the kit
# ------------------------------------------------------------------

set six [list $isolator sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_isobufsrc_4 \
    sky130_fd_sc_hd__lpflow_clkbufkapwr_8 $inverter $latch]

# The related_output_pin of the min_pulse_width group of a cell text
proc pulse_output {text cell} {
    set found {}
    foreach {name body} [tardy::kit::groups $text cell $cell] {
        if {$name ne $cell} {
            continue
        }
        foreach {pin pin_body} [tardy::kit::groups $body pin $cell] {
            foreach {- timing} [tardy::kit::groups $pin_body timing $cell] {
                if {[tardy::kit::attribute $timing timing_type] eq "min_pulse_width"} {
                    lappend found $pin [tardy::kit::attribute $timing related_output_pin]
                }
            }
        }
    }
    return $found
}

# A kit Liberty of one cell group, changed by a string map
proc kit_copy {folder name cell changes} {
    set text "library (\"nokit\") {\n    [string map $changes [tardy::kit::cell_text $cell]]\n}\n"
    return [tardy::write_file [file join $folder $name] $text]
}

test publish-footprint-1 {every cell carries the kit's cell_footprint, and the latch's pulse width its output} -setup {
    set folder [scratch_build publish-footprint-1]
    foreach cell $six {
        candidate $folder tt_extracted $cell
    }
    set saved [info body tardy::publish::pending_rows]
} -body {
    proc tardy::publish::pending_rows {{path ""}} {return {}}
    tardy::publish::run tt_extracted
    set text [published $folder tt_extracted]
    set footprints {}
    foreach {cell body} [tardy::kit::groups $text cell written] {
        lappend footprints $cell [tardy::kit::attribute $body cell_footprint]
    }
    list $footprints [pulse_output $text $latch] [pulse_output [tardy::kit::cell_text $latch] $latch]
} -cleanup {
    proc tardy::publish::pending_rows {{path ""}} $saved
} -result [list [list \
    sky130_fd_sc_hd__lpflow_inputiso0p_1    sky130_fd_sc_hd__inputiso0p \
    sky130_fd_sc_hd__lpflow_inputiso1p_1    sky130_fd_sc_hd__inputiso1p \
    sky130_fd_sc_hd__lpflow_isobufsrc_4     sky130_fd_sc_hd__isobufsrc \
    sky130_fd_sc_hd__lpflow_clkbufkapwr_8   sky130_fd_sc_hd__clkbufkapwr \
    sky130_fd_sc_hd__lpflow_clkinvkapwr_2   sky130_fd_sc_hd__clkinvkapwr \
    sky130_fd_sc_hd__lpflow_inputisolatch_1 sky130_fd_sc_hd__inputisolatch] {SLEEP_B Q} {SLEEP_B Q}]

test publish-footprint-2 {a kit Liberty without one plain footprint for the cell fails with the cell and file named} -setup {
    set folder [scratch_build publish-footprint-2]
    set line {cell_footprint : "sky130_fd_sc_hd__clkinvkapwr";}
    set cases [list \
        plain    {} \
        bare     [list $line {cell_footprint : sky130_fd_sc_hd__clkinvkapwr;}] \
        none     [list $line {}] \
        twice    [list $line "$line\n        $line"] \
        open     [list $line {cell_footprint : "sky130_fd_sc_hd__clkinvkapwr}] \
        empty    [list $line {cell_footprint : "";}] \
        two      [list $line {cell_footprint : "sky130_fd_sc_hd__clkinvkapwr sky130_fd_sc_hd__clkinv";}] \
        nested   [list $line {} "pin (\"A\") \{" "pin (\"A\") \{\n            $line"] \
        renamed  [list "\"$inverter\"" {"sky130_fd_sc_hd__lpflow_clkinvkapwr_4"}]]
} -body {
    set found {}
    foreach {name changes} $cases {
        set path [kit_copy $folder $name.lib $inverter $changes]
        set code [catch {tardy::kit::footprint $inverter $path} message]
        lappend found $name $code [string map [list $path PATH] $message]
    }
    set path [file join $folder unclosed.lib]
    tardy::write_file $path [string range [tardy::read_file [file join $folder plain.lib]] 0 end-8]
    lappend found unclosed [catch {tardy::kit::footprint $inverter $path} message] [string map [list $path PATH] $message]
    set path [file join $folder doubled.lib]
    tardy::write_file $path "library (\"nokit\") {\n    [tardy::kit::cell_text $inverter]\n    [tardy::kit::cell_text $inverter]\n}\n"
    lappend found doubled [catch {tardy::kit::footprint $inverter $path} message] [string map [list $path PATH] $message]
    set path [file join $folder nokit.lib]
    lappend found missing [catch {tardy::kit::footprint $inverter $path} message] [string map [list $path PATH] $message]
    join $found \n
} -result [join [list \
    plain 0 sky130_fd_sc_hd__clkinvkapwr \
    bare 0 sky130_fd_sc_hd__clkinvkapwr \
    none 1 "$inverter in kit Liberty PATH: the cell group has no cell_footprint" \
    twice 1 "$inverter in kit Liberty PATH: 2 cell_footprint attributes, not one" \
    open 1 "$inverter in kit Liberty PATH: cell_footprint is not one name: cell_footprint : \"sky130_fd_sc_hd__clkinvkapwr cell_leakage_power : 0.0039101540" \
    empty 1 "$inverter in kit Liberty PATH: cell_footprint is not one name: cell_footprint : \"\";" \
    two 1 "$inverter in kit Liberty PATH: cell_footprint is not one name: cell_footprint : \"sky130_fd_sc_hd__clkinvkapwr sky130_fd_sc_hd__clkinv\";" \
    nested 1 "$inverter in kit Liberty PATH: the cell group has no cell_footprint" \
    renamed 1 "$inverter in kit Liberty PATH: the file has no group of the cell" \
    unclosed 1 "$inverter in kit Liberty PATH: the cell group is not closed" \
    doubled 1 "$inverter in kit Liberty PATH: 2 groups of the cell, not one" \
    missing 1 "$inverter in kit Liberty PATH: the file is missing"] \n]

test publish-footprint-3 {a corner whose kit Liberty gives the cell no footprint stops publish, and the last library stays} -setup {
    set folder [scratch_build publish-footprint-3]
    candidate $folder tt_extracted $inverter
    set last [tardy::write_file [file join $folder lib tt_extracted [tardy::publish::library_name tt_extracted].lib] "library (last) {\n}\n"]
    set kit [kit_copy $folder nofootprint.lib $inverter {{cell_footprint : "sky130_fd_sc_hd__clkinvkapwr";} {}}]
    set saved [info body tardy::publish::pending_rows]
    set corner [tardy::configuration::corner tt_extracted]
} -body {
    proc tardy::publish::pending_rows {{path ""}} {return {}}
    dict set tardy::configuration::corners tt_extracted liberty $kit
    set code [catch {tardy::publish::run tt_extracted} message]
    dict set tardy::configuration::corners tt_extracted liberty [file join $folder nokit.lib]
    set missing [catch {tardy::publish::run tt_extracted} other]
    list $code [string map [list $kit KIT] $message] $missing [string map [list $folder FOLDER] $other] [tardy::read_file $last]
} -cleanup {
    dict set tardy::configuration::corners tt_extracted $corner
    proc tardy::publish::pending_rows {{path ""}} $saved
} -result [list 1 "$inverter in kit Liberty KIT: the cell group has no cell_footprint" \
    1 "$inverter has no footprint at tt_extracted: corner tt_extracted names kit Liberty FOLDER/nokit.lib, which is missing" \
    "library (last) {\n}\n"]

# ------------------------------------------------------------------
# Accuracy gates on the pending list
# ------------------------------------------------------------------

set configurations {lpflow lpflow_ci lpflow_ss_bti lpflow_ss_bti_ci sg13g2 sg13g2_ci}

test publish-gates-1 {a gate of every configuration, by name, variant, wildcard check or wildcard name} -body {
    tardy::publish::gate_rows [list \
        lpflow:arcs:x/tt_aged/delay {r} lpflow_ss_bti:* {r} lpflow_ss_bti_ci:reference {r} \
        sg13g2-dense:spec:paths {r} sg13g2_ci:s* {r} *:arcs {r} sg13g2 {r}] $configurations
} -result {lpflow:arcs:x/tt_aged/delay lpflow_ss_bti:* lpflow_ss_bti_ci:reference sg13g2-dense:spec:paths sg13g2_ci:s* *:arcs sg13g2}

test publish-gates-2 {narrowed rows and project rows are no gate} -body {
    tardy::publish::gate_rows [list \
        lpflow_ss_bti:liberty:*/present {r} sg13g2_ci:liberty:tt_aged/present {r} lpflow:rebuilt {r} \
        tardy:arc:* {r} tardy:spec:x {r}] $configurations
} -result {}

test publish-gates-3 {a row of no configuration fails} -body {
    tardy::publish::gate_rows [list nokit:liberty:x {r}] $configurations
} -returnCodes error -result {signoff/pending row nokit:liberty:x names no configuration (lpflow, lpflow_ci, lpflow_ss_bti, lpflow_ss_bti_ci, sg13g2, sg13g2_ci) and no project key}

test publish-gates-4 {the configurations are those of the limits files} -body {
    tardy::publish::configurations
} -result {lpflow lpflow_ci lpflow_ss_bti lpflow_ss_bti_ci sg13g2 sg13g2_ci}

test publish-tables-1 {a candidate table file without arcs fails} -setup {
    set folder [scratch_build publish-tables-1]
    tardy::write_file [file join $folder tables tt_aged $inverter.tcl] "cell $inverter corner tt_aged slews {0.01} loads {0.001} pins {}\n"
} -body {
    tardy::characterise::load_tables tt_aged $inverter
} -returnCodes error -match glob -result {*has no arcs}

cleanupTests
