# ==========================================================================
# pending.test  Rows of signoff/pending that the project reads
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set inverter sky130_fd_sc_hd__lpflow_clkinvkapwr_2
set isolator sky130_fd_sc_hd__lpflow_inputiso0p_1
set buffer   sky130_fd_sc_hd__lpflow_isobufsrc_4
set latch    sky130_fd_sc_hd__lpflow_inputisolatch_1

# Two good rows, then the row under test on line 3. Returns the message
# with the scratch path shown as signoff/pending.
proc refusal {name key} {
    global inverter
    set folder [scratch_build $name]
    set pending [tardy::write_file [file join $folder pending] [join [list \
        "tardy:test:constraint-budget-1      a listed miss" \
        "tardy:arc:$inverter/tt_aged/A/Y     misses by 5.2%" \
        "$key     the reason"] \n]\n]
    if {![catch {tardy::publish::pending_rows $pending} message]} {
        return "accepted"
    }
    return [string map [list $pending signoff/pending] $message]
}

proc unknown_cell {cell} {
    return "names the unknown cell '$cell'; cells/lpflow.tcl describes [join [tardy::cells::names] {, }]"
}

# ------------------------------------------------------------------
# Rows in use
# ------------------------------------------------------------------

test pending-today-1 {every row of the project's own signoff/pending passes} -body {
    set rows [tardy::publish::pending_rows]
    list [expr {[llength $rows] > 0}] [expr {[llength $rows] % 2}]
} -result {1 0}

test pending-today-2 {rows of every kind in use, their wildcards and signoff's own rows pass} -setup {
    set folder [scratch_build pending-today-2]
} -body {
    set keys [list \
        tardy:test:constraint-budget-1 \
        tardy:ss:* \
        tardy:sg13g2:* \
        tardy:arc:* \
        tardy:arc:$inverter/tt_aged/A/Y \
        tardy:arc:$latch/tt_aged_bti/SLEEP_B/Q \
        tardy:arc:*/tt_aged/D/Q \
        tardy:arc:*clkinvkapwr_2/*/A/* \
        tardy:constraint:$latch/tt_aged_bti/hold_falling/fall_constraint \
        tardy:constraint:*/*/setup_falling/* \
        lpflow:liberty:*/*/present \
        lpflow:liberty:$inverter/*/present \
        lpflow:liberty:tt_plain/present \
        lpflow_ci:liberty:$isolator/tt_aged/present \
        lpflow_ss_bti:liberty:*/present \
        lpflow_ss_bti_ci:liberty:$inverter/tt_aged_bti/present \
        sg13g2:liberty:*/present \
        sg13g2_ci:liberty:*/present \
        lpflow:rebuilt \
        lpflow:arcs:$inverter/tt_aged/delay]
    set pending [tardy::write_file [file join $folder pending] "[join [lmap key $keys {string cat $key "   r"}] \n]\n"]
    expr {[dict keys [tardy::publish::pending_rows $pending]] eq $keys}
} -result 1

test pending-missing-1 {a missing list fails with its path} -body {
    tardy::publish::pending_rows /nonexistent/pending
} -returnCodes error -match glob -result {*/nonexistent/pending*}

# ------------------------------------------------------------------
# Kinds and fields
# ------------------------------------------------------------------

test pending-kind-1 {a misspelt kind is refused} -body {
    refusal pending-kind-1 tardy:arcs:$inverter/tt_aged/A/Y
} -result "signoff/pending line 3: row tardy:arcs:$inverter/tt_aged/A/Y names the unknown kind 'arcs'; project rows are of the kinds tardy:arc, tardy:constraint, tardy:test, tardy:ss, tardy:sg13g2"

test pending-kind-2 {a kind that is no longer read is refused} -body {
    refusal pending-kind-2 tardy:fault:bti_nmos
} -result "signoff/pending line 3: row tardy:fault:bti_nmos names the unknown kind 'fault'; project rows are of the kinds tardy:arc, tardy:constraint, tardy:test, tardy:ss, tardy:sg13g2"

