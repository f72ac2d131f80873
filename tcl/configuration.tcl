# ==========================================================================
# configuration.tcl  Sign-off configurations and the one in use
# ==========================================================================

namespace eval tardy::configuration {
    variable loaded  {}
    variable pending {}
    variable corners {}
    variable pending_corners {}
    variable current lpflow

    # Netlist variants that the netlists and shift stages write, and the
    # scenario keys without which the shift stage writes none
    variable variants {tt_plain tt_extracted tt_aged tt_aged_bti}
    variable variant_keys {tt_aged_bti bti_shift_mv}
    variable corner_keys {process vdd temperature netlist liberty fresh grid}
}

proc tardy::configuration::load {{path ""}} {
    variable loaded
    variable pending
    if {$path eq ""} {
        set path [tardy::source_path signoff configurations.tcl]
    }
    variable corners
    variable pending_corners
    set pending {}
    set pending_corners {}
    tardy::read_data $path [dict create configuration [namespace current]::collect \
        corner [namespace current]::collect_corner]
    set found $pending_corners
    if {[dict size $pending] == 0} {
        tardy::fail "$path names no configuration"
    }
    check_corners $path $found
    dict for {name body} $pending {
        if {[dict exists $body sample] && ![dict exists $pending [dict get $body sample]]} {
            tardy::fail "$path: configuration $name samples [dict get $body sample], which it does not name"
        }
        foreach corner [dict get $body corners] {
            if {![dict exists $found $corner]} {
                tardy::fail "$path: configuration $name names corner $corner, which no corner entry describes"
            }
        }
    }
    set corners $found
    set loaded $pending
    return $loaded
}

proc tardy::configuration::collect_corner {name body} {
    variable corner_keys
    variable pending_corners
    if {[catch {dict size $body}]} {
        tardy::fail "corner $name is not a list of keys and values"
    }
    foreach key $corner_keys {
        if {![dict exists $body $key]} {
            tardy::fail "corner $name has no '$key'"
        }
    }
    dict for {key value} $body {
        if {$key ni $corner_keys} {
            tardy::fail "corner $name has an unknown key '$key'"
        }
    }
    if {[dict exists $pending_corners $name]} {
        tardy::fail "corner $name is named twice"
    }
    dict set pending_corners $name $body
}

# Every corner must name a netlist variant that a stage writes, a fresh
# corner of the table that is itself fresh, and a grid role
proc tardy::configuration::check_corners {path found} {
    variable variants
    dict for {name body} $found {
        if {[dict get $body netlist] ni $variants} {
            tardy::fail "$path: corner $name names netlist variant '[dict get $body netlist]', which no stage writes ([join $variants {, }])"
        }
        set fresh [dict get $body fresh]
        if {$fresh ne ""} {
            if {![dict exists $found $fresh]} {
                tardy::fail "$path: corner $name names fresh corner '$fresh', which no corner entry describes"
            }
            if {[dict get $found $fresh fresh] ne ""} {
                tardy::fail "$path: corner $name names fresh corner '$fresh', which is aged itself"
            }
        }
        if {[dict get $body grid] ni {refine take}} {
            tardy::fail "$path: corner $name has grid '[dict get $body grid]', not refine or take"
        }
        foreach key {vdd temperature} {
            if {![string is double -strict [dict get $body $key]]} {
                tardy::fail "$path: corner $name has $key '[dict get $body $key]', which is not a number"
            }
        }
    }
}

proc tardy::configuration::collect {name body} {
    variable pending
    if {[catch {dict size $body}]} {
        tardy::fail "configuration $name is not a list of keys and values"
    }
    foreach key {cells corners paths} {
        if {![dict exists $body $key] || [llength [dict get $body $key]] == 0} {
            tardy::fail "configuration $name has no '$key'"
        }
    }
    dict for {key value} $body {
        if {$key ni {cells corners paths sample}} {
            tardy::fail "configuration $name has an unknown key '$key'"
        }
    }
    if {[dict exists $pending $name]} {
        tardy::fail "configuration $name is named twice"
    }
    dict set pending $name $body
}

proc tardy::configuration::names {} {
    variable loaded
    if {$loaded eq ""} {
        load
    }
    return [dict keys $loaded]
}

