# ==========================================================================
# pool.test  Cache keys, log checks and the job pool
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

# A small tree of included files: deck -> top.spice -> inner/models.spice
proc include_tree {folder} {
    file mkdir [file join $folder inner]
    tardy::write_file [file join $folder inner models.spice] "* models\n.param width=1\n"
    tardy::write_file [file join $folder top.spice] "* top\n.lib inner/models.spice tt\n"
    return "* deck\n.include \"[file join $folder top.spice]\"\n.end\n"
}

test pool-key-1 {changing an included file two levels down changes the key} -setup {
    set folder [scratch_build pool-key-1]
    set deck [include_tree $folder]
} -body {
    set before [tardy::pool::key [dict create name k deck $deck points 1]]
    tardy::write_file [file join $folder inner models.spice] "* models\n.param width=2\n"
    set tardy::pool::hashes {}
    set after [tardy::pool::key [dict create name k deck $deck points 1]]
    list [string length $before] [expr {$before ne $after}]
} -result {64 1}

test pool-key-2 {an unchanged tree gives the same key} -setup {
    set folder [scratch_build pool-key-2]
    set deck [include_tree $folder]
} -body {
    set first [tardy::pool::key [dict create name k deck $deck points 1]]
    set tardy::pool::hashes {}
    expr {$first eq [tardy::pool::key [dict create name k deck $deck points 1]]}
} -result 1

test pool-key-3 {a data file that the deck reads is in the key} -setup {
    set folder [scratch_build pool-key-3]
    set data [tardy::write_file [file join $folder wave.txt] "0 0\n1 1\n"]
} -body {
    set job [dict create name k deck "* deck\n.end\n" points 1 reads [list $data]]
    set first [tardy::pool::key $job]
    tardy::write_file $data "0 0\n1 2\n"
    set tardy::pool::hashes {}
    expr {$first ne [tardy::pool::key $job]}
} -result 1

test pool-key-4 {a missing included file fails with its name} -setup {
    set folder [scratch_build pool-key-4]
} -body {
    tardy::pool::key [dict create name k deck "* deck\n.include \"$folder/absent.spice\"\n.end\n" points 1]
} -returnCodes error -match glob -result {cannot read */absent.spice, which a deck includes}

test pool-log-1 {a clean log with its last line passes} -body {
    tardy::pool::log_errors "Circuit: x\ndelay1 = 1e-10\ntardy_done\n"
} -result {}

test pool-log-2 {a failed measurement and a cut log both fail} -body {
    tardy::pool::log_errors "Error: measure  delay2  trig(TRIG) : out of interval\n"
} -result {{Error: measure  delay2  trig(TRIG) : out of interval} {the deck did not reach its last line}}

test pool-log-3 {an aborted transient fails} -body {
    llength [tardy::pool::log_errors "doAnalyses: TRAN:  Timestep too small; time = 2.1463e-08\ntran simulation(s) aborted\ntardy_done\n"]
} -result 2

test pool-run-1 {a deck that errs fails with its deck and log named, and is not cached} -setup {
    set folder [scratch_build pool-run-1]
} -body {
    set deck "* failing deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nmeas op nothing find v(b)\necho tardy_done\n.endc\n.end\n"
    set status [catch {tardy::pool::run [list [dict create name broken deck $deck points 1]]} message]
    list $status [string match "*broken:*deck*failed/broken/deck.sp*log*" $message] \
        [llength [glob -nocomplain -directory [file join $folder cache] -type d *]]
} -result {1 1 0}

test pool-run-2 {a second run of the same deck is a cache hit} -setup {
    set folder [scratch_build pool-run-2]
    tardy::pool::reset
} -body {
    set deck "* passing deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\necho tardy_done\n.endc\n.end\n"
    set job [dict create name good deck $deck points 1]
    set first [tardy::pool::run [list $job]]
    set second [tardy::pool::run [list $job]]
    list [expr {$first eq $second}] [dict get $tardy::pool::stats hits] [file exists [file join [lindex $first 0] done]]
} -result {1 1 1}

test pool-workers-1 {a worker count that is not a whole number fails} -body {
    set saved [expr {[info exists ::env(TARDY_JOBS)] ? $::env(TARDY_JOBS) : ""}]
    set ::env(TARDY_JOBS) two
    catch {tardy::pool::workers} message
    set ::env(TARDY_JOBS) $saved
    set message
} -result {TARDY_JOBS must be a whole number of at least 1, not 'two'}

test deck-header-1 {every deck loads the kit at tt, one thread, fixed seed, 25 C} -body {
    set header [tardy::deck::header]
    list [regexp -line {^\.lib ".*/libs\.tech/combined/sky130\.lib\.spice" tt$} $header] \
        [regexp -line {^\.option num_threads=1$} $header] [regexp -line {^\.option seed=1$} $header] \
        [regexp -line {^\.temp 25$} $header]
} -result {1 1 1 1}

test deck-path-1 {a build file is named from its job folder, a kit file by its absolute path} -setup {
    set folder [scratch_build deck-path-1]
} -body {
    list [tardy::deck::path [file join $folder netlists tt_aged cell.spice]] \
        [string match /* [tardy::deck::path [tardy::kit::path models]]]
} -result {../../netlists/tt_aged/cell.spice 1}

test deck-fill-1 {a placeholder left unfilled fails with its name} -body {
    tardy::deck::fill arc {CELL c}
} -returnCodes error -match glob -result {deck template arc: placeholder * is not filled}

cleanupTests
