# ==========================================================================
# kit.tcl  Kit files, Liberty header, index grids and areas
# ==========================================================================

namespace eval tardy::kit {
    variable facts {}
    variable cache {}
}

# ------------------------------------------------------------------
# Kit facts
# ------------------------------------------------------------------

proc tardy::kit::load {{name sky130A}} {
    variable facts
    variable cache
    set factfile [tardy::source_path kits $name.tcl]
    if {![file exists $factfile]} {
        tardy::fail "unknown kit '$name': no kits/$name.tcl"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        tardy::fail "PDK_ROOT is not set, so kit '$name' cannot be found"
    }
    set top [file join $::env(PDK_ROOT) $name]
    if {![file isdirectory $top]} {
        tardy::fail "kit '$name' is not installed under $::env(PDK_ROOT)"
    }
    set text [tardy::read_file $factfile]
    set loaded {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set key [lindex $line 0]
        dict set loaded $key [lrange $line 1 end]
        if {[llength [dict get $loaded $key]] == 1} {
            dict set loaded $key [lindex $line 1]
        }
    }
    foreach key {name models process scale temperature vdd spice liberty lef nmos pmos} {
        if {![dict exists $loaded $key]} {
            tardy::fail "kits/$name.tcl has no '$key'"
        }
    }
    dict set loaded top $top
    set facts $loaded
    set cache {}
    return $facts
}

proc tardy::kit::get {key} {
    variable facts
    if {$facts eq ""} {
        load
    }
    if {![dict exists $facts $key]} {
        tardy::fail "kit fact '$key' is not defined"
    }
    return [dict get $facts $key]
}

proc tardy::kit::path {key} {
    set path [file join [get top] [get $key]]
    if {![file exists $path]} {
        tardy::fail "kit file $path is missing"
    }
    return $path
}

proc tardy::kit::is_nmos {model} {
    return [expr {$model in [get nmos]}]
}

proc tardy::kit::is_pmos {model} {
    return [expr {$model in [get pmos]}]
}

# The BSIM4 instance inside each kit transistor subcircuit
proc tardy::kit::inner_device {model} {
    return m$model
}

# ------------------------------------------------------------------
# Kit models
# ------------------------------------------------------------------

# Deck lines of one section of the models file: its .param lines as
# written and its .include lines with absolute paths
proc tardy::kit::model_lines {{models ""} {section ""}} {
    variable cache
    if {$models eq ""} {
        set models [path models]
    }
    if {$section eq ""} {
        set section [get process]
    }
    set models [file normalize $models]
    if {[dict exists $cache models $models $section]} {
        return [dict get $cache models $models $section]
    }

    # Section bounds
    set lines [split [tardy::read_file $models] \n]
    set first -1
    set last -1
    set number 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$first < 0 && $keyword eq ".lib" && [lrange $words 1 end] eq [list $section]} {
            set first $number
        } elseif {$first >= 0 && $keyword eq ".endl" && [lrange $words 1 end] in [list {} [list $section]]} {
            set last $number
            break
        }
        incr number
    }
    if {$first < 0} {
        tardy::fail "$models has no section '.lib $section'"
    }
    if {$last < 0} {
        tardy::fail "section $section of $models is not ended by '.endl $section'"
    }

    # Section lines
    set result {}
    set includes {}
    set number $first
    foreach line [lrange $lines $first+1 $last-1] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.param\s} $line]} {
            lappend result $line
        } elseif {[regexp -nocase {^\.include\s+(?:"([^"]+)"|'([^']+)'|([^\s"']+))$} $line -> double single bare]} {
            set file [file normalize [file join [file dirname $models] $double$single$bare]]
            lappend includes $file
            lappend result ".include \"$file\""
        } else {
            tardy::fail "$models line [expr {$number + 1}]: section $section holds a line other than .param, .include or a comment: $line"
        }
    }
    if {[llength $includes] == 0} {
        tardy::fail "section $section of $models includes no file"
    }
    foreach file $includes {
        if {![file isfile $file]} {
            tardy::fail "section $section of $models includes $file, which is missing"
        }
    }

    dict set cache models $models $section $result
    return $result
}

