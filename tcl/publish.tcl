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
    set number 0
    foreach line [split [tardy::read_file $path] \n] {
        incr number

        # signoff splits a row on characters that Tcl does not count as
        # space (0x1c to 0x1f among them), so it would read another key
        if {[regexp {[\x00-\x08\x0b-\x1f\x7f]} $line control]} {
            tardy::fail [format "%s line %d holds the control character 0x%02x: %s" $path $number [scan $control %c] \
                [regsub -all {[\x00-\x1f\x7f]} $line ?]]
        }
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            tardy::fail "$path: row has no reason: $line"
        }
        set problem [row_problem $key]
        if {$problem ne ""} {
            tardy::fail "$path line $number: row $key $problem"
        }
        lappend rows $key $reason
    }
    return $rows
}

# Kinds of project row (tardy:KIND:ITEM) and the fields of their items,
# split on /. An ss or sg13g2 row stands for a whole part that has no cell
# or corner described yet, so its item is * alone.
proc tardy::publish::row_kinds {} {
    return {
        arc        {cell corner pin output}
        constraint {cell corner group table}
        test       {test}
        ss      {part}
        sg13g2  {part}
    }
}

# What is wrong with the key of a row, or nothing. Of signoff's own rows
# only a cell row of a configuration's library is judged, because publish
# reads it.
proc tardy::publish::row_problem {key} {
    set parts [split $key :]
    set name [lindex $parts 0]
    if {$name eq "tardy"} {
        return [project_row_problem $parts]
    }
    if {[llength $parts] == 3 && [lindex $parts 1] eq "liberty" && $name in [tardy::configuration::names]} {
        set fields [split [lindex $parts 2] /]
        if {[llength $fields] == 3 && [lindex $fields 2] eq "present"} {
            return [liberty_row_problem $name {*}[lrange $fields 0 1]]
        }
    }
    return ""
}

proc tardy::publish::project_row_problem {parts} {
    set kinds [row_kinds]
    if {[llength $parts] != 3} {
        return "has [llength $parts] parts between colons, and a project row has three (tardy:KIND:ITEM)"
    }
    lassign $parts - kind item
    if {![dict exists $kinds $kind]} {
        return "names the unknown kind '$kind'; project rows are of the kinds [join [lmap known [dict keys $kinds] {string cat tardy:$known}] {, }]"
    }

    # A lone * covers every item of a kind, and a listed miss names one test
    if {$item eq "*"} {
        if {$kind eq "test"} {
            return "names no test, and a tardy:test row names exactly one test, never a wildcard"
        }
        return ""
    }
    set names [dict get $kinds $kind]
    set fields [split $item /]
    if {[llength $fields] != [llength $names]} {
        return "has [llength $fields] fields, and a tardy:$kind row has [llength $names] ([join $names /])"
    }
    switch -- $kind {
        arc {
            return [arc_row_problem {*}$fields]
        }
        constraint {
            return [constraint_row_problem {*}$fields]
        }
        test {
            if {[string first * $item] >= 0} {
                return "names tests by the pattern '$item', and a tardy:test row names exactly one test, never a wildcard"
            }
            return ""
        }
        default {
            return "names '$item', and a tardy:$kind row stands for the whole part with the item *"
        }
    }
}

# Names that a field of a row matches, exactly or with * as its only
# wildcard
proc tardy::publish::field_matches {field names} {
    return [lsearch -all -inline -glob $names [string map {\\ \\\\ ? \\? [ \\[ ] \\]} $field]]
}

# Corners that some configuration builds
proc tardy::publish::known_corners {} {
    set corners {}
    foreach name [tardy::configuration::names] {
        foreach corner [tardy::configuration::get $name corners] {
            if {$corner ni $corners} {
                lappend corners $corner
            }
        }
    }
    return $corners
}

