# ==========================================================================
# configuration.tcl  Sign-off configurations and the one in use
# ==========================================================================

namespace eval tardy::configuration {
    variable loaded {}
    variable pending {}
    variable current lpflow
}

proc tardy::configuration::load {{path ""}} {
    variable loaded
    variable pending
    if {$path eq ""} {
        set path [tardy::source_path signoff configurations.tcl]
    }
    set pending {}
    tardy::read_data $path [dict create configuration [namespace current]::collect]
    if {[dict size $pending] == 0} {
        tardy::fail "$path names no configuration"
    }
    dict for {name body} $pending {
        if {[dict exists $body sample] && ![dict exists $pending [dict get $body sample]]} {
            tardy::fail "$path: configuration $name samples [dict get $body sample], which it does not name"
        }
    }
    set loaded $pending
    return $loaded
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

# The configuration that a run builds and signs off
proc tardy::configuration::use {name} {
    variable current
    get $name
    set current $name
    return $name
}

proc tardy::configuration::current {} {
    variable current
    return $current
}

# Path designs of the configuration in use
proc tardy::configuration::paths {} {
    return [get [current] paths]
}