test pending-kind-3 {a wildcard kind is refused} -body {
    refusal pending-kind-3 tardy:*:*
} -result "signoff/pending line 3: row tardy:*:* names the unknown kind '*'; project rows are of the kinds tardy:arc, tardy:constraint, tardy:test, tardy:ss, tardy:sg13g2"

test pending-fields-1 {an arc row of three fields is refused} -body {
    refusal pending-fields-1 tardy:arc:$inverter/tt_aged/A
} -result "signoff/pending line 3: row tardy:arc:$inverter/tt_aged/A has 3 fields, and a tardy:arc row has 4 (cell/corner/pin/output)"

test pending-fields-2 {an arc row of five fields is refused} -body {
    refusal pending-fields-2 tardy:arc:$inverter/tt_aged/A/Y/Y
} -result "signoff/pending line 3: row tardy:arc:$inverter/tt_aged/A/Y/Y has 5 fields, and a tardy:arc row has 4 (cell/corner/pin/output)"

test pending-fields-3 {a project row without an item is refused} -body {
    refusal pending-fields-3 tardy:arc
} -result "signoff/pending line 3: row tardy:arc has 2 parts between colons, and a project row has three (tardy:KIND:ITEM)"

test pending-fields-4 {a project row with an empty item is refused} -body {
    refusal pending-fields-4 tardy:arc:
} -result "signoff/pending line 3: row tardy:arc: has 0 fields, and a tardy:arc row has 4 (cell/corner/pin/output)"

test pending-fields-5 {a project row with a fourth part is refused} -body {
    refusal pending-fields-5 tardy:arc:$inverter/tt_aged/A:Y
} -result "signoff/pending line 3: row tardy:arc:$inverter/tt_aged/A:Y has 4 parts between colons, and a project row has three (tardy:KIND:ITEM)"

# ------------------------------------------------------------------
# Arc rows
# ------------------------------------------------------------------

test pending-arc-1 {an arc row of an unknown cell is refused} -body {
    refusal pending-arc-1 tardy:arc:nokit/tt_aged/A/Y
} -result "signoff/pending line 3: row tardy:arc:nokit/tt_aged/A/Y [unknown_cell nokit]"

test pending-arc-2 {an arc row whose cell pattern matches no cell is refused} -body {
    refusal pending-arc-2 tardy:arc:*clkinvkapwr_3/tt_aged/A/Y
} -result "signoff/pending line 3: row tardy:arc:*clkinvkapwr_3/tt_aged/A/Y [unknown_cell *clkinvkapwr_3]"

test pending-arc-3 {an arc row of a corner that no configuration builds is refused} -body {
    refusal pending-arc-3 tardy:arc:$inverter/ss_aged_bti/A/Y
} -result "signoff/pending line 3: row tardy:arc:$inverter/ss_aged_bti/A/Y names the unknown corner 'ss_aged_bti'; signoff/configurations.tcl builds tt_plain, tt_extracted, tt_aged, tt_aged_bti"

test pending-arc-4 {an arc row whose pin belongs to other cells is refused} -body {
    refusal pending-arc-4 tardy:arc:$inverter/tt_aged/SLEEP/Y
} -result "signoff/pending line 3: row tardy:arc:$inverter/tt_aged/SLEEP/Y names pin 'SLEEP', which is not an input pin of $inverter (A)"

test pending-arc-5 {an arc row from the cell's output is refused} -body {
    refusal pending-arc-5 tardy:arc:$inverter/tt_aged/Y/Y
} -result "signoff/pending line 3: row tardy:arc:$inverter/tt_aged/Y/Y names pin 'Y', which is not an input pin of $inverter (A)"

test pending-arc-6 {an arc row whose output belongs to other cells is refused} -body {
    refusal pending-arc-6 tardy:arc:$inverter/tt_aged/A/X
} -result "signoff/pending line 3: row tardy:arc:$inverter/tt_aged/A/X names output 'X', which is not an output pin of $inverter (Y)"

