# ==========================================================================
# histogram.tcl  Errors against the kit's tables by arc class
# ==========================================================================

namespace eval tardy::histogram {
    variable header {cell arc timing_type table index own_ps kit_ps}
    variable isolation {sky130_fd_sc_hd__lpflow_inputiso0p_1 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_isobufsrc_4}
    variable clock {sky130_fd_sc_hd__lpflow_clkbufkapwr_8 sky130_fd_sc_hd__lpflow_clkinvkapwr_2}
    variable latch sky130_fd_sc_hd__lpflow_inputisolatch_1

    # Classes in report order
    variable classes {
        isolation_data_delay isolation_data_transition
        isolation_enable_delay isolation_enable_transition
        clock_delay clock_transition
        latch_d_q_delay latch_d_q_transition
        latch_enable_q_delay latch_enable_q_transition
        constraint
    }
}

# ------------------------------------------------------------------
# Classes
# ------------------------------------------------------------------

# Class of one table entry. An arc is named INPUT-OUTPUT with an
# optional @state, as signoff writes it.
proc tardy::histogram::classify {cell arc timing_type table} {
    variable isolation
    variable clock
    variable latch
    if {[regexp {(setup|hold|pulse|recovery|removal)} $timing_type] || [string match *constraint $table]} {
        return constraint
    }
    switch -- $table {
        cell_rise - cell_fall { set kind delay }
        rise_transition - fall_transition { set kind transition }
        default { tardy::fail "table $table of $cell $arc has no class" }
    }
    set input [lindex [split $arc -] 0]
    if {$cell in $isolation} {
        return [expr {$input eq "A" ? "isolation_data_$kind" : "isolation_enable_$kind"}]
    }
    if {$cell in $clock} {
        return clock_$kind
    }
    if {$cell eq $latch} {
        return [expr {$input eq "D" ? "latch_d_q_$kind" : "latch_enable_q_$kind"}]
    }
    tardy::fail "cell $cell has no arc class"
}

# Signed error in percent of the kit's value
proc tardy::histogram::error_pct {own kit what} {
    if {$kit == 0} {
        tardy::fail "$what: the kit's value is zero"
    }
    return [expr {100.0 * ($own - $kit) / abs($kit)}]
}

# Errors by class from signoff's models/reference.CORNER.csv. Every row
# must have its seven fields and two numbers.
proc tardy::histogram::reference_errors {path} {
    variable header
    if {![file exists $path]} {
        tardy::fail "histogram: $path is missing; run the signoff stage"
    }
    set lines [split [string trimright [tardy::read_file $path] \n] \n]
    if {[split [lindex $lines 0] ,] ne $header} {
        tardy::fail "$path: header is not [join $header ,]"
    }
    set errors {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            tardy::fail "$path line $number: [llength $fields] fields, not [llength $header]: $line"
        }
        lassign $fields cell arc timing_type table index own kit
        set what "$path line $number"
        set error [error_pct [tardy::measured $own "$what own_ps"] [tardy::measured $kit "$what kit_ps"] $what]
        dict lappend errors [classify $cell $arc $timing_type $table] $error
    }
    if {[dict size $errors] == 0} {
        tardy::fail "$path holds no row"
    }
    return $errors
}

# Errors of the table against ngspice by class, from the arcs items of
# report.json at one corner. An item names CELL/CORNER/KIND/ARC/EDGE.
proc tardy::histogram::signoff_errors {report corner} {
    set errors {}
    foreach item [dict get $report checks arcs items] {
        if {![dict exists $item table_ps] || ![dict exists $item ngspice_ps]} {
            continue
        }
        lassign [split [dict get $item name] /] cell item_corner kind arc edge
        if {$item_corner ne $corner} {
            continue
        }
        set table [switch -- $kind {
            delay { expr {"cell_$edge"} }
            slew { expr {"${edge}_transition"} }
            default { expr {"${edge}_constraint"} }
        }]
        set ngspice [dict get $item ngspice_ps]
        set nearest [lindex $ngspice 0]
        foreach value $ngspice {
            if {abs($value - [dict get $item table_ps]) < abs($nearest - [dict get $item table_ps])} {
                set nearest $value
            }
        }
        set what "report.json item [dict get $item name]"
        dict lappend errors [classify $cell $arc combinational $table] \
            [error_pct [dict get $item table_ps] [tardy::measured $nearest $what] $what]
    }
    return $errors
}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

# Percentile by linear interpolation between the closest ranks
proc tardy::histogram::percentile {values share} {
    if {[llength $values] == 0} {
        tardy::fail "no value to take a percentile of"
    }
    set sorted [lsort -real $values]
    set position [expr {($share / 100.0) * ([llength $sorted] - 1)}]
    set low [expr {int(floor($position))}]
    set high [expr {min($low + 1, [llength $sorted] - 1)}]
    set fraction [expr {$position - $low}]
    return [expr {[lindex $sorted $low] + $fraction * ([lindex $sorted $high] - [lindex $sorted $low])}]
}

# Count, median and 90th percentile of the magnitudes of a class's errors
proc tardy::histogram::summary {errors} {
    set magnitudes [lmap error $errors {expr {abs($error)}}]
    return [list [llength $errors] [percentile $magnitudes 50] [percentile $magnitudes 90]]
}

# A gnuplot histogram of one class's signed errors, in 2% bins
proc tardy::histogram::draw {base title errors} {
    set lines [list "# [file tail $base].gp  Error histogram from tcl/histogram.tcl" "\$errors << EOD"]
    foreach error $errors {
        lappend lines [format %.4f $error]
    }
    set low [expr {2 * floor([tcl::mathfunc::min {*}$errors] / 2.0) - 2}]
    set high [expr {2 * floor([tcl::mathfunc::max {*}$errors] / 2.0) + 4}]
    lappend lines EOD \
        "set terminal pngcairo size 640,420 font 'sans,10' noenhanced" \
        "set output [tardy::plot::quote [file tail $base].png]" \
        "set xrange \[$low:$high\]" \
        "set title [tardy::plot::quote $title]" \
        "set xlabel 'error against the kit (%)'" \
        "set ylabel 'table entries'" \
        "set style fill solid 0.6" \
        "set boxwidth 1.8" \
        "set grid ytics" \
        "bin(x) = 2 * floor(x / 2.0) + 1" \
        "plot \$errors using (bin(\$1)):(1.0) smooth frequency with boxes lc rgb '#3182bd' notitle"
    return [tardy::plot::render $base $lines]
}

# Rows of the class table of one corner, and a histogram of each class
# drawn into folder. Returns {class count median p90 image} rows.
proc tardy::histogram::corner {path corner folder} {
    variable classes
    set errors [reference_errors $path]
    set rows {}
    foreach class $classes {
        if {![dict exists $errors $class]} {
            tardy::fail "histogram: $path holds no entry of class $class"
        }
        lassign [summary [dict get $errors $class]] count median high
        set image [draw [file join $folder $corner.$class] "$class at $corner, own tables against the kit's" [dict get $errors $class]]
        lappend rows [list $class $count $median $high $image]
    }
    return $rows
}
