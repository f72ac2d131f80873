# ==========================================================================
# paths.tcl  Timed paths: OpenSTA against ngspice through write_path_spice
# ==========================================================================

namespace eval tardy::paths {
    variable libraries {fresh tt_extracted aged tt_aged}

    # Every path ends on the input pin of this instance, because
    # write_path_spice writes no capacitor for a port's set_load
    variable further e1
}

# ------------------------------------------------------------------
# Subcircuit file for write_path_spice
# ------------------------------------------------------------------

# OpenSTA 3.1.0 takes the last token of every statement of a needed
# subcircuit, up to its .ends, as another subcircuit to find. Every line
# of a cell therefore ends in a comment naming the cell itself, and a
# comment line ending in that name stands before each .ends. The supply
# pins stay subcircuit ports, and write_path_spice drives each from the
# voltage_map of the library.
proc tardy::paths::subckt_text {corner cells} {
    set out [list "* tardy-path cells for write_path_spice, $corner netlists"]
    foreach cell $cells {
        set path [tardy::netlists::path $corner $cell]
        set parsed [tardy::netlist::parse [tardy::read_file $path]]
        lappend out "" ".subckt $cell [join [dict get $parsed ports]]"
        foreach line [tardy::netlist::logical_lines [tardy::read_file $path]] {
            set first [string tolower [lindex $line 0]]
            if {$first in {.subckt .ends}} {
                continue
            }
            lappend out "$line \$ $cell"
        }
        lappend out "* end of $cell" ".ends $cell"
    }
    return "[join $out \n]\n"
}

# ------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------

# Runs sta/path.tcl on one design. derate and export may be empty.
# Returns the report text. Any error or warning fails.
proc tardy::paths::sta_run {liberty design derate export subckt models {sdf ""}} {
    set text [tardy::run_sta [tardy::source_path sta path.tcl] [list \
        TARDY_LIBERTY [file normalize $liberty] \
        TARDY_VERILOG [file normalize [tardy::source_path paths $design.v]] \
        TARDY_TOP $design \
        TARDY_SDC [file normalize [tardy::source_path paths $design.sdc]] \
        TARDY_DERATE [expr {$derate eq "" ? "" : [file normalize $derate]}] \
        TARDY_EXPORT [expr {$export eq "" ? "" : [file normalize $export]}] \
        TARDY_SUBCKT [expr {$subckt eq "" ? "" : [file normalize $subckt]}] \
        TARDY_MODELS [expr {$models eq "" ? "" : [file normalize $models]}] \
        TARDY_SDF [expr {$sdf eq "" ? "" : [file normalize $sdf]}]] "paths: $design with [file tail $liberty]"]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(warning|error)} $line]
                && ![tardy::derate::large_factor_notice $line [expr {$derate eq "" ? {} : [split [tardy::read_file $derate] \n]}]]} {
            tardy::fail "paths: sta on $design with [file tail $liberty]: [string trim $line]"
        }
    }
    return $text
}

# Reads a written SDF file back onto its design in a session of its own.
# Any error or warning fails.
proc tardy::paths::sdf_read {liberty design sdf} {
    if {![file readable $sdf]} {
        tardy::fail "paths: cannot read $sdf"
    }
    set text [tardy::run_sta [tardy::source_path sta sdf_read.tcl] [list \
        TARDY_LIBERTY [file normalize $liberty] \
        TARDY_VERILOG [file normalize [tardy::source_path paths $design.v]] \
        TARDY_TOP $design \
        TARDY_SDF [file normalize $sdf]] "paths: reading $sdf"]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(warning|error)} $line]} {
            tardy::fail "paths: sta reading $sdf: [string trim $line]"
        }
    }
    if {![regexp -line "^tardy_sdf_read [file tail $sdf]\$" $text]} {
        tardy::fail "paths: sta did not finish reading $sdf: $text"
    }
    return 1
}

# The delay of one IOPATH of an instance in an SDF file, rise or fall,
# as its first value in library units
proc tardy::paths::sdf_iopath {text instance from to edge} {
    set at [string first "(INSTANCE $instance)" $text]
    if {$at < 0} {
        tardy::fail "the SDF file has no instance $instance"
    }
    set block [string range $text $at [string first "(CELL" $text $at+1]]
    if {![regexp "\\(IOPATH $from $to \\((\[-0-9.\]+)\[^)\]*\\) \\((\[-0-9.\]+)\[^)\]*\\)\\)" $block -> rise fall]} {
        tardy::fail "the SDF file has no IOPATH $from $to for $instance"
    }
    return [expr {$edge eq "rise" ? $rise : $fall}]
}

