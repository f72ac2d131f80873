# ==========================================================================
# wave.tcl  Raw waveform reader and trapezoidal integration
# ==========================================================================

namespace eval tardy::wave {}

# ------------------------------------------------------------------
# ASCII raw files
# ------------------------------------------------------------------

# Vector names are lowercased and kept as written, for example
# i(@m.xdut.x3.msky130_fd_pr__nfet_01v8[id]). The scale vector (time or
# the swept source) is the first key of the dict.
proc tardy::wave::read_raw {path} {
    set text [tardy::read_file $path]
    set start [string first "\nValues:" "\n$text"]
    if {$start < 0} {
        if {[string first "\nBinary:" "\n$text"] >= 0} {
            tardy::fail "raw file $path is binary, not ASCII"
        }
        tardy::fail "raw file $path has no Values: line"
    }
    set header [string range $text 0 [expr {$start - 1}]]
    set body [string range $text [expr {$start + [string length "Values:"]}] end]

    # Header
    foreach {key label} {flags Flags: variables {No. Variables:} points {No. Points:}} {
        set pattern "^[string map {. \\.} $label]\\s*(.*)\$"
        if {![regexp -line $pattern $header -> value]} {
            tardy::fail "raw file $path: header has no '$label' line"
        }
        set found($key) [string trim $value]
    }
    if {[string match -nocase *complex* $found(flags)]} {
        tardy::fail "raw file $path holds complex data, which is not read"
    }
    foreach key {variables points} {
        if {![string is integer -strict $found($key)] || $found($key) < 1} {
            tardy::fail "raw file $path: No. [string totitle $key] is not a count: '$found($key)'"
        }
    }
    set count $found(variables)
    set points $found(points)
    set marker [string first "\nVariables:" "\n$header"]
    if {$marker < 0} {
        tardy::fail "raw file $path: header has no Variables: line"
    }
    set names {}
    foreach line [lrange [split [string range $header $marker end] \n] 1 end] {
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 3 || [lindex $words 0] ne [llength $names]} {
            tardy::fail "raw file $path: garbled variable line '[string trim $line]'"
        }
        lappend names [string tolower [lindex $words 1]]
    }
    if {[llength $names] != $count} {
        tardy::fail "raw file $path: header lists [llength $names] variables but No. Variables is $count"
    }
    if {[llength [lsort -unique $names]] != $count} {
        tardy::fail "raw file $path: a variable name is given twice"
    }

    # Values: each point is its index followed by one value per variable
    set tokens [regexp -all -inline {\S+} $body]
    set stride [expr {$count + 1}]
    set complete [expr {[llength $tokens] / $stride}]
    if {$complete < $points} {
        tardy::fail "raw file $path is cut short: $complete of $points points"
    }
    if {[llength $tokens] != $points * $stride} {
        tardy::fail "raw file $path holds more values than its $points points"
    }
    set columns [lrepeat $count {}]
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        set index [lindex $tokens $position]
        if {$index ne $point} {
            tardy::fail "raw file $path: point $point is numbered '$index'"
        }
        incr position
        for {set column 0} {$column < $count} {incr column} {
            set value [lindex $tokens $position]
            if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]} {
                tardy::fail "raw file $path: garbled number '$value' at point $point of [lindex $names $column]"
            }
            lset columns $column end+1 $value
            incr position
        }
    }
    set vectors [dict create]
    foreach name $names values $columns {
        dict set vectors $name $values
    }
    return $vectors
}

# A vector by its bare name, as ngspice may wrap it in v() or i()
proc tardy::wave::vector {vectors name} {
    set name [string tolower $name]
    foreach candidate [list $name v($name) i($name)] {
        if {[dict exists $vectors $candidate]} {
            return [dict get $vectors $candidate]
        }
    }
    tardy::fail "no vector $name among: [join [dict keys $vectors] { }]"
}

proc tardy::wave::scale {vectors} {
    return [lindex [dict values $vectors] 0]
}

# ------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------

# Trapezoidal rule over the recorded points. The window ends are placed
# by linear interpolation, so the points themselves are never resampled.
proc tardy::wave::trapezoid {times values from to} {
    set count [llength $times]
    if {$count != [llength $values]} {
        tardy::fail "waveform holds [llength $times] times but [llength $values] values"
    }
    if {$count < 2} {
        tardy::fail "waveform holds fewer than two points"
    }
    if {$from > $to} {
        tardy::fail "window starts at $from after its end at $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        tardy::fail "window $from to $to is not inside the waveform, [lindex $times 0] to [lindex $times end]"
    }
    set total 0.0
    set t0 [lindex $times 0]
    set y0 [lindex $values 0]
    for {set index 1} {$index < $count} {incr index} {
        set t1 [lindex $times $index]
        set y1 [lindex $values $index]
        if {$t1 < $t0} {
            tardy::fail "waveform time falls from $t0 to $t1 at point $index"
        }
        if {$t1 > $t0 && $t1 > $from && $t0 < $to} {
            set left [expr {max($t0, $from)}]
            set right [expr {min($t1, $to)}]
            set slope [expr {($y1 - $y0) / ($t1 - $t0)}]
            set yleft [expr {$y0 + $slope * ($left - $t0)}]
            set yright [expr {$y0 + $slope * ($right - $t0)}]
            set total [expr {$total + 0.5 * ($yleft + $yright) * ($right - $left)}]
        }
        if {$t1 >= $to} {
            break
        }
        set t0 $t1
        set y0 $y1
    }
    return $total
}
