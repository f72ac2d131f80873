# ==========================================================================
# build.test  Figures read from a finished build
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------

# The latch searches of the build at the kit's grid points of the three
# first-release corners against a third of the 2,154 runs that bisection
# took there in the run at commit dfcc1f9, reference runs counted. A
# search that started from a committed value (a CI build) is not one of
# them, so a build without such searches fails.
test constraint-budget-1 {the latch searches of the build at the kit's grid points take at most a third of the bisection's runs} -body {
    set header {cell corner kind edge enable_slew_ns data_slew_ns value_ps failing_ps runs fallback start placed}
    set runs 0
    set searches 0
    foreach {number fields} [tardy::read_table [tardy::build tables constraints.tsv] $header "latch search" characterise] {
        if {[lindex $fields 1] ni {tt_plain tt_extracted tt_aged} || [lindex $fields 11] ne "kit" || [lindex $fields 10] eq "committed"} {
            continue
        }
        incr runs [lindex $fields 8]
        incr searches
    }
    list $searches [expr {$runs <= 2154 / 3}] $runs
} -match glob -result {126 1 *}

# ------------------------------------------------------------------
# Derate lines of tt_aged_bti
# ------------------------------------------------------------------

# Entry of one delay table of a cell's arc at a grid point
proc table_entry {corner cell name table slew load} {
    set data [tardy::characterise::load_tables $corner $cell]
    foreach arc [dict get $data arcs] {
        if {[tardy::derate::arc_name $arc] ne $name} {
            continue
        }
        lassign [tardy::liberty::arc_index $data $arc] slews loads
        set row [lsearch -exact [lmap value $slews {expr {abs($value - $slew) < 1e-9}}] 1]
        set column [lsearch -exact [lmap value $loads {expr {abs($value - $load) < 1e-9}}] 1]
        if {$row < 0 || $column < 0} {
            error "$cell $name has no grid point at $slew ns, $load pF at $corner"
        }
        return [lindex [dict get $arc tables $table] $row $column]
    }
    error "$cell has no arc $name at $corner"
}

# The -fall lines of clkinvkapwr_2 cover A falling and Y rising, which
# the PMOS pulls up. At tt_aged its PMOS are fresh, and at tt_aged_bti
# they carry their bias-temperature shift.
test derate-bti-1 {clkinvkapwr_2's -late -fall factor at tt_aged_bti is the table ratio at its setting point and exceeds tt_aged's} -body {
    set cell sky130_fd_sc_hd__lpflow_clkinvkapwr_2
    set header {cell edge bound factor arc table slew_ns load_pf fresh_ps aged_ps least most points}
    set lines {}
    foreach aged {tt_aged tt_aged_bti} {
        foreach {number fields} [tardy::read_table [tardy::build derate $aged lines.tsv] $header lines derate] {
            lassign $fields name edge bound factor arc table slew load
            if {$name eq $cell && $edge eq "fall" && $bound eq "late"} {
                dict set lines $aged [list $factor $arc $table $slew $load]
            }
        }
    }
    lassign [dict get $lines tt_aged_bti] factor arc table slew load
    set fresh [table_entry tt_extracted $cell $arc $table $slew $load]
    set aged [table_entry tt_aged_bti $cell $arc $table $slew $load]
    set ratio [expr {$aged / $fresh}]
    list $table [expr {abs($ratio - $factor) < 5e-5}] [expr {$factor > [lindex [dict get $lines tt_aged] 0]}]
} -result {cell_rise 1 1}

cleanupTests