# ------------------------------------------------------------------
# Kit SPICE
# ------------------------------------------------------------------

proc tardy::kit::subckt {cell} {
    variable cache
    if {![dict exists $cache spice]} {
        dict set cache spice [tardy::read_file [path spice]]
    }
    set text [dict get $cache spice]
    set start [string first ".subckt $cell " $text]
    if {$start < 0} {
        tardy::fail "cell $cell is not in [path spice]"
    }
    set stop [string first ".ends" $text $start]
    set stop [expr {[string first \n $text $stop]}]
    return "[string range $text $start $stop]"
}

# ------------------------------------------------------------------
# Kit Liberty
# ------------------------------------------------------------------

proc tardy::kit::liberty_text {} {
    variable cache
    if {![dict exists $cache liberty]} {
        dict set cache liberty [tardy::read_file [path liberty]]
    }
    return [dict get $cache liberty]
}

# Header of the kit Liberty: the simple and complex attributes of the
# library group and its operating_conditions, in file order. Attributes
# that the header declares with define() are left out, because a reader
# of our file would not know them, and wire loads are not written.
proc tardy::kit::liberty_header {} {
    set text [liberty_text]
    set end [string first "\n    cell (" $text]
    if {$end < 0} {
        tardy::fail "no cell group in [path liberty]"
    }
    set header [string range $text 0 $end]
    set defined {}
    foreach {- name} [regexp -all -inline {define\(\s*([A-Za-z_0-9]+)\s*,\s*library} $header] {
        lappend defined $name
    }
    set attributes {}
    set conditions {}
    set depth 0
    set group ""
    foreach line [split $header \n] {
        set trimmed [string trim $line]
        if {$depth == 1 && [regexp {^operating_conditions\s*\(\s*"([^"]+)"\s*\)\s*\{$} $trimmed -> name]} {
            set group $name
            set body {}
        } elseif {$depth == 2 && $group ne "" && [regexp {^([a-z_]+)\s*:\s*(.+?)\s*;$} $trimmed -> key value]} {
            lappend body $key $value
        } elseif {$depth == 1 && [regexp {^([a-z_0-9]+)\s*:\s*(.+?)\s*;$} $trimmed -> key value]} {
            if {$key ni $defined && ![string match default_wire_load* $key]} {
                lappend attributes [list simple $key $value]
            }
        } elseif {$depth == 1 && [regexp {^([a-z_0-9]+)\s*(\(.*\))\s*;$} $trimmed -> key value]} {
            if {$key ne "define"} {
                lappend attributes [list complex $key $value]
            }
        }
        incr depth [regexp -all {\{} $line]
        incr depth -[regexp -all {\}} $line]
        if {$group ne "" && $depth == 1} {
            lappend conditions $group $body
            set group ""
        }
    }
    foreach required {time_unit capacitive_load_unit input_threshold_pct_rise slew_lower_threshold_pct_rise slew_derate_from_library nom_voltage default_operating_conditions} {
        if {[lsearch -index 1 $attributes $required] < 0} {
            tardy::fail "kit Liberty header has no $required"
        }
    }
    if {[dict size $conditions] == 0} {
        tardy::fail "kit Liberty header has no operating_conditions"
    }
    return [dict create attributes $attributes operating_conditions $conditions]
}

# Value of one header attribute, quotes removed
proc tardy::kit::header_value {header key} {
    set index [lsearch -index 1 [dict get $header attributes] $key]
    if {$index < 0} {
        tardy::fail "kit Liberty header has no $key"
    }
    return [string trim [lindex [dict get $header attributes] $index 2] {"}]
}

proc tardy::kit::cell_text {cell} {
    set text [liberty_text]
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        tardy::fail "cell $cell is not in [path liberty]"
    }
    set stop [string first "\n    cell (" $text [expr {$start + 1}]]
    if {$stop < 0} {
        set stop end
    }
    return [string range $text $start $stop]
}

# The kit index values of a cell's delay tables: input slews and loads
proc tardy::kit::grid {cell} {
    set text [cell_text $cell]
    if {![regexp {cell_rise\s*\("[^"]*"\)\s*\{\s*index_1\("([^"]+)"\);\s*index_2\("([^"]+)"\);} $text -> slews loads]} {
        tardy::fail "no cell_rise table with two indices for $cell in the kit Liberty"
    }
    return [list [transitions $slews "kit slew index of $cell"] [numbers $loads "kit load index of $cell"]]
}

# The cell_footprint of a cell in one kit Liberty file. A resizer swaps
# cells by this name, so a missing, repeated or malformed one stops the
# run rather than leave the cell unswappable.
proc tardy::kit::footprint {cell path} {
    variable cache
    if {[dict exists $cache footprints $path $cell]} {
        return [dict get $cache footprints $path $cell]
    }
    set what "$cell in kit Liberty $path"
    if {![dict exists $cache files $path]} {
        if {![file isfile $path]} {
            tardy::fail "$what: the file is missing"
        }
        dict set cache files $path [tardy::read_file $path]
    }
    set text [dict get $cache files $path]

    # Cell group
    set found [regexp -all -indices -inline -- "\\mcell\\s*\\(\\s*\"$cell\"\\s*\\)\\s*\\\{" $text]
    if {[llength $found] == 0} {
        tardy::fail "$what: the file has no group of the cell"
    } elseif {[llength $found] > 1} {
        tardy::fail "$what: [llength $found] groups of the cell, not one"
    }
    set open [lindex $found 0 1]
    set depth 0
    set close -1
    set at $open
    while {$close < 0 && [regexp -indices -start $at {[{}]} $text brace]} {
        set at [lindex $brace 0]
        if {[string index $text $at] eq "\{"} {
            incr depth
        } elseif {[incr depth -1] == 0} {
            set close $at
        }
        incr at
    }
    if {$close < 0} {
        tardy::fail "$what: the cell group is not closed"
    }

    # Attributes of the cell itself, nested groups left out
    set body [string range $text $open+1 $close-1]
    set flat ""
    set start 0
    while {[set inner [string first "\{" $body $start]] >= 0} {
        append flat [string range $body $start $inner-1]
        set start [expr {[close_brace $body $inner] + 1}]
    }
    append flat [string range $body $start end]
    set statements [regexp -all -inline {\mcell_footprint\M[^;]*;?} $flat]
    if {[llength $statements] == 0} {
        tardy::fail "$what: the cell group has no cell_footprint"
    } elseif {[llength $statements] > 1} {
        tardy::fail "$what: [llength $statements] cell_footprint attributes, not one"
    }
    set statement [lindex $statements 0]
    if {![regexp {^cell_footprint\s*:\s*(?:"([A-Za-z_][A-Za-z0-9_]*)"|([A-Za-z_][A-Za-z0-9_]*))\s*;$} $statement -> quoted bare]} {
        tardy::fail "$what: cell_footprint is not one name: [string range [regsub -all {\s+} $statement { }] 0 79]"
    }
    dict set cache footprints $path $cell $quoted$bare
    return $quoted$bare
}

# ------------------------------------------------------------------
# Kit tables
# ------------------------------------------------------------------

# Position of the brace that closes the one at open
proc tardy::kit::close_brace {text open} {
    set depth 0
    foreach pair [regexp -all -inline -indices -start $open {[{}]} $text] {
        set at [lindex $pair 0]
        if {[string index $text $at] eq "\{"} {
            incr depth
        } elseif {[incr depth -1] == 0} {
            return $at
        }
    }
    return -1
}

# Groups of one name in a Liberty text, outermost only, as pairs of
# argument and body
proc tardy::kit::groups {text name what} {
    set found {}
    set start 0
    set pattern "(?:^|\[^A-Za-z0-9_\])$name\\s*\\((\[^)\]*)\\)\\s*\\\{"
    while {[regexp -indices -start $start -- $pattern $text match argument]} {
        set open [lindex $match 1]
        set close [close_brace $text $open]
        if {$close < 0} {
            tardy::fail "$what: a $name group is not closed"
        }
        lappend found [string trim [string range $text {*}$argument] "\" "] [string range $text $open+1 $close-1]
        set start [expr {$close + 1}]
    }
    return $found
}

# A simple attribute of a group body, nested groups left out
proc tardy::kit::attribute {body key} {
    set flat ""
    set start 0
    while {[set open [string first "\{" $body $start]] >= 0} {
        append flat [string range $body $start $open-1]
        set close [close_brace $body $open]
        if {$close < 0} {
            return ""
        }
        set start [expr {$close + 1}]
    }
    append flat [string range $body $start end]
    if {[regexp "(?:^|\[^A-Za-z0-9_\])$key\\s*:\\s*\"?(\[^\";\]*?)\"?\\s*;" $flat -> value]} {
        return $value
    }
    return ""
}

# One finite number of a Liberty list. An overflowing word such as 1e400
# reads as Inf in Tcl, so it is refused here.
proc tardy::kit::number {word what} {
    set word [string trim $word]
    set value [tardy::measured $word $what]
    if {abs($value) > 1.7976931348623157e308} {
        tardy::fail "$what: not a finite number '$word'"
    }
    return $value
}

# Numbers of a quoted, comma-separated Liberty list
proc tardy::kit::numbers {text what} {
    set values {}
    foreach word [split $text ,] {
        lappend values [number $word $what]
    }
    return $values
}

# Transitions of a Liberty list, each above zero
proc tardy::kit::transitions {text what} {
    set values {}
    foreach word [split $text ,] {
        set value [number $word $what]
        if {$value <= 0} {
            tardy::fail "$what: transition '[string trim $word]' is not above zero"
        }
        lappend values $value
    }
    return $values
}

# One table of an arc in the kit Liberty, in its units: index values of
# the input slew and the load, and rows by slew
proc tardy::kit::table {cell pin output name} {
    variable cache
    if {[dict exists $cache tables $cell $pin $output $name]} {
        return [dict get $cache tables $cell $pin $output $name]
    }
    set what "kit Liberty $name table of $cell $pin to $output"
    set bodies [table_bodies $cell $output $pin $name $what]
    if {[llength $bodies] == 0} {
        return -code error -errorcode {TARDY KIT NONE} "$what: the kit has no such table"
    }
    if {[llength $bodies] > 1} {
        tardy::fail "$what: [llength $bodies] such tables, not one"
    }
    set body [lindex $bodies 0]
    foreach key {index_1 index_2 values} {
        if {![regexp "$key\\s*\\((\[^)\]*)\\)" $body -> $key]} {
            tardy::fail "$what: no $key"
        }
    }
    set slews [transitions [string trim $index_1 {" }] "$what index_1"]
    set loads [numbers [string trim $index_2 {" }] "$what index_2"]
    set rows {}
    foreach {- row} [regexp -all -inline {"([^"]*)"} $values] {
        lappend rows [split $row ,]
    }
    if {[llength $rows] != [llength $slews]} {
        tardy::fail "$what: [llength $rows] rows for [llength $slews] slews"
    }
    foreach row $rows {
        if {[llength $row] != [llength $loads]} {
            tardy::fail "$what: a row of [llength $row] values for [llength $loads] loads"
        }
    }

    # Each value sets the step or the stop time of a transient, so a
    # transition must lie above zero and a delay be finite
    set transition [string match *_transition $name]
    set rows [lmap slew $slews row $rows {
        lmap load $loads word $row {
            set at "$what at slew $slew, load $load"
            set value [number $word $at]
            if {$transition && $value <= 0} {
                tardy::fail "$at: transition '[string trim $word]' is not above zero"
            }
            set value
        }
    }]
    set table [dict create slews $slews loads $loads values $rows]
    dict set cache tables $cell $pin $output $name $table
    return $table
}

# Bodies of the tables of one name in the timing groups of a kit cell's
# pin that relate to another pin, of one timing type where it is given.
# The cell's text is read from the kit Liberty unless given.
proc tardy::kit::table_bodies {cell pin related name what {type ""} {text ""}} {
    if {$text eq ""} {
        set text [cell_text $cell]
    }
    set bodies {}
    foreach {argument body} [groups $text pin $what] {
        if {$argument ne $pin} {
            continue
        }
        foreach {- timing} [groups $body timing $what] {
            if {[attribute $timing related_pin] eq $related && ($type eq "" || [attribute $timing timing_type] eq $type)} {
                foreach {- table} [groups $timing $name $what] {
                    lappend bodies $table
                }
            }
        }
    }
    return $bodies
}

# A constraint table of a kit cell, by the pin it constrains, its related
# pin, its timing type and its table name (rise_constraint or
# fall_constraint), as {related constrained values} in the kit's units.
# A table with one index has an empty constrained index and one row. The
# cell's text is read from the kit Liberty unless given with its source.
proc tardy::kit::constraint_table {cell pin related type name {text ""} {source "kit Liberty"}} {
    set what "$source $type $name of $cell $pin against $related"
    set bodies [table_bodies $cell $pin $related $name $what $type $text]
    if {[llength $bodies] != 1} {
        tardy::fail "$what: [llength $bodies] such tables, not one"
    }
    set body [lindex $bodies 0]
    if {![regexp {index_1\s*\(([^)]*)\)} $body -> first] || ![regexp {values\s*\(([^)]*)\)} $body -> values]} {
        tardy::fail "$what: no index_1 or values"
    }
    set related_index [numbers [string trim $first {" }] "$what index_1"]
    set constrained_index {}
    if {[regexp {index_2\s*\(([^)]*)\)} $body -> second]} {
        set constrained_index [numbers [string trim $second {" }] "$what index_2"]
    }
    set rows {}
    foreach {- row} [regexp -all -inline {"([^"]*)"} $values] {
        lappend rows [numbers $row "$what values"]
    }
    set width [expr {[llength $constrained_index] > 0 ? [llength $constrained_index] : [llength $related_index]}]
    set height [expr {[llength $constrained_index] > 0 ? [llength $related_index] : 1}]
    if {[llength $rows] != $height || [llength [lindex $rows 0]] != $width} {
        tardy::fail "$what: values do not fit the index"
    }
    return [list $related_index $constrained_index $rows]
}

# A kit table at a point in seconds and farads, interpolated, and held
# at the table's edge outside its index
proc tardy::kit::estimate {cell pin output name slew load} {
    variable cache
    if {![dict exists $cache units]} {
        dict set cache units [tardy::liberty::units [liberty_header]]
    }
    set time [dict get $cache units time]
    set farads [dict get $cache units capacitance]
    set table [table $cell $pin $output $name]
    set slews [dict get $table slews]
    set loads [dict get $table loads]
    set x [expr {min(max($slew / $time, [lindex $slews 0]), [lindex $slews end])}]
    set y [expr {min(max($load / $farads, [lindex $loads 0]), [lindex $loads end])}]
    return [expr {[tardy::refine::interpolate $slews $loads [dict get $table values] $x $y] * $time}]
}

# ------------------------------------------------------------------
# Kit LEF
# ------------------------------------------------------------------

proc tardy::kit::area {cell} {
    variable cache
    if {![dict exists $cache lef]} {
        dict set cache lef [tardy::read_file [path lef]]
    }
    set text [dict get $cache lef]
    set start [string first "MACRO $cell\n" $text]
    if {$start < 0} {
        tardy::fail "cell $cell is not in [path lef]"
    }
    set block [string range $text $start [expr {$start + 400}]]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $block -> width height]} {
        tardy::fail "no SIZE for $cell in [path lef]"
    }
    return [expr {$width * $height}]
}