# Arrival at the further cell's input pin and its edge, for each edge of
# the path input, from a report of sta/path.tcl
proc tardy::paths::arrivals {text what} {
    variable further
    set result {}
    set section ""
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^tardy_section (rise|fall)$} $line -> section]} {
            continue
        }
        if {$section eq ""} {
            continue
        }
        # An input pin line has a slew, a delay and a time, and no load
        if {![dict exists $found $section] \
                && [regexp "^\\s*\[-0-9.\]+\\s+\[-0-9.\]+\\s+(\[-0-9.\]+)\\s+(\[v^\])\\s+$further/(\\w+)\\s+\\(" $line -> time edge pin]} {
            dict set found $section 1
            dict set result $section [dict create arrival [expr {[tardy::measured $time "$what arrival"] * 1e-9}] \
                edge [expr {$edge eq "^" ? "rise" : "fall"}] pin $further/$pin]
        }
        if {[regexp {^\s*([-0-9.]+)\s+data arrival time} $line]} {
            dict set result $section closed 1
        }
    }
    foreach section {rise fall} {
        if {![dict exists $result $section arrival]} {
            tardy::fail "$what: the report has no arrival at $further for a $section at the path input"
        }
        if {![dict exists $result $section closed]} {
            tardy::fail "$what: the report of the $section path has no data arrival time line"
        }
        dict unset result $section closed
    }
    return $result
}

# ------------------------------------------------------------------
# Exports
# ------------------------------------------------------------------

# Adds the delay measurement before .end of an export and makes its two
# includes absolute. A control block runs the export's transient with a
# maximum step of 0.5 ps, as the direct runs of the derate bench, and
# quits, because ngspice in batch mode would run the .tran line once
# more after it. The export's 0.1 ps print step is otherwise also the
# maximum step, and a 3 ns path took two minutes at it.
proc tardy::paths::measured_deck {text folder input_edge target target_edge what} {
    set direct_step $tardy::derate::direct_step
    set vdd [tardy::kit::get vdd]
    set thresholds [tardy::characterise::thresholds]
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines end] ne ".end"} {
        tardy::fail "$what: the export does not end in .end"
    }
    if {![regexp -line {^v1 in 0 pwl\(} $text]} {
        tardy::fail "$what: the export has no input source on in"
    }
    if {![regexp -line "^\\.print tran .*v\\($target\\)" $text]} {
        tardy::fail "$what: the export does not hold node $target"
    }
    if {![regexp -line {^\.tran\s+(\S+)\s+(\S+)\s*$} $text -> step stop]} {
        tardy::fail "$what: the export has no .tran line"
    }
    set includes 0
    set out {}
    foreach line [lrange $lines 0 end-1] {
        if {[regexp {^\.include "([^"]+)"$} $line -> file]} {
            if {[file pathtype $file] ne "absolute"} {
                set file [file join $folder $file]
            }
            if {![file readable $file]} {
                tardy::fail "$what: the export includes $file, which is missing"
            }
            set line ".include \"[file normalize $file]\""
            incr includes
        }
        lappend out $line
    }
    if {$includes != 2} {
        tardy::fail "$what: the export has $includes include lines, not the models and the subcircuits"
    }
    set trig [expr {$vdd * [dict get $thresholds input_threshold_pct_$input_edge] / 100.0}]
    set targ [expr {$vdd * [dict get $thresholds output_threshold_pct_$target_edge] / 100.0}]

    # The export counts its stop time from the path's start, but its
    # source crosses the input threshold only part way along its ramp.
    # The run is lengthened by that offset, because the falling path of
    # p7 reached its further cell about 4 ps after the export's stop time.
    set stop [expr {[tardy::spice_number $stop] + [source_crossing $text $trig $what]}]

    # OpenSTA joins the stages by 0.1 mOhm resistors. The operating point
    # of such an export failed gmin and source stepping in ngspice and ran
    # for minutes as a transient operating point, where a 1e12 Ohm shunt
    # from every node to ground let it converge in 83 iterations. The
    # shunt draws less than 2 pA from a node.
    lappend out "" "* tardy-path delay from the path input to the further cell's input" ".option rshunt=1e12" \
        ".measure tran tardy_delay trig v(in) val=[tardy::deck::number $trig] $input_edge=1 targ v($target) val=[tardy::deck::number $targ] $target_edge=1" \
        ".control" "tran $step [tardy::deck::number $stop] 0 [tardy::deck::number $direct_step]" "echo tardy_done" "quit" ".endc" ".end"
    return "[join $out \n]\n"
}

