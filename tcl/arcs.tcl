# ==========================================================================
# arcs.tcl  Cell data, Boolean functions and timing arcs
# ==========================================================================

namespace eval tardy::cells {
    variable library {}
}

# ------------------------------------------------------------------
# Cell data
# ------------------------------------------------------------------

proc tardy::cells::load {{path ""}} {
    variable library
    if {$path eq ""} {
        set path [tardy::source_path cells lpflow.tcl]
    }
    variable pending {}
    tardy::read_data $path [dict create \
        supplies [list [namespace current]::collect_section supplies] \
        pg_types [list [namespace current]::collect_section pg_types] \
        cell [namespace current]::collect_cell]
    set library $pending
    foreach key {supplies pg_types cells} {
        if {![dict exists $library $key]} {
            tardy::fail "$path has no $key"
        }
    }
    return $library
}

proc tardy::cells::collect_section {name body} {
    variable pending
    if {[catch {dict size $body}]} {
        tardy::fail "$name is not a list of names and values"
    }
    dict set pending $name $body
}

proc tardy::cells::collect_cell {name body} {
    variable pending
    if {[catch {dict size $body}]} {
        tardy::fail "cell $name is not a list of keys and values"
    }
    foreach key {inputs outputs power ground enables data_pins attributes} {
        if {![dict exists $body $key]} {
            tardy::fail "cell $name has no '$key'"
        }
    }
    dict for {key value} $body {
        if {$key ni {inputs outputs power ground enables data_pins attributes latch stored storage}} {
            tardy::fail "cell $name has an unknown key '$key'"
        }
    }
    dict set pending cells $name $body
}

proc tardy::cells::get {cell {key ""}} {
    variable library
    if {$library eq ""} {
        load
    }
    if {![dict exists $library cells $cell]} {
        tardy::fail "cell $cell is not described in cells/lpflow.tcl"
    }
    if {$key eq ""} {
        return [dict get $library cells $cell]
    }
    return [dict get $library cells $cell $key]
}

proc tardy::cells::names {} {
    variable library
    if {$library eq ""} {
        load
    }
    return [dict keys [dict get $library cells]]
}

proc tardy::cells::supplies {} {
    variable library
    if {$library eq ""} {
        load
    }
    return [dict get $library supplies]
}

proc tardy::cells::pg_type {pin} {
    variable library
    if {$library eq ""} {
        load
    }
    if {![dict exists $library pg_types $pin]} {
        tardy::fail "supply pin $pin has no pg_type in cells/lpflow.tcl"
    }
    return [dict get $library pg_types $pin]
}

# ------------------------------------------------------------------
# Boolean functions
# ------------------------------------------------------------------

# Liberty function to a Tcl expression over the given pins
proc tardy::cells::expression {function pins} {
    set text $function
    if {[regexp {[^A-Za-z0-9_!&|^()+* ]} $text bad]} {
        tardy::fail "function '$function' holds '$bad'"
    }
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|^()+*]} $text]
    set result ""
    foreach token $tokens {
        switch -- $token {
            & - * { append result " && " }
            | - + { append result " || " }
            ^ { append result " ^ " }
            ! { append result "!" }
            ( - ) { append result $token }
            default {
                if {$token ni $pins} {
                    tardy::fail "function '$function' names $token, which is not a pin"
                }
                append result "\$value($token)"
            }
        }
    }
    return $result
}

proc tardy::cells::evaluate {function assignment} {
    array set value $assignment
    set code [expression $function [array names value]]
    return [expr "($code) ? 1 : 0"]
}

# ------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------

proc tardy::cells::when_text {state} {
    set terms {}
    foreach {pin level} $state {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Combinational arcs from the Boolean difference of each output function.
# Each arc is a dict: pin, output, sense and the sensitising side states.
proc tardy::cells::arcs {cell} {
    set data [get $cell]
    if {[dict exists $data latch]} {
        return [latch_arcs $cell]
    }
    set inputs [dict get $data inputs]
    set arcs {}
    foreach {output function} [dict get $data outputs] {
        foreach pin $inputs {
            set sides [lsearch -all -inline -not -exact $inputs $pin]
            set states {}
            set senses {}
            set count [llength $sides]
            for {set code 0} {$code < (1 << $count)} {incr code} {
                set state {}
                for {set bit 0} {$bit < $count} {incr bit} {
                    lappend state [lindex $sides $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
                }
                set low [evaluate $function [concat $state [list $pin 0]]]
                set high [evaluate $function [concat $state [list $pin 1]]]
                if {$low == $high} {
                    continue
                }
                lappend states $state
                lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
            }
            if {[llength $states] == 0} {
                continue
            }
            set unique [lsort -unique $senses]
            set sense [expr {[llength $unique] == 1 ? [lindex $unique 0] : "non_unate"}]
            lappend arcs [dict create pin $pin output $output function $function sense $sense states $states]
        }
    }
    return $arcs
}

# A latch has its data arc through the open latch, written with no when
# as in the kit, and the opening edge of its enable as a rising_edge arc
# whose output takes either level.
proc tardy::cells::latch_arcs {cell} {
    set data [get $cell]
    set fields [lrange [dict get $data latch] 2 end]
    foreach key {data_in enable} {
        if {![dict exists $fields $key]} {
            tardy::fail "latch of $cell has no $key"
        }
    }
    set input [dict get $fields data_in]
    set enable [dict get $fields enable]
    set outputs [dict get $data outputs]
    if {[dict size $outputs] != 1} {
        tardy::fail "latch $cell must have one output, not [dict keys $outputs]"
    }
    lassign $outputs output function
    return [list \
        [dict create pin $input output $output function $function sense positive_unate type combinational \
            states [list [list $enable 1]] when ""] \
        [dict create pin $enable output $output function $function sense non_unate type rising_edge \
            states [list {}] when "" data $input]]
}
