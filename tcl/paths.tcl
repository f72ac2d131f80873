# ==========================================================================
# paths.tcl  Timed paths: OpenSTA against ngspice through write_path_spice
# ==========================================================================

namespace eval tardy::paths {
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
# Export copy of a library
# ------------------------------------------------------------------

# write_path_spice of OpenSTA 3.1.0 crashes on a stage whose output
# function does not name the stage's input pin, as Q (IQ) of a latch.
# The export therefore reads a copy of the library in which each latch
# output is written as a mux of data and stored value under the enable,
# which equals the stored value on every state the latch can hold.

# Data pin, enable and output function of a latch cell of cells/
proc tardy::paths::latch_pins {cell} {
    if {![dict exists [tardy::cells::get $cell] latch]} {
        tardy::fail "$cell is no latch in cells/"
    }
    foreach arc [tardy::cells::latch_arcs $cell] {
        switch -- [dict get $arc type] {
            combinational {
                set data [dict get $arc pin]
                set output [dict get $arc output]
                set function [dict get $arc function]
            }
            rising_edge {
                set enable [dict get $arc pin]
            }
        }
    }
    return [dict create data $data enable $enable output $output function $function]
}

proc tardy::paths::mux_function {cell} {
    set pins [latch_pins $cell]
    set enable [dict get $pins enable]
    return "($enable&[dict get $pins data])|(!$enable&[dict get $pins function])"
}

# Input levels and stored values that a latch can hold. While the enable
# is open the stored value follows D, so it is not free there.
proc tardy::paths::latch_states {cell} {
    set data [tardy::cells::get $cell]
    set pins [latch_pins $cell]
    lassign [dict get $data latch] stored inverted
    set names [concat [dict get $data inputs] [list $stored]]
    set count [llength $names]
    set states {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state {}
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set state [lindex $names $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
        }
        if {[dict get $state [dict get $pins enable]] && [dict get $state $stored] != [dict get $state [dict get $pins data]]} {
            continue
        }
        dict set state $inverted [expr {![dict get $state $stored]}]
        lappend states $state
    }
    return $states
}

# Output function lines of the latch cells of a Liberty text, as
# {index cell pin function}. The text must open and close each group on
# a line of its own, as tardy::liberty::write does.
proc tardy::paths::latch_function_lines {lines what} {
    set stack {}
    set functions {}
    set latches {}
    set index -1
    foreach line $lines {
        incr index
        set number [expr {$index + 1}]
        if {[regexp {^\s*(\w+)\s*\(([^)]*)\)\s*\{\s*$} $line -> group argument]} {
            lappend stack [list $group [string trim $argument "\" "]]
            if {$group eq "latch"} {
                if {[lindex $stack end-1 0] ne "cell"} {
                    tardy::fail "$what: line $number: a latch group outside a cell"
                }
                dict set latches [lindex $stack end-1 1] 1
            }
            continue
        }
        if {[regexp {^\s*\}\s*$} $line]} {
            if {[llength $stack] == 0} {
                tardy::fail "$what: line $number closes a group that never opened"
            }
            set stack [lrange $stack 0 end-1]
            continue
        }
        if {[string first "\{" $line] >= 0 || [string first "\}" $line] >= 0} {
            tardy::fail "$what: line $number is not a group line: [string trim $line]"
        }
        if {[regexp {^\s*function\s*:} $line]} {
            if {![regexp {^\s*function : "([^"]*)";$} $line -> function]} {
                tardy::fail "$what: line $number is a garbled function: [string trim $line]"
            }
            if {[lindex $stack end 0] ne "pin" || [lindex $stack end-1 0] ne "cell"} {
                tardy::fail "$what: line $number: a function outside a pin of a cell"
            }
            lappend functions [list $index [lindex $stack end-1 1] [lindex $stack end 1] $function]
        }
    }
    if {[llength $stack] != 0} {
        tardy::fail "$what: [llength $stack] groups are left open at the end"
    }