proc tardy::configuration::get {name {key ""}} {
    variable loaded
    if {$loaded eq ""} {
        load
    }
    if {![dict exists $loaded $name]} {
        tardy::fail "unknown configuration '$name'; signoff/configurations.tcl names [join [dict keys $loaded] {, }]"
    }
    if {$key eq ""} {
        return [dict get $loaded $name]
    }
    if {![dict exists $loaded $name $key]} {
        return ""
    }
    return [dict get $loaded $name $key]
}

# The configurations that a run builds and signs off, the first of them
# the one whose name a single answer needs
proc tardy::configuration::use {names} {
    variable current
    if {[catch {llength $names} count]} {
        tardy::fail "configuration list '$names' is not a well-formed list"
    }
    if {$count == 0} {
        tardy::fail "no configuration is named"
    }
    foreach name $names {
        get $name
    }
    if {[llength [lsort -unique $names]] != $count} {
        tardy::fail "configuration list '$names' names one twice"
    }
    set current $names
    return $names
}

proc tardy::configuration::current {} {
    variable current
    return [lindex $current 0]
}

proc tardy::configuration::in_use {} {
    variable current
    return $current
}

# Cells and corners of the configurations in use, in their order
proc tardy::configuration::union {key} {
    set found {}
    foreach name [in_use] {
        foreach item [get $name $key] {
            if {$item ni $found} {
                lappend found $item
            }
        }
    }
    return $found
}

# Corners of one cell: those of the configurations in use that name it,
# or every corner in use for a cell that none names
proc tardy::configuration::cell_corners {cell} {
    set found {}
    foreach name [in_use] {
        if {$cell in [get $name cells]} {
            foreach corner [get $name corners] {
                if {$corner ni $found} {
                    lappend found $corner
                }
            }
        }
    }
    if {[llength $found] == 0} {
        return [union corners]
    }
    return $found
}

proc tardy::configuration::corner {name {key ""}} {
    variable corners
    variable loaded
    if {$loaded eq ""} {
        load
    }
    if {![dict exists $corners $name]} {
        tardy::fail "unknown corner '$name'; signoff/configurations.tcl describes [join [dict keys $corners] {, }]"
    }
    if {$key eq ""} {
        return [dict get $corners $name]
    }
    return [dict get $corners $name $key]
}

# Aged corners among the given ones, each with its fresh corner
proc tardy::configuration::aged_pairs {corners} {
    set pairs {}
    foreach corner $corners {
        set fresh [corner $corner fresh]
        if {$fresh ne ""} {
            lappend pairs $corner $fresh
        }
    }
    return $pairs
}

# The kit Liberty of a corner, beside the kit's own
proc tardy::configuration::corner_liberty {name} {
    set path [file join [file dirname [tardy::kit::path liberty]] [corner $name liberty]]
    if {![file exists $path]} {
        tardy::fail "corner $name names kit Liberty $path, which is missing"
    }
    return $path
}

# Path designs of the configuration in use
proc tardy::configuration::paths {} {
    return [get [current] paths]
}

# Configurations in use that give a cell the corner
proc tardy::configuration::naming {cell corner} {
    set found {}
    foreach name [in_use] {
        if {$corner in [get $name corners] && ($cell in [get $name cells] || $cell ni [union cells])} {
            lappend found $name
        }
    }
    return $found
}

# A corner whose netlist variant the shift stage writes only from a
# scenario key cannot be built from a scenario without it
proc tardy::configuration::check_scenario {cell corners scenario} {
    variable variant_keys
    foreach corner $corners {
        set variant [corner $corner netlist]
        if {[dict exists $variant_keys $variant] && ![dict exists $scenario [dict get $variant_keys $variant]]} {
            set key [dict get $variant_keys $variant]
            tardy::fail "corner $corner of configuration [join [naming $cell $corner] {, }] needs scenario key '$key' for its $variant netlists, and scenario [dict get $scenario path] gives none; give the key, or select configurations without the corner (-configuration)"
        }
    }
}

proc tardy::configuration::corner_names {} {
    variable corners
    variable loaded
    if {$loaded eq ""} {
        load
    }
    return [dict keys $corners]
}

# Configurations outside those in use that name a corner, as the
# subject of a sentence: "lpflow_ss_bti names", "A and B name"
proc tardy::configuration::outside {corner} {
    set found {}
    foreach name [names] {
        if {$name ni [in_use] && $corner in [get $name corners]} {
            lappend found $name
        }
    }
    switch -- [llength $found] {
        0       { return "no configuration names" }
        1       { return "[lindex $found 0] names" }
        default { return "[join [lrange $found 0 end-1] {, }] and [lindex $found end] name" }
    }
}
