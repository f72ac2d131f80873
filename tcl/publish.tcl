# ==========================================================================
# publish.tcl  Stage 6: Liberty from the tables that passed
# ==========================================================================

namespace eval tardy::publish {}

# ------------------------------------------------------------------
# Pending rows
# ------------------------------------------------------------------

# Rows of signoff/pending as {key reason} pairs
proc tardy::publish::pending_rows {{path ""}} {
    if {$path eq ""} {
        set path [tardy::source_path signoff pending]
    }
    set rows {}
    foreach line [split [tardy::read_file $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            tardy::fail "$path: row has no reason: $line"
        }
        lappend rows $key $reason
    }
    return $rows
}

# What a row leaves out of the written library. A row whose item is a
# wildcard for every cell leaves nothing out, because a miss is listed by
# name before its part is dropped.
proc tardy::publish::left_out {rows} {
    set cells {}
    set corners {}
    set arcs {}
    foreach {key reason} $rows {
        if {[regexp {^lpflow:liberty:([^/*]+)/([^/]+)/present$} $key -> cell corner]} {
            lappend cells [list $cell $corner]
        } elseif {[regexp {^lpflow:liberty:([^/*]+)/present$} $key -> corner]} {
            lappend corners $corner
        } elseif {[regexp {^tardy:arc:([^/*]+)/([^/*]+)/([^/*]+)/([^/*]+)$} $key -> cell corner pin output]} {
            lappend arcs [list $cell $corner $pin $output]
        }
    }
    return [dict create cells $cells corners $corners arcs $arcs]
}

proc tardy::publish::cell_left_out {omitted cell corner} {
    if {$corner in [dict get $omitted corners]} {
        return 1
    }
    foreach pair [dict get $omitted cells] {
        lassign $pair name which
        if {$name eq $cell && [string match $which $corner]} {
            return 1
        }
    }
    return 0
}

# ------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------

proc tardy::publish::library_name {corner} {
    return tardy_lpflow_$corner
}

proc tardy::publish::run {cells corners} {
    set omitted [left_out [pending_rows]]
    set folder [tardy::stage_begin lib]
    set written {}
    foreach corner $corners {
        if {$corner in [dict get $omitted corners]} {
            tardy::say "publish: corner $corner is left out by signoff/pending"
            continue
        }
        set data {}
        foreach cell $cells {
            if {[cell_left_out $omitted $cell $corner]} {
                tardy::say "publish: $cell at $corner is left out by signoff/pending"
                continue
            }
            set tables [tardy::characterise::load_tables $corner $cell]
            set kept {}
            foreach arc [dict get $tables arcs] {
                if {[list $cell $corner [dict get $arc pin] [dict get $arc output]] in [dict get $omitted arcs]} {
                    tardy::say "publish: $cell [dict get $arc pin] to [dict get $arc output] at $corner is left out by signoff/pending"
                    continue
                }
                lappend kept $arc
            }
            dict set tables arcs $kept
            lappend data $tables
        }
        if {[llength $data] == 0} {
            tardy::fail "publish: every cell of corner $corner is left out, so list the corner itself"
        }
        set name [library_name $corner]
        tardy::liberty::write [file join $folder $corner $name.lib] $name $data
        lappend written $corner/$name.lib
    }

    # The derate lines go with the aged library they stand for
    if {"tt_aged" in $corners && "tt_aged" ni [dict get $omitted corners]} {
        set sdc [tardy::build derate derate.sdc]
        if {![file exists $sdc]} {
            tardy::fail "publish: $sdc is missing; run the derate stage"
        }
        file copy $sdc [file join $folder tt_aged derate.sdc]
        lappend written tt_aged/derate.sdc
    }
    tardy::stage_end lib
    tardy::say "publish: wrote [join $written {, }]"
}