    # Every output of each latch, once
    set result {}
    dict for {cell -} $latches {
        set outputs [dict keys [tardy::cells::get $cell outputs]]
        set found {}
        foreach entry $functions {
            if {[lindex $entry 1] eq $cell} {
                lappend found [lindex $entry 2]
                lappend result $entry
            }
        }
        if {[lsort $found] ne [lsort $outputs]} {
            tardy::fail "$what: latch $cell has functions on pins {$found}, not on its outputs {$outputs}"
        }
    }
    return [lsort -integer -index 0 $result]
}

proc tardy::paths::export_copy_text {text what} {
    set lines [split $text \n]
    foreach entry [latch_function_lines $lines $what] {
        lassign $entry index cell
        regexp {^\s*} [lindex $lines $index] indent
        lset lines $index "${indent}function : \"[mux_function $cell]\";"
    }
    return [join $lines \n]
}

# A copy function must name the data pin and the enable, or the export
# crashes as before, and must equal the source function on every state.
# Returns the count of states compared.
proc tardy::paths::check_function {cell source copy what} {
    set pins [latch_pins $cell]
    set names [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $copy]
    foreach key {data enable} {
        if {[dict get $pins $key] ni $names} {
            tardy::fail "$what: '$copy' does not name the $key pin [dict get $pins $key] of $cell"
        }
    }
    set states [latch_states $cell]
    foreach state $states {
        set want [tardy::cells::evaluate $source $state]
        set got [tardy::cells::evaluate $copy $state]
        if {$got != $want} {
            tardy::fail "$what: '$copy' is $got where '$source' is $want, at [join [lmap {name level} $state {expr {"$name=$level"}}] {, }]"
        }
    }
    return [llength $states]
}

# The copy may differ from its source in the function lines of latch
# outputs alone. Returns the count of lines that differ.
proc tardy::paths::check_copy {source copy what} {
    set from [split $source \n]
    set to [split $copy \n]
    if {[llength $from] != [llength $to]} {
        tardy::fail "$what: the copy has [llength $to] lines and its source [llength $from]"
    }
    set allowed {}
    foreach entry [latch_function_lines $from "$what, source"] {
        dict set allowed [lindex $entry 0] $entry
    }
    set changed 0
    set index -1
    foreach old $from new $to {
        incr index
        set number [expr {$index + 1}]
        if {$old eq $new && ![dict exists $allowed $index]} {
            continue
        }
        if {![dict exists $allowed $index]} {
            tardy::fail "$what: line $number differs from its source: [string trim $new]"
        }
        lassign [dict get $allowed $index] - cell pin function
        regexp {^\s*} $old indent
        if {![regexp {^(\s*)function : "([^"]*)";$} $new -> written expression] || $written ne $indent} {
            tardy::fail "$what: line $number is not the function of $cell/$pin: [string trim $new]"
        }
        check_function $cell $function $expression "$what, line $number"
        if {$old ne $new} {
            incr changed
        }
    }
    return $changed
}

# Writes the copy beside the path designs and checks it as read back
proc tardy::paths::export_library {liberty folder} {
    set source [tardy::read_file $liberty]
    set path [file join $folder export_[file tail $liberty]]
    tardy::write_file $path [export_copy_text $source $liberty]
    check_copy $source [tardy::read_file $path] $path
    return $path
}

# ------------------------------------------------------------------
# Latch enables of an export
# ------------------------------------------------------------------

# Lines of one section (rise or fall) of a report of sta/path.tcl
proc tardy::paths::section_lines {text section} {
    set current ""
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^tardy_section (rise|fall)$} $line -> current]} {
            continue
        }
        if {$current eq $section} {
            lappend lines $line
        }
    }
    return $lines
}