proc tardy::publish::arc_row_problem {cell corner pin output} {
    set cells [field_matches $cell [tardy::cells::names]]
    if {[llength $cells] == 0} {
        return "names the unknown cell '$cell'; cells/lpflow.tcl describes [join [tardy::cells::names] {, }]"
    }
    if {[llength [field_matches $corner [known_corners]]] == 0} {
        return "names the unknown corner '$corner'; signoff/configurations.tcl builds [join [known_corners] {, }]"
    }

    # The pin and the output must be pins of one cell that the row names
    set held [lmap name $cells {
        if {[llength [field_matches $pin [tardy::cells::get $name inputs]]] == 0} continue
        set name
    }]
    if {[llength $held] == 0} {
        if {$cells ne [list $cell]} {
            return "names pin '$pin', which no cell that '$cell' matches has as an input"
        }
        return "names pin '$pin', which is not an input pin of $cell ([join [tardy::cells::get $cell inputs] {, }])"
    }
    set held [lmap name $held {
        if {[llength [field_matches $output [dict keys [tardy::cells::get $name outputs]]]] == 0} continue
        set name
    }]
    if {[llength $held] == 0} {
        if {$cells ne [list $cell]} {
            return "names output '$output', which no cell that '$cell' matches with input pin '$pin' has as an output"
        }
        return "names output '$output', which is not an output pin of $cell ([join [dict keys [tardy::cells::get $cell outputs]] {, }])"
    }
    return ""
}

proc tardy::publish::constraint_row_problem {cell corner group table} {
    set latches [lmap name [tardy::cells::names] {
        if {![dict exists [tardy::cells::get $name] latch]} continue
        set name
    }]
    if {[llength [field_matches $cell $latches]] == 0} {
        return "names '$cell', which is no latch that cells/lpflow.tcl describes ([join $latches {, }])"
    }
    if {[llength [field_matches $corner [known_corners]]] == 0} {
        return "names the unknown corner '$corner'; signoff/configurations.tcl builds [join [known_corners] {, }]"
    }
    if {[llength [field_matches $group/$table [tardy::characterise::constraint_table_names]]] == 0} {
        return "names '$group/$table', which is not a constraint table ([join [tardy::characterise::constraint_table_names] {, }])"
    }
    return ""
}

proc tardy::publish::liberty_row_problem {name cell corner} {
    set cells [tardy::configuration::get $name cells]
    if {[llength [field_matches $cell [tardy::cells::names]]] == 0} {
        return "names the unknown cell '$cell'; cells/lpflow.tcl describes [join [tardy::cells::names] {, }]"
    }
    if {[llength [field_matches $cell $cells]] == 0} {
        return "names cell '$cell', which configuration $name does not hold ([join $cells {, }])"
    }
    set corners [tardy::configuration::get $name corners]
    if {[llength [field_matches $corner [known_corners]]] == 0} {
        return "names the unknown corner '$corner'; signoff/configurations.tcl builds [join [known_corners] {, }]"
    }
    if {[llength [field_matches $corner $corners]] == 0} {
        return "names corner '$corner', which configuration $name does not hold ([join $corners {, }])"
    }
    return ""
}

# Configurations of signoff, named by their locked limits files
proc tardy::publish::configurations {} {
    set names [lmap path [lsort [glob -nocomplain [tardy::source_path signoff *.limits.toml]]] {
        file rootname [file rootname [file tail $path]]
    }]
    if {[llength $names] == 0} {
        tardy::fail "no limits file under [tardy::source_path signoff]"
    }
    return $names
}

# Rows that name an accuracy gate of a configuration: its arcs, reference
# or spec check, by name, variant or wildcard. Such a row must never
# stand on the list. A row of no configuration and no project key fails.
proc tardy::publish::gate_rows {rows configurations} {
    set gates {}
    foreach {key reason} $rows {
        set parts [split $key :]
        set name [lindex $parts 0]
        set check [expr {[llength $parts] > 1 ? [lindex $parts 1] : "*"}]
        if {$name eq "tardy"} {
            continue
        }
        set configuration ""
        foreach candidate $configurations {
            if {$name eq $candidate || [string match $candidate-* $name] || [string match $name $candidate]} {
                set configuration $candidate
                foreach gate {arcs reference spec} {
                    if {[string match $check $gate] && $key ni $gates} {
                        lappend gates $key
                    }
                }
            }
        }
        if {$configuration eq ""} {
            tardy::fail "signoff/pending row $key names no configuration ([join $configurations {, }]) and no project key"
        }
    }
    return $gates
}

