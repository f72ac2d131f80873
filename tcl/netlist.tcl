# ==========================================================================
# netlist.tcl  Cell subcircuit reader and aged netlist writer
# ==========================================================================

namespace eval tardy::netlist {}

# ------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------

# Joins continuation lines and drops comments, keeping the line text
proc tardy::netlist::logical_lines {text} {
    set lines {}
    foreach raw [split $text \n] {
        set line [string trimright $raw]
        set dollar [string first " \$" $line]
        if {$dollar >= 0} {
            set line [string trimright [string range $line 0 $dollar]]
        }
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                tardy::fail "netlist starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# One subcircuit: name, ports, transistors and the remaining lines
proc tardy::netlist::parse {text} {
    set name ""
    set ports {}
    set devices {}
    set others {}
    set ended 0
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$name ne ""} {
                tardy::fail "netlist holds more than one .subckt"
            }
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
            if {$name eq "" || [llength $ports] == 0} {
                tardy::fail "garbled .subckt line: $line"
            }
            continue
        }
        if {$first eq ".ends"} {
            set ended 1
            continue
        }
        if {$name eq "" || $ended} {
            continue
        }
        if {[string match x* $first]} {
            lappend devices [device $words]
        } else {
            lappend others $line
        }
    }
    if {$name eq ""} {
        tardy::fail "netlist has no .subckt line"
    }
    if {!$ended} {
        tardy::fail "subcircuit $name has no .ends"
    }
    return [dict create name $name ports $ports devices $devices others $others]
}

proc tardy::netlist::device {words} {
    set nodes {}
    set model ""
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] > 0} {
            lassign [split $word =] key value
            dict set parameters [string tolower $key] $value
        } elseif {[dict size $parameters] == 0} {
            lappend nodes $word
        } else {
            tardy::fail "garbled device line: [join $words]"
        }
    }
    if {[llength $nodes] != 5} {
        tardy::fail "device [lindex $words 0] needs four nodes and a model: [join $words]"
    }
    set model [lindex $nodes 4]
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            tardy::fail "device [lindex $words 0] has no $key"
        }
    }
    if {[tardy::kit::is_nmos $model]} {
        set type nmos
    } elseif {[tardy::kit::is_pmos $model]} {
        set type pmos
    } else {
        tardy::fail "device [lindex $words 0] has a model that the kit does not list: $model"
    }
    set scale [tardy::kit::get scale]
    return [dict create name [lindex $words 0] \
        drain [lindex $nodes 0] gate [lindex $nodes 1] source [lindex $nodes 2] bulk [lindex $nodes 3] \
        model $model type $type parameters $parameters \
        width [expr {[tardy::spice_number [dict get $parameters w]] * $scale}] \
        length [expr {[tardy::spice_number [dict get $parameters l]] * $scale}]]
}

proc tardy::netlist::read {path} {
    return [parse [tardy::read_file $path]]
}

proc tardy::netlist::nmos {parsed} {
    return [of_type $parsed nmos]
}

proc tardy::netlist::pmos {parsed} {
    return [of_type $parsed pmos]
}

proc tardy::netlist::of_type {parsed type} {
    set found {}
    foreach device [dict get $parsed devices] {
        if {[dict get $device type] eq $type} {
            lappend found $device
        }
    }
    return $found
}

# Device geometry key: model, width and length in metres
proc tardy::netlist::geometry {device} {
    return [list [dict get $device model] [format %.4g [dict get $device width]] [format %.4g [dict get $device length]]]
}

# Nets of a subcircuit, ports first
proc tardy::netlist::nets {parsed} {
    set nets [dict get $parsed ports]
    foreach device [dict get $parsed devices] {
        foreach role {drain gate source bulk} {
            set net [dict get $device $role]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# ------------------------------------------------------------------
# Aged netlist
# ------------------------------------------------------------------

# A shift is placed as a DC source in series with the gate of one device,
# because the kit subcircuit does not let an instance line set delvto. The
# source lowers the gate of an NMOS and raises that of a PMOS by the
# shift, so that Vgs of the one and Vsg of the other fall by exactly it.
proc tardy::netlist::age {text shifts} {
    set parsed [parse $text]
    set types {}
    foreach device [dict get $parsed devices] {
        dict set types [string tolower [dict get $device name]] [dict get $device type]
    }
    dict for {name shift} $shifts {
        if {![dict exists $types [string tolower $name]]} {
            tardy::fail "shift names device $name, which [dict get $parsed name] does not hold"
        }
        if {![string is double -strict $shift]} {
            tardy::fail "shift of $name is not a number: '$shift'"
        }
    }
    set output {}
    set sources {}
    foreach raw [split [string trimright $text \n] \n] {
        set words [regexp -all -inline {\S+} $raw]
        set first [lindex $words 0]
        set key ""
        dict for {name shift} $shifts {
            if {[string equal -nocase $name $first]} {
                set key $name
            }
        }
        if {$key eq ""} {
            if {[string tolower $first] eq ".ends"} {
                foreach source $sources {
                    lappend output $source
                }
            }
            lappend output $raw
            continue
        }
        set gate [lindex $words 2]
        set shift [dict get $shifts $key]
        if {[dict get $types [string tolower $key]] eq "nmos"} {
            set inner hcg_$key
            lappend sources [format "Vhc_%s %s %s %.9g" $key $gate $inner $shift]
        } else {
            set inner btg_$key
            lappend sources [format "Vbt_%s %s %s %.9g" $key $inner $gate $shift]
        }
        lset words 2 $inner
        lappend output [join $words " "]
    }
    return "[join $output \n]\n"
}