# Latch instances on the path of one section of a report of
# sta/path.tcl, with their cells
proc tardy::paths::path_latches {text section what} {
    set stages 0
    set latches {}
    foreach line [section_lines $text $section] {
        if {[regexp {\s[v^]\s+([^/\s]+)/\w+\s+\((\S+)\)\s*$} $line -> instance cell]} {
            incr stages
            if {[dict exists [tardy::cells::get $cell] latch]} {
                dict set latches $instance $cell
            }
        }
    }
    if {$stages == 0} {
        tardy::fail "$what: the report has no cell on the path for a $section at the path input"
    }
    return $latches
}

# Ports of every subcircuit of a SPICE file
proc tardy::paths::subckt_ports {text} {
    set ports {}
    foreach line [tardy::netlist::logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            dict set ports [lindex $words 1] [lrange $words 2 end]
        }
    }
    return $ports
}

# Every latch stage of an export must hold its enable at VDD, driven by
# one source to ground in the stage's subcircuit, as write_path_spice
# writes side inputs (v3 u3/SLEEP_B 0 1.800). Returns instance, enable
# and volts of each latch.
proc tardy::paths::check_enables {deck ports latches vdd what} {
    set blocks {}
    set block {}
    foreach line [split $deck \n] {
        set line [string trim $line]
        if {[string match -nocase ".subckt *" $line]} {
            set block [list $line]
        } elseif {[string match -nocase ".ends*" $line]} {
            if {[llength $block] > 0} {
                lappend blocks $block
            }
            set block {}
        } elseif {[llength $block] > 0} {
            lappend block $line
        }
    }

    set result {}
    dict for {instance cell} $latches {
        set stages {}
        foreach lines $blocks {
            foreach line $lines {
                if {[regexp {^\* Gate (\S+) \S+ -> \S+$} $line -> gate] && $gate eq $instance} {
                    lappend stages $lines
                }
            }
        }
        if {[llength $stages] != 1} {
            tardy::fail "$what: the export has [llength $stages] stages for latch $instance, not one"
        }
        set lines [lindex $stages 0]
        set calls {}
        foreach line $lines {
            if {[string equal -nocase [lindex [regexp -all -inline {\S+} $line] 0] x$instance]} {
                lappend calls $line
            }
        }
        if {[llength $calls] != 1} {
            tardy::fail "$what: the stage of latch $instance has [llength $calls] lines for the instance, not one"
        }
        set words [regexp -all -inline {\S+} [lindex $calls 0]]
        if {[lindex $words end] ne $cell} {
            tardy::fail "$what: $instance is written as [lindex $words end], not $cell"
        }
        if {![dict exists $ports $cell]} {
            tardy::fail "$what: the subcircuit file has no $cell"
        }
        set nets [lrange $words 1 end-1]
        if {[llength $nets] != [llength [dict get $ports $cell]]} {
            tardy::fail "$what: $instance has [llength $nets] nets and $cell [llength [dict get $ports $cell]] ports"
        }
        set enable [dict get [latch_pins $cell] enable]
        set net [lindex $nets [lsearch -exact [dict get $ports $cell] $enable]]

        # The one source on the enable net
        set sources {}
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            if {[string match -nocase v* [lindex $words 0]] && $net in [lrange $words 1 2]} {
                lappend sources $line
            }
        }
        if {[llength $sources] != 1} {
            tardy::fail "$what: the enable $enable of latch $instance ($net) is driven by [llength $sources] sources, not one"
        }
        set words [regexp -all -inline {\S+} [lindex $sources 0]]
        if {[llength $words] != 4 || [lindex $words 1] ne $net || [lindex $words 2] ne "0"
                || [catch {tardy::spice_number [lindex $words 3]} volts]} {
            tardy::fail "$what: the source on the enable $enable of latch $instance is garbled: [lindex $sources 0]"
        }
        if {abs($volts - $vdd) > 1e-6} {
            tardy::fail "$what: the enable $enable of latch $instance is held at $volts V, not at VDD ($vdd V)"
        }
        lappend result [list $instance $enable $volts]
    }
    return $result
}