test pending-arc-7 {an arc row to an input pin is refused} -body {
    refusal pending-arc-7 tardy:arc:$latch/tt_aged/D/SLEEP_B
} -result "signoff/pending line 3: row tardy:arc:$latch/tt_aged/D/SLEEP_B names output 'SLEEP_B', which is not an output pin of $latch (Q)"

test pending-arc-8 {a wildcard arc row whose pin and output are of different cells is refused} -body {
    refusal pending-arc-8 tardy:arc:*/tt_aged/D/Y
} -result "signoff/pending line 3: row tardy:arc:*/tt_aged/D/Y names output 'Y', which no cell that '*' matches with input pin 'D' has as an output"

test pending-arc-9 {an arc row with an empty pin is refused} -body {
    refusal pending-arc-9 tardy:arc:$inverter/tt_aged//Y
} -result "signoff/pending line 3: row tardy:arc:$inverter/tt_aged//Y names pin '', which is not an input pin of $inverter (A)"

test pending-arc-10 {a question mark is no wildcard in a row} -body {
    refusal pending-arc-10 tardy:arc:$inverter/tt_aged/?/Y
} -result "signoff/pending line 3: row tardy:arc:$inverter/tt_aged/?/Y names pin '?', which is not an input pin of $inverter (A)"

# ------------------------------------------------------------------
# Test and part rows
# ------------------------------------------------------------------

test pending-constraint-1 {a constraint row of a cell that is no latch is refused} -body {
    refusal pending-constraint-1 tardy:constraint:$inverter/tt_aged/setup_falling/rise_constraint
} -result "signoff/pending line 3: row tardy:constraint:$inverter/tt_aged/setup_falling/rise_constraint names '$inverter', which is no latch that cells/lpflow.tcl describes ($latch)"

test pending-constraint-2 {a constraint row of a table that the latch does not write is refused} -body {
    refusal pending-constraint-2 tardy:constraint:$latch/tt_aged/min_pulse_width/fall_constraint
} -result "signoff/pending line 3: row tardy:constraint:$latch/tt_aged/min_pulse_width/fall_constraint names 'min_pulse_width/fall_constraint', which is not a constraint table (setup_falling/rise_constraint, setup_falling/fall_constraint, hold_falling/rise_constraint, hold_falling/fall_constraint, min_pulse_width/rise_constraint)"

test pending-constraint-3 {a constraint row of three fields or of an unknown corner is refused} -body {
    list [refusal pending-constraint-3 tardy:constraint:$latch/tt_aged/setup_falling] \
        [refusal pending-constraint-3 tardy:constraint:$latch/nokit/setup_falling/rise_constraint]
} -result [list "signoff/pending line 3: row tardy:constraint:$latch/tt_aged/setup_falling has 3 fields, and a tardy:constraint row has 4 (cell/corner/group/table)" \
    "signoff/pending line 3: row tardy:constraint:$latch/nokit/setup_falling/rise_constraint names the unknown corner 'nokit'; signoff/configurations.tcl builds [join [tardy::publish::known_corners] {, }]"]

test pending-test-1 {a wildcard test row is refused} -body {
    refusal pending-test-1 tardy:test:*
} -result "signoff/pending line 3: row tardy:test:* names no test, and a tardy:test row names exactly one test, never a wildcard"

test pending-test-2 {a test row with a pattern is refused} -body {
    refusal pending-test-2 tardy:test:constraint-*
} -result "signoff/pending line 3: row tardy:test:constraint-* names tests by the pattern 'constraint-*', and a tardy:test row names exactly one test, never a wildcard"

test pending-test-3 {a test row of two fields is refused} -body {
    refusal pending-test-3 tardy:test:constraint/budget-1
} -result "signoff/pending line 3: row tardy:test:constraint/budget-1 has 2 fields, and a tardy:test row has 1 (test)"

test pending-part-1 {an ss row narrower than the whole part is refused} -body {
    refusal pending-part-1 tardy:ss:ss_extracted
} -result "signoff/pending line 3: row tardy:ss:ss_extracted names 'ss_extracted', and a tardy:ss row stands for the whole part with the item *"