# What a row leaves out of the written library of a configuration. A row
# whose item is a wildcard for every cell leaves nothing out, because a
# miss is listed by name before its part is dropped.
proc tardy::publish::left_out {rows {configurations ""}} {
    if {$configurations eq ""} {
        set configurations [tardy::configuration::in_use]
    }
    set cells {}
    set corners {}
    set arcs {}
    set constraints {}
    foreach {key reason} $rows {
        if {[regexp {^tardy:arc:([^/*]+)/([^/*]+)/([^/*]+)/([^/*]+)$} $key -> cell corner pin output]} {
            lappend arcs [list $cell $corner $pin $output]
        } elseif {[regexp {^tardy:constraint:([^/*]+)/([^/*]+)/([^/*]+/[^/*]+)$} $key -> cell corner table]} {
            lappend constraints [list $cell $corner $table]
        } elseif {[regexp {^([^:]+):liberty:([^/*]+)/([^/]+)/present$} $key -> name cell corner] && $name in $configurations} {
            lappend cells [list $cell $corner]
        } elseif {[regexp {^([^:]+):liberty:([^/*]+)/present$} $key -> name corner] && $name in $configurations} {
            lappend corners $corner
        }
    }
    return [dict create cells $cells corners $corners arcs $arcs constraints $constraints]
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

# Everything that the written libraries leave out: the parts that rows
# name and every arc whose refined tables still miss, listed or not
proc tardy::publish::omissions {} {
    set omitted [left_out [pending_rows]]
    foreach miss [tardy::characterise::read_misses] {
        set arc [lmap field {cell corner pin output} {dict get $miss $field}]
        if {$arc ni [dict get $omitted arcs]} {
            dict lappend omitted arcs $arc
        }
    }
    foreach miss [tardy::characterise::read_constraint_misses] {
        set table [lmap field {cell corner table} {dict get $miss $field}]
        if {$table ni [dict get $omitted constraints]} {
            dict lappend omitted constraints $table
        }
    }
    return $omitted
}

# Misses that no arc or constraint row of signoff/pending names, each as
# a message
proc tardy::publish::disagreements {rows missed {constraints {}}} {
    set listed [dict get [left_out $rows] constraints]
    set messages {}
    foreach miss $constraints {
        set table [lmap field {cell corner table} {dict get $miss $field}]
        if {$table ni $listed} {
            lappend messages [format "%s %s at %s misses by %s ps at enable slew %s ns, data slew %s ns, %s of the bound, and no row of signoff/pending names tardy:constraint:%s" \
                [dict get $miss cell] [dict get $miss table] [dict get $miss corner] [dict get $miss difference_ps] \
                [dict get $miss enable_slew_ns] [dict get $miss data_slew_ns] [dict get $miss worst_ratio] [join $table /]]
        }
    }
    set listed [dict get [left_out $rows] arcs]
    foreach miss $missed {
        set arc [lmap field {cell corner pin output} {dict get $miss $field}]
        if {$arc ni $listed} {
            lappend messages [format "%s %s to %s at %s: %s misses by %s ps (%s%%) at %s ns, %s pF, and no row of signoff/pending names tardy:arc:%s" \
                [dict get $miss cell] [dict get $miss pin] [dict get $miss output] [dict get $miss corner] [dict get $miss table] \
                [dict get $miss difference_ps] [dict get $miss error_pct] [dict get $miss slew_ns] [dict get $miss load_pf] [join $arc /]]
        }
    }
    return [lsort -unique $messages]
}

# An arc or constraint row of a built cell under which nothing missed
# would drop a good table from the library, so it stops the stage before
# anything is written
proc tardy::publish::stale_rows {rows missed {built *} {constraints {}}} {
    set found [lmap miss $missed {lmap field {cell corner pin output} {dict get $miss $field}}]
    set stale {}
    foreach arc [dict get [left_out $rows] arcs] {
        if {$arc ni $found && ($built eq "*" || [lindex $arc 0] in $built)} {
            lappend stale "tardy:arc:[join $arc /]"
        }
    }
    if {[llength $stale] > 0} {
        tardy::fail "publish: nothing missed under the row(s) [join $stale {, }] of signoff/pending, so the arc would be left out of a library it passes; remove the row(s)"
    }
    set found [lmap miss $constraints {lmap field {cell corner table} {dict get $miss $field}}]
    foreach table [dict get [left_out $rows] constraints] {
        if {$table ni $found && ($built eq "*" || [lindex $table 0] in $built)} {
            lappend stale "tardy:constraint:[join $table /]"
        }
    }
    if {[llength $stale] > 0} {
        tardy::fail "publish: nothing missed under the row(s) [join $stale {, }] of signoff/pending, so the table would be left out of a library it passes; remove the row(s)"
    }
}

# ------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------

proc tardy::publish::library_name {corner} {
    return tardy_lpflow_$corner
}

proc tardy::publish::check {corners} {
    stale_rows [pending_rows] [tardy::characterise::read_misses] [tardy::characterise::cells_with_tables] \
        [tardy::characterise::read_constraint_misses]
    foreach corner $corners {
        if {[llength [tardy::characterise::cells_at $corner]] == 0} {
            tardy::fail "publish: no cell has tables at $corner; run the characterise stage"
        }
        foreach cell [tardy::characterise::cells_at $corner] {
            tardy::characterise::load_tables $corner $cell
        }
    }
    foreach {aged fresh} [tardy::configuration::aged_pairs $corners] {
        set path [tardy::build derate $aged [tardy::derate::file_name $aged]]
        if {![file exists $path]} {
            tardy::fail "publish: $path is missing; run the derate stage"
        }
    }
}

# Candidate tables of one corner's library, less what is left out
proc tardy::publish::library_data {corner cells omitted} {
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
                tardy::say "publish: $cell [dict get $arc pin] to [dict get $arc output] at $corner is left out"
                continue
            }
            lappend kept $arc
        }
        dict set tables arcs $kept
        foreach entry [dict get $omitted constraints] {
            lassign $entry name which table
            lassign [split $table /] group edge
            if {$name eq $cell && $which eq $corner && [dict exists $tables constraints tables $group [string map {_constraint ""} $edge]]} {
                tardy::say "publish: $cell $table at $corner is left out"
                dict unset tables constraints tables $group [string map {_constraint ""} $edge]
            }
        }
        lappend data $tables
    }
    if {[llength $data] == 0} {
        tardy::fail "publish: every cell of corner $corner is left out, so list the corner itself"
    }
    return $data
}

proc tardy::publish::run {corners} {
    set rows [pending_rows]
    stale_rows $rows [tardy::characterise::read_misses] [tardy::characterise::cells_with_tables] \
        [tardy::characterise::read_constraint_misses]
    set omitted [omissions]
    set folder [tardy::stage_begin lib]
    set written {}
    foreach corner $corners {
        if {$corner in [dict get $omitted corners]} {
            tardy::say "publish: corner $corner is left out by signoff/pending"
            continue
        }
        set name [library_name $corner]
        tardy::liberty::write [file join $folder $corner $name.lib] $name \
            [library_data $corner [tardy::characterise::cells_at $corner] $omitted]
        lappend written $corner/$name.lib
    }

    # The derate lines go beside the fresh library they are read with
    foreach {aged fresh} [tardy::configuration::aged_pairs $corners] {
        set file [tardy::derate::file_name $aged]
        if {$fresh in $corners && $fresh ni [dict get $omitted corners]} {
            file copy [tardy::build derate $aged $file] [file join $folder $fresh $file]
            lappend written $fresh/$file
        } else {
            tardy::say "publish: the $fresh library is not written, so $file is not published"
        }
    }
    tardy::stage_end lib
    tardy::say "publish: wrote [join $written {, }]"

    foreach message [disagreements $rows [tardy::characterise::read_misses] [tardy::characterise::read_constraint_misses]] {
        tardy::defer "publish: $message"
    }
}

# ------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------

# The committed samples of a configuration that samples a larger one,
# written from the larger build's tables, so that its CI build is
# compared with what make wrote for the same cells
proc tardy::publish::samples {folder} {
    set configuration [tardy::configuration::current]
    if {[tardy::configuration::get $configuration sample] eq ""} {
        tardy::fail "samples: configuration $configuration samples no other, so its samples are the published libraries"
    }
    set cells [tardy::configuration::get $configuration cells]
    set built [tardy::characterise::cells_with_tables]
    foreach cell $cells {
        if {$cell ni $built} {
            tardy::fail "samples: $cell of configuration $configuration has no tables under [tardy::build tables]"
        }
    }
    set omitted [omissions]
    set written {}
    foreach corner [tardy::configuration::get $configuration corners] {
        if {$corner in [dict get $omitted corners]} {
            continue
        }
        set name [library_name $corner]
        set path [file join $folder $configuration $corner $name.lib]
        tardy::liberty::write $path $name [library_data $corner $cells $omitted]
        lappend written $path
    }
    return $written
}