# ------------------------------------------------------------------
# Exports
# ------------------------------------------------------------------

# Stage outputs on the path of one section of a report of sta/path.tcl,
# before the further cell, each as {pin edge slew} with the slew that
# OpenSTA gives in seconds. An output pin line has a load, a slew, a
# delay and a time.
proc tardy::paths::stage_outputs {text section what} {
    variable further
    set outputs {}
    foreach line [section_lines $text $section] {
        if {[regexp {^\s*[-0-9.]+\s+([-0-9.]+)\s+[-0-9.]+\s+[-0-9.]+\s+([v^])\s+([^/\s]+)/(\w+)\s+\(} $line -> slew edge instance pin]
                && $instance ne $further} {
            lappend outputs [list $instance/$pin [expr {$edge eq "^" ? "rise" : "fall"}] [expr {[tardy::measured $slew "$what slew"] * 1e-9}]]
        }
    }
    if {[llength $outputs] == 0} {
        tardy::fail "$what: the report has no stage output on the path for a $section at the path input"
    }
    return $outputs
}

# Full duration of the ramp of the pwl source on the path input
proc tardy::paths::source_ramp {text what} {
    set points [source_points $text $what]
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        lassign $first t0 v0
        lassign $second t1 v1
        if {$v1 != $v0} {
            return [expr {$t1 - $t0}]
        }
    }
    tardy::fail "$what: the input source on in never moves"
}

# First maximum step of an export under the rule of the characterisation:
# a seventieth of the shorter of the input ramp and the fastest stage
# output that OpenSTA expects, never below the floor
proc tardy::paths::first_step {text stages what} {
    set shortest [source_ramp $text $what]
    foreach stage $stages {
        set shortest [expr {min($shortest, [lindex $stage 2])}]
    }
    return [tardy::characterise::step_for $shortest]
}

# Step of the repeat of an export, or "" where the run stands, from its
# fastest measured stage output
proc tardy::paths::repeat_step {step ramp slews} {
    return [tardy::characterise::repeat_step $step $ramp [tcl::mathfunc::min {*}$slews]]
}