test pending-part-2 {an sg13g2 row narrower than the whole part is refused} -body {
    refusal pending-part-2 tardy:sg13g2:paths
} -result "signoff/pending line 3: row tardy:sg13g2:paths names 'paths', and a tardy:sg13g2 row stands for the whole part with the item *"

# ------------------------------------------------------------------
# Cell rows of a configuration's library
# ------------------------------------------------------------------

test pending-liberty-1 {a cell row of an unknown cell is refused} -body {
    refusal pending-liberty-1 lpflow:liberty:nokit/tt_aged/present
} -result "signoff/pending line 3: row lpflow:liberty:nokit/tt_aged/present [unknown_cell nokit]"

test pending-liberty-2 {a cell row of a cell that only another configuration holds is refused} -body {
    refusal pending-liberty-2 lpflow_ci:liberty:$buffer/tt_aged/present
} -result "signoff/pending line 3: row lpflow_ci:liberty:$buffer/tt_aged/present names cell '$buffer', which configuration lpflow_ci does not hold ([join [tardy::configuration::get lpflow_ci cells] {, }])"

test pending-liberty-3 {a cell row of a corner that only another configuration holds is refused} -body {
    refusal pending-liberty-3 lpflow:liberty:$inverter/tt_aged_bti/present
} -result "signoff/pending line 3: row lpflow:liberty:$inverter/tt_aged_bti/present names corner 'tt_aged_bti', which configuration lpflow does not hold (tt_plain, tt_extracted, tt_aged)"

test pending-liberty-4 {a cell row of an unknown corner is refused} -body {
    refusal pending-liberty-4 lpflow:liberty:$inverter/nokit/present
} -result "signoff/pending line 3: row lpflow:liberty:$inverter/nokit/present names the unknown corner 'nokit'; signoff/configurations.tcl builds tt_plain, tt_extracted, tt_aged, tt_aged_bti"

test pending-liberty-5 {a cell row whose pattern matches no cell of its configuration is refused} -body {
    refusal pending-liberty-5 lpflow_ss_bti_ci:liberty:*isobufsrc*/tt_aged_bti/present
} -result "signoff/pending line 3: row lpflow_ss_bti_ci:liberty:*isobufsrc*/tt_aged_bti/present names cell '*isobufsrc*', which configuration lpflow_ss_bti_ci does not hold ($inverter)"

# ------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------

# A copy of the project with one more row on its pending list
proc project_with {name key} {
    set folder [scratch_build $name]
    set project [file join $folder project]
    file mkdir $project
    foreach part {bin tcl cells signoff kits scenarios decks sta paths} {
        file copy [tardy::source_path $part] $project
    }
    set pending [file join $project signoff pending]
    tardy::write_file $pending "[tardy::read_file $pending]$key   the reason\n"
    file mkdir [file join $folder build]
    return $project
}

proc command_in {project args} {
    set saved [array get ::env TARDY_BUILD]
    set ::env(TARDY_BUILD) [file join [file dirname $project] build]
    set code [catch {exec tclsh [file join $project bin tardy] {*}$args 2>@1} text]
    unset ::env(TARDY_BUILD)
    array set ::env $saved
    return [list $code $text]
}

test pending-command-1 {tardy pending refuses a garbled row with the row named} -setup {
    set project [project_with pending-command-1 tardy:arc:nokit/tt_aged/A/Y]
} -body {
    lassign [command_in $project pending] code text
    list $code [string match "*tardy pending: */signoff/pending line * row tardy:arc:nokit/tt_aged/A/Y names the unknown cell 'nokit'*" $text]
} -result {1 1}

test pending-command-2 {the publish stage refuses a garbled row before it writes} -setup {
    set project [project_with pending-command-2 lpflow:liberty:nokit/tt_aged/present]
} -body {
    lassign [command_in $project publish -configuration lpflow] code text
    list $code [string match "*tardy publish: */signoff/pending line * row lpflow:liberty:nokit/tt_aged/present names the unknown cell 'nokit'*" $text] \
        [glob -nocomplain -directory [file join [file dirname $project] build] *]
} -result {1 1 {}}

cleanupTests
