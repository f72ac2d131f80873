# ==========================================================================
# publish.test  Pending rows leave cells, arcs and corners out
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set inverter sky130_fd_sc_hd__lpflow_clkinvkapwr_2
set isolator sky130_fd_sc_hd__lpflow_inputiso0p_1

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
    tardy::write_file [file join $folder tables $corner $cell.tcl] $data
    tardy::write_file [file join $folder derate derate.sdc] "[tardy::derate::sdc_line $cell rise late 1.05]\n"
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
        "tardy:arc:*                                any arc that misses"] \n]
} -setup {
    scratch_build publish-rows-1
} -result [dict create cells [list [list $isolator tt_aged]] corners tt_plain arcs [list [list $inverter tt_aged A Y]]]

test publish-rows-2 {a row without a reason fails} -setup {
    scratch_build publish-rows-2
} -body {
    publish_with "tardy:arc:$inverter/tt_aged/A/Y\n"
} -returnCodes error -match glob -result {*row has no reason*}

test publish-left-out-1 {a listed arc is not written, the other arc is} -setup {
    set folder [scratch_build publish-left-out-1]
    candidate $folder tt_aged $isolator
    set saved [info body tardy::publish::pending_rows]
    set rows "tardy:arc:$isolator/tt_aged/SLEEP/X   misses by 5.5%\n"
} -body {
    set tardy::build $folder
    proc tardy::publish::pending_rows {{path ""}} [list return [list tardy:arc:$isolator/tt_aged/SLEEP/X {misses by 5.5%}]]
    tardy::publish::run [list $isolator] tt_aged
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
    tardy::publish::run [list $inverter $isolator] {tt_extracted tt_aged}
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
    tardy::publish::run [list $inverter] tt_aged
} -cleanup {
    proc tardy::publish::pending_rows {{path ""}} $saved
} -returnCodes error -match glob -result {publish: every cell of corner tt_aged is left out*}

test publish-derate-1 {the derate lines are published beside the aged library} -setup {
    set folder [scratch_build publish-derate-1]
    candidate $folder tt_aged $inverter
} -body {
    tardy::publish::run [list $inverter] tt_aged
    tardy::read_file [file join $folder lib tt_aged derate.sdc]
} -result "set_timing_derate -cell_delay -late -rise 1.0500 \[get_lib_cells */$inverter\]\n"

test publish-derate-2 {an aged library without derate lines fails} -setup {
    set folder [scratch_build publish-derate-2]
    candidate $folder tt_aged $inverter
    file delete [file join $folder derate derate.sdc]
} -body {
    tardy::publish::run [list $inverter] tt_aged
} -returnCodes error -match glob -result {publish: */derate/derate.sdc is missing; run the derate stage}

test publish-tables-1 {a candidate table file without arcs fails} -setup {
    set folder [scratch_build publish-tables-1]
    tardy::write_file [file join $folder tables tt_aged $inverter.tcl] "cell $inverter corner tt_aged slews {0.01} loads {0.001} pins {}\n"
} -body {
    tardy::characterise::load_tables tt_aged $inverter
} -returnCodes error -match glob -result {*has no arcs}

cleanupTests