# Time at which the pwl source on the path input crosses a level
proc tardy::paths::source_crossing {text level what} {
    set points {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^v1 in 0 pwl\($} $line]} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {$line eq "+)"} {
            set inside 0
            break
        }
        if {![regexp {^\+(\S+)\s+(\S+)$} $line -> time volts]
                || [catch {list [tardy::spice_number $time] [tardy::spice_number $volts]} point]} {
            tardy::fail "$what: garbled point of the input source: $line"
        }
        lappend points $point
    }
    if {$inside || [llength $points] < 2} {
        tardy::fail "$what: the input source on in is not a closed pwl of two points or more"
    }
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        lassign $first t0 v0
        lassign $second t1 v1
        if {($v0 - $level) * ($v1 - $level) <= 0 && $v0 != $v1} {
            return [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
    }
    tardy::fail "$what: the input source never crosses $level V"
}

proc tardy::paths::spice_delay {text what} {
    if {![regexp -line {^tardy_delay\s*=\s*(\S+)} $text -> value]} {
        tardy::fail "$what: ngspice printed no tardy_delay"
    }
    return [tardy::measured $value "$what tardy_delay"]
}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

proc tardy::paths::error_pct {sta spice} {
    if {$spice <= 0} {
        tardy::fail "a path delay of $spice s from ngspice cannot be compared"
    }
    return [expr {100.0 * ($sta - $spice) / $spice}]
}

