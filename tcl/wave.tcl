# ==========================================================================
# wave.tcl  Raw waveform reader and trapezoidal integration
# ==========================================================================

namespace eval tardy::wave {}

# ------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------

# Vector names are lowercased and kept as written, for example
# i(@m.xdut.x3.msky130_fd_pr__nfet_01v8[id]). The scale vector (time or
# the swept source) is the first key of the dict. Binary files are read
# as well as ASCII, because long transients read about twenty times
# faster that way.
proc tardy::wave::read_raw {path} {
    if {![file readable $path]} {
        tardy::fail "cannot read $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set ascii [string first "\nValues:\n" "\n$data"]
    set binary [string first "\nBinary:\n" "\n$data"]
    if {$ascii < 0 && $binary < 0} {
        tardy::fail "raw file $path has no Values: or Binary: line"
    }
    if {$ascii >= 0 && ($binary < 0 || $ascii < $binary)} {
        set start $ascii
        set marker "Values:"
    } else {
        set start $binary
        set marker "Binary:"
    }
    set header [encoding convertfrom utf-8 [string range $data 0 [expr {$start - 1}]]]
    set body [string range $data [expr {$start + [string length $marker] + 1}] end]
    lassign [raw_header $path $header] names points
    if {$marker eq "Values:"} {
        set columns [ascii_values $path $body $names $points]
    } else {
        set columns [binary_values $path $body $names $points]
    }
    set vectors [dict create]
    foreach name $names values $columns {
        dict set vectors $name $values
    }
    return $vectors
}

proc tardy::wave::raw_header {path header} {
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
    return [list $names $found(points)]
}

# Each point is its index followed by one value per variable
proc tardy::wave::ascii_values {path body names points} {
    set count [llength $names]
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
    return $columns
}

# Little-endian doubles, one point after another
proc tardy::wave::binary_values {path body names points} {
    set count [llength $names]
    set expected [expr {8 * $count * $points}]
    if {[string length $body] < $expected} {
        tardy::fail "raw file $path is cut short: [expr {[string length $body] / (8 * $count)}] of $points points"
    }
    if {[string length $body] > $expected} {
        tardy::fail "raw file $path holds more values than its $points points"
    }
    binary scan $body q* values
    set columns [lrepeat $count {}]
    set column 0
    set point 0
    foreach value $values {
        if {$value != $value || abs($value) > 1e30} {
            tardy::fail "raw file $path: garbled number '$value' at point $point of [lindex $names $column]"
        }
        lset columns $column end+1 $value
        if {[incr column] == $count} {
            set column 0
            incr point
        }
    }
    return $columns
}

# A DC gate sweep from 0 to VDD must hold every step, or a peak or a
# threshold could be taken from a sweep that stopped early. An empty
# sweep name takes the scale vector.
proc tardy::wave::read_sweep {path sweep step} {
    set vectors [read_raw $path]
    if {$sweep eq ""} {
        set gates [scale $vectors]
    } else {
        set gates [vector $vectors $sweep]
    }
    set expected [expr {round([tardy::kit::get vdd] / $step) + 1}]
    if {[llength $gates] != $expected} {
        tardy::fail "$path: the gate sweep holds [llength $gates] points, not $expected"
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