# Adds the delay measurement and the transition of every stage output
# before .end of an export and makes its two includes absolute. A control
# block runs the export's transient at the given maximum step and quits,
# because ngspice in batch mode would run the .tran line once more after
# it. The export's 0.1 ps print step is otherwise also the maximum step,
# and a 3 ns path took two minutes at it.
proc tardy::paths::measured_deck {text folder input_edge target target_edge stages step what} {
    set vdd [tardy::kit::get vdd]
    set thresholds [tardy::characterise::thresholds]
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines end] ne ".end"} {
        tardy::fail "$what: the export does not end in .end"
    }
    if {![regexp -line {^v1 in 0 pwl\(} $text]} {
        tardy::fail "$what: the export has no input source on in"
    }
    foreach node [concat [list $target] [lmap stage $stages {lindex $stage 0}]] {
        if {![regexp -line "^\\.print tran .*v\\($node\\)" $text]} {
            tardy::fail "$what: the export does not hold node $node"
        }
    }
    if {![regexp -line {^\.tran\s+(\S+)\s+(\S+)\s*$} $text -> print stop]} {
        tardy::fail "$what: the export has no .tran line"
    }
    # Each 0.1 mOhm join of two stages is written as a zero-volt source,
    # because beside the joins ngspice could not settle the currents of
    # the voltage sources (gate offsets among them) to its 1 pA abstol and
    # cut its step: 63,704 time points against 1,893 on p6 at tt_aged_bti.
    set includes 0
    set joins 0
    set out {}
    foreach line [lrange $lines 0 end-1] {
        if {[regexp {^R(\d+) (\S+) (\S+) 1\.000e-04$} $line -> index from to]} {
            set line "Vjoin$index $from $to 0"
            incr joins
        }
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
    if {$joins == 0} {
        tardy::fail "$what: the export has no 0.1 mOhm stage joins"
    }
    set number tardy::deck::number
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
        ".measure tran tardy_delay trig v(in) val=[$number $trig] $input_edge=1 targ v($target) val=[$number $targ] $target_edge=1"
    set index 0
    foreach stage $stages {
        lassign $stage node edge
        incr index
        set lower [expr {$vdd * [dict get $thresholds slew_lower_threshold_pct_$edge] / 100.0}]
        set upper [expr {$vdd * [dict get $thresholds slew_upper_threshold_pct_$edge] / 100.0}]
        if {$edge eq "fall"} {
            lassign [list $upper $lower] lower upper
        }
        lappend out ".measure tran tardy_slew_$index trig v($node) val=[$number $lower] $edge=1 targ v($node) val=[$number $upper] $edge=1"
    }
    lappend out ".control" "tran $print [$number $stop] 0 [$number $step]" "echo tardy_done" "quit" ".endc" ".end"
    return "[join $out \n]\n"
}

# Points of the pwl source on the path input, each {time volts}
proc tardy::paths::source_points {text what} {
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
    return $points
}

# Time at which the pwl source on the path input crosses a level
proc tardy::paths::source_crossing {text level what} {
    set points [source_points $text $what]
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

# Measured transitions of the stage outputs, in stage order
proc tardy::paths::spice_slews {text count what} {
    set slews {}
    for {set index 1} {$index <= $count} {incr index} {
        if {![regexp -line "^tardy_slew_$index\\s*=\\s*(\\S+)" $text -> value]} {
            tardy::fail "$what: ngspice printed no tardy_slew_$index"
        }
        lappend slews [tardy::measured $value "$what tardy_slew_$index"]
    }
    return $slews
}

# The pool job of one export run at a maximum step
proc tardy::paths::export_job {run design name step} {
    set entry [dict get $run entry]
    set edge [dict get $run edge]
    set deck [measured_deck [dict get $run text] [dict get $run folder] $edge [dict get $entry pin] [dict get $entry edge] \
        [dict get $run stages] $step [dict get $run what]]
    return [dict create name "path.$design.$name.$edge" deck $deck points 1]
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
# its candidate tables, so every library always has every path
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

# Path designs of the configuration in use, each with its Verilog and SDC
proc tardy::paths::designs {} {
    set designs [tardy::configuration::paths]
    foreach design $designs {
        foreach suffix {v sdc} {
            if {![file readable [tardy::source_path paths $design.$suffix]]} {
                tardy::fail "paths: configuration [tardy::configuration::current] names design $design, but paths/$design.$suffix is missing"
            }
        }
    }
    return $designs
}

# The fresh and aged library of a configuration, from its one aged corner
proc tardy::paths::libraries {corners} {
    set pairs [tardy::configuration::aged_pairs $corners]
    if {[llength $pairs] != 2} {
        tardy::fail "paths: configuration [tardy::configuration::current] has [expr {[llength $pairs] / 2}] aged corners ([join $corners {, }]), not one"
    }
    lassign $pairs aged fresh
    return [list fresh $fresh aged $aged]
}

proc tardy::paths::bench {options} {
    variable further
    set cells [dict get $options cells]
    set libraries [libraries [dict get $options corners]]
    set folder [tardy::build paths [tardy::configuration::current]]
    file delete -force $folder
    file mkdir $folder
    set omitted [tardy::publish::omissions]
    set models [tardy::write_file [file join $folder models.spice] "* tardy-path models for the path exports\n[tardy::deck::header]\n"]
    set derate [tardy::derate::published [dict get $libraries aged]]
    if {![file exists $derate]} {
        tardy::fail "paths: $derate is missing; run the publish stage"
    }

    # Libraries and their export copies
    set timing {}
    foreach {name corner} $libraries {
        lassign [library $corner $cells $folder $omitted] liberty source
        dict set timing $name [dict create liberty $liberty source $source export [export_library $liberty $folder]]
        set subckt [tardy::write_file [file join $folder $name.cells.spice] [subckt_text $corner $cells]]
        dict set timing $name subckt $subckt
        dict set timing $name ports [subckt_ports [tardy::read_file $subckt]]
    }
    set vdd [tardy::kit::get vdd]

    # OpenSTA arrivals and SDF on each library, exports from its copy,
    # both input edges
    set sdf_files 0
    set jobs {}
    set keys {}
    set runs {}
    set timed {}
    foreach design [designs] {
        foreach {name corner} $libraries {
            set liberty [dict get $timing $name liberty]
            set export [file join $folder $design $name]
            file mkdir $export
            set what "paths: $design on $name"
            set sdf [file join $folder $design $name.sdf]
            set report [tardy::read_file [tardy::write_file [file join $export report.txt] [sta_run $liberty $design "" "" "" "" $sdf]]]
            set found [arrivals $report $what]
            incr sdf_files [sdf_read $liberty $design $sdf]
            tardy::write_file [file join $export export.txt] \
                [sta_run [dict get $timing $name export] $design "" $export [dict get $timing $name subckt] $models]
            foreach edge {rise fall} {
                set written [glob -nocomplain [file join $export $edge*.sp]]
                if {[llength $written] != 1} {
                    tardy::fail "$what: write_path_spice wrote [llength $written] decks for the $edge path, not one"
                }
                set text [tardy::read_file [lindex $written 0]]
                foreach latch [check_enables $text [dict get $timing $name ports] [path_latches $report $edge $what] $vdd "$what, $edge"] {
                    lassign $latch instance enable volts
                    puts stderr "paths: $design $name $edge latch $instance $enable at $volts V"
                }
                set entry [dict get $found $edge]
                set stages [stage_outputs $report $edge "$what, $edge"]
                set step [first_step $text $stages "$what, $edge"]
                set export_run [dict create text $text folder $export edge $edge entry $entry stages $stages \
                    ramp [source_ramp $text "$what, $edge"] step $step what "$what, $edge"]
                lappend jobs [export_job $export_run $design $name $step]
                lappend keys [list $design $name $edge]
                lappend runs $export_run
                dict set timed $design $name $edge [dict replace $entry source [dict get $timing $name source]]
            }
        }

        # The fresh library with the derate lines, late arrivals
        set text [sta_run [dict get $timing fresh liberty] $design $derate "" "" ""]
        tardy::write_file [file join $folder $design derated.txt] $text
        set found [arrivals $text "paths: $design on fresh with [file tail $derate]"]
        foreach edge {rise fall} {
            dict set timed $design derated $edge [dict get $found $edge]
        }
    }

    # ngspice on every export, and once more on those whose stage outputs
    # came out faster than their step allows
    set again {}
    foreach key $keys run $runs folder_of_run [tardy::pool::run $jobs] {
        lassign $key design name edge
        set log [tardy::pool::log_text $folder_of_run]
        set slews [spice_slews $log [llength [dict get $run stages]] [dict get $run what]]
        set step [repeat_step [dict get $run step] [dict get $run ramp] $slews]
        if {$step ne ""} {
            lappend again $key [export_job $run $design $name $step]
            tardy::pool::count_repeat
            continue
        }
        dict set timed $design $name $edge spice [spice_delay $log [dict get $run what]]
    }
    if {[llength $again] > 0} {
        foreach {key job} $again folder_of_run [tardy::pool::run [dict values $again]] {
            lassign $key design name edge
            dict set timed $design $name $edge spice [spice_delay [tardy::pool::log_text $folder_of_run] "paths: $design on $name, $edge"]
        }
    }
    puts stderr "paths: [expr {[llength $again] / 2}] export(s) repeated by the step rule"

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