# The error of largest magnitude, with its sign
proc tardy::paths::worst {errors} {
    if {[llength $errors] == 0} {
        tardy::fail "no path error to pick the worst of"
    }
    set worst [lindex $errors 0]
    foreach error $errors {
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    return $worst
}

# ------------------------------------------------------------------
# Libraries
# ------------------------------------------------------------------

# A corner from which signoff/pending leaves out anything is timed on
# its candidate tables, so every library always has six paths
proc tardy::paths::needs_candidate {omitted corner cells} {
    if {$corner in [dict get $omitted corners]} {
        return 1
    }
    foreach cell $cells {
        if {[tardy::publish::cell_left_out $omitted $cell $corner]} {
            return 1
        }
    }
    foreach arc [dict get $omitted arcs] {
        if {[lindex $arc 1] eq $corner} {
            return 1
        }
    }
    return 0
}

proc tardy::paths::library {corner cells folder omitted} {
    if {![needs_candidate $omitted $corner $cells]} {
        return [list [tardy::build lib $corner [tardy::publish::library_name $corner].lib] published]
    }
    set data {}
    foreach cell $cells {
        lappend data [tardy::characterise::load_tables $corner $cell]
    }
    set path [file join $folder candidate_$corner.lib]
    tardy::liberty::write $path candidate_$corner $data
    return [list $path candidate]
}

# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

proc tardy::paths::designs {} {
    set designs [lsort [lmap file [glob -nocomplain [tardy::source_path paths *.v]] {file rootname [file tail $file]}]]
    if {[llength $designs] == 0} {
        tardy::fail "paths: no design under [tardy::source_path paths]"
    }
    return $designs
}

proc tardy::paths::bench {options} {
    variable libraries
    variable further
    set cells [dict get $options cells]
    set folder [tardy::build paths]
    file delete -force $folder
    file mkdir $folder
    set omitted [tardy::publish::omissions]
    set models [tardy::write_file [file join $folder models.spice] "* tardy-path models for the path exports\n[tardy::deck::header]\n"]
    set derate [tardy::derate::published]
    if {![file exists $derate]} {
        tardy::fail "paths: $derate is missing; run the publish stage"
    }

    # OpenSTA arrivals, exports and SDF, both libraries, both input edges
    set sdf_files 0
    set jobs {}
    set keys {}
    set timed {}
    foreach design [designs] {
        foreach {name corner} $libraries {
            lassign [library $corner $cells $folder $omitted] liberty source
            set export [file join $folder $design $name]
            file mkdir $export
            set subckt [file join $folder $name.cells.spice]
            if {![file exists $subckt]} {
                tardy::write_file $subckt [subckt_text $corner $cells]
            }
            set what "paths: $design on $name"
            set sdf [file join $folder $design $name.sdf]
            set report [tardy::write_file [file join $export report.txt] [sta_run $liberty $design "" $export $subckt $models $sdf]]
            set found [arrivals [tardy::read_file $report] $what]
            incr sdf_files [sdf_read $liberty $design $sdf]
            foreach edge {rise fall} {
                set written [glob -nocomplain [file join $export $edge*.sp]]
                if {[llength $written] != 1} {
                    tardy::fail "$what: write_path_spice wrote [llength $written] decks for the $edge path, not one"
                }
                set entry [dict get $found $edge]
                set deck [measured_deck [tardy::read_file [lindex $written 0]] $export $edge \
                    [dict get $entry pin] [dict get $entry edge] "$what, $edge"]
                lappend jobs [dict create name "path.$design.$name.$edge" deck $deck points 1]
                lappend keys [list $design $name $edge]
                dict set timed $design $name $edge [dict replace $entry source $source]
            }
        }

        # The fresh library with the derate lines, late arrivals
        set text [sta_run [lindex [library tt_extracted $cells $folder $omitted] 0] $design $derate "" "" ""]
        tardy::write_file [file join $folder $design derated.txt] $text
        set found [arrivals $text "paths: $design on fresh with [file tail $derate]"]
        foreach edge {rise fall} {
            dict set timed $design derated $edge [dict get $found $edge]
        }
    }

    # ngspice on every export
    foreach key $keys folder_of_run [tardy::pool::run $jobs] {
        lassign $key design name edge
        dict set timed $design $name $edge spice [spice_delay [tardy::pool::log_text $folder_of_run] "paths: $design on $name, $edge"]
    }

    # Errors, counts and the derate check
    set rows [list [join {design library edge pin sta_ps spice_ps percent tables} \t]]
    set errors {fresh {} aged {}}
    set shortfall 0.0
    set pessimism {}
    dict for {design by_library} $timed {
        foreach {name corner} $libraries {
            foreach edge {rise fall} {
                set entry [dict get $by_library $name $edge]
                set error [error_pct [dict get $entry arrival] [dict get $entry spice]]
                dict lappend errors $name $error
                lappend rows [join [list $design $name $edge [dict get $entry pin] \
                    [format %.2f [expr {[dict get $entry arrival] * 1e12}]] [format %.2f [expr {[dict get $entry spice] * 1e12}]] \
                    [format %.3f $error] [dict get $entry source]] \t]
            }
        }
        foreach edge {rise fall} {
            set aged [dict get $by_library aged $edge arrival]
            set late [dict get $by_library derated $edge arrival]
            set shortfall [expr {max($shortfall, $aged - $late)}]
            lappend pessimism [expr {100.0 * ($late - $aged) / $aged}]
            lappend rows [join [list $design derated $edge [dict get $by_library derated $edge pin] \
                [format %.2f [expr {$late * 1e12}]] - [format %.3f [expr {100.0 * ($late - $aged) / $aged}]] derate.sdc] \t]
        }
    }
    tardy::write_file [file join $folder paths.tsv] "[join $rows \n]\n"
    foreach row [lrange $rows 1 end] {
        puts stderr "paths: [join [split $row \t] { }]"
    }
    return [dict create \
        paths_fresh_count [llength [dict get $errors fresh]] \
        paths_fresh_worst_pct [expr {abs([worst [dict get $errors fresh]])}] \
        paths_aged_count [llength [dict get $errors aged]] \
        paths_aged_worst_pct [expr {abs([worst [dict get $errors aged]])}] \
        paths_derate_shortfall_ps [expr {max(0.0, $shortfall * 1e12)}] \
        paths_derate_pessimism_pct [tcl::mathfunc::max {*}$pessimism] \
        paths_sdf_files $sdf_files]
}
