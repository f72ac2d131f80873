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
    set grid {}
    foreach list [list $slews $loads] {
        set values {}
        foreach value [split $list ,] {
            lappend values [tardy::measured [string trim $value] "kit index of $cell"]
        }
        lappend grid $values
    }
    return $grid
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
