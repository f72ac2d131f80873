# ==========================================================================
# build.test  Figures read from a finished build
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------

# The latch searches of the build against a third of the 2,154 runs that
# bisection took at the three first-release corners in the run at commit
# dfcc1f9, reference runs counted
test constraint-budget-1 {the latch searches of the build take at most a third of the bisection's runs} -body {
    set header {cell corner kind edge enable_slew_ns data_slew_ns value_ps failing_ps runs fallback start}
    set runs 0
    set searches 0
    foreach {number fields} [tardy::read_table [tardy::build tables constraints.tsv] $header "latch search" characterise] {
        incr runs [lindex $fields 8]
        incr searches
    }
    list $searches [expr {$runs <= 2154 / 3}] $runs
} -match glob -result {126 1 *}

cleanupTests
