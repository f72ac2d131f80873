# ==========================================================================
# stress.tcl  Stage 2: stress transients, recordings and convergence
# ==========================================================================

namespace eval tardy::stress {
    variable vth_drain     0.05
    variable sweep_step    0.001
    variable max_step      0.5e-12
    variable fine_step     0.125e-12
    variable write_settle  1e-9
    variable settle        0.02
    variable floor         1e-4
    variable tolerance     0.01
}

# ------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------

# Full 0 to 100% duration of the input ramp, from its 20 to 80% slew
proc tardy::stress::ramp {scenario} {
    return [expr {[dict get $scenario slew_ns] * 1e-9 / 0.6}]
}

proc tardy::stress::check {cells} {
    foreach tool {ngspice gnuplot} {
        if {[auto_execok $tool] eq ""} {
            tardy::fail "$tool is not on PATH"
        }
    }
    foreach cell $cells {
        tardy::netlists::path tt_extracted $cell
    }
}

# Scenario keys that shape the stress transients, and the probability of
# every input pin, which sets the bias-temperature duties. A cell's stress
# is valid for a scenario only if these are the same.
proc tardy::stress::stamp {scenario} {
    set stamp {}
    foreach key {cycle_ns slew_ns load toggles} {
        dict set stamp $key [dict get $scenario $key]
    }
    set probabilities {}
    foreach cell [tardy::cells::names] {
        foreach pin [tardy::cells::get $cell inputs] {
            dict set probabilities $pin [tardy::scenario::probability $scenario $pin]
        }
    }
    dict set stamp probabilities $probabilities
    return $stamp
}

# Stresses the given cells and keeps the other cells' stress. Returns the
# cells whose stress output changed.
proc tardy::stress::run {cells scenario} {
    variable max_step
    set prepared [prepare $cells $scenario]
    set simulated [simulate $prepared $scenario [list $max_step]]
    set thresholds [dict get $simulated thresholds]
    set peaks [dict get $simulated peaks]
    set stage [tardy::stage_begin stress $cells]

    # Charges, recordings and plots of each stressed pin
    set charges {}
    foreach transient [dict get $prepared transients] folder [dict get $simulated folders $max_step] {
        dict with transient {}
        set vectors [tardy::wave::read_raw [file join $folder stress.raw]]
        check_transient $vectors $cell $pin $netlist $stimulus
        set found [tardy::hci::transient_charges $vectors $netlist $stimulus $thresholds]
        dict set charges $cell $pin $found
        write_recording [file join $stage $cell $pin.recording] $cell $pin $folder $netlist $stimulus \
            $thresholds $peaks $scenario
        plot_pin [file join $stage $cell plots] $cell $pin $vectors $netlist $stimulus $found $simulated $scenario
    }

    # Tables and the scenario they were stressed with
    foreach cell $cells {
        tardy::hci::write_tables [file join $stage $cell] $cell [dict get $prepared parsed $cell] \
            [dict get $charges $cell] $thresholds $peaks $scenario [cycle $scenario]
        tardy::write_file [file join $stage $cell scenario.tcl] "[stamp $scenario]\n"
    }

    # Bias-temperature duties of every PMOS
    tardy::bti::run $cells $scenario $stage

    # The charge, convergence and duty benches read the stress, so their
    # tables go when the stress of a cell moved
    set changed [tardy::changed_cells stress $cells]
    if {[llength $changed] > 0} {
        file delete [file join $stage convergence.tsv] [file join $stage reference.tsv] \
            [file join $stage duty_reference.tsv]
    }
    tardy::stage_end stress
    return $changed
}

# Cells with stress output, in the order of the cell data
proc tardy::stress::stressed {} {
    set found {}
    foreach cell [tardy::cells::names] {
        if {[file exists [tardy::build stress $cell duty.tsv]]} {
            lappend found $cell
        }
    }
    return $found
}

# Two scenario values are the same when they are equal numbers, equal
# words or pin and count lists with the same counts
proc tardy::stress::same_value {first second} {
    if {[string is double -strict $first] && [string is double -strict $second]} {
        return [expr {$first == $second}]
    }
    if {$first eq $second} {
        return 1
    }
    if {[catch {dict size $first} size] || [catch {dict size $second} other] || $size != $other} {
        return 0
    }
    dict for {key value} $first {
        if {![dict exists $second $key] || ![same_value $value [dict get $second $key]]} {
            return 0
        }
    }
    return 1
}

# The stress of a cell must have been run with the scenario's stress keys
proc tardy::stress::check_stamp {cell scenario} {
    set path [tardy::build stress $cell scenario.tcl]
    if {![file exists $path]} {
        tardy::fail "stress of $cell has no $path; stress it again"
    }
    set recorded [string trim [tardy::read_file $path]]
    if {[catch {dict size $recorded}]} {
        tardy::fail "$path is garbled; stress $cell again"
    }
    dict for {key value} [stamp $scenario] {
        if {![dict exists $recorded $key] || ![same_value [dict get $recorded $key] $value]} {
            set was [expr {[dict exists $recorded $key] ? "'[dict get $recorded $key]'" : "nothing"}]
            tardy::fail "stress of $cell was run with $key $was, and scenario [tardy::shift::scenario_name $scenario] gives '$value'; stress $cell again"
        }
    }
}

proc tardy::stress::cycle {scenario} {
    return [expr {[dict get $scenario cycle_ns] * 1e-9}]
}

# Netlists, geometries and one stimulus per stressed pin
proc tardy::stress::prepare {cells scenario} {
    set parsed {}
    set geometries {}
    set transients {}
    foreach cell $cells {
        set netlist [tardy::netlist::read [tardy::netlists::path tt_extracted $cell]]
        if {[dict get $netlist name] ne $cell} {
            tardy::fail "netlist of $cell holds subcircuit [dict get $netlist name]"
        }
        dict set parsed $cell $netlist
        foreach device [tardy::netlist::nmos $netlist] {
            dict set geometries [tardy::netlist::geometry $device] 1
        }
        foreach pin [tardy::cells::get $cell inputs] {
            lappend transients [dict create cell $cell pin $pin netlist $netlist \
                stimulus [stimulus $cell $netlist $pin $scenario]]
        }
    }
    set geometries [lsort [dict keys $geometries]]
    if {[llength $geometries] == 0} {
        tardy::fail "cells [join $cells {, }] hold no NMOS"
    }
    return [dict create cells $cells parsed $parsed geometries $geometries transients $transients]
}

# Every transient at each maximum step, with the threshold and peak decks,
# in one pool call
proc tardy::stress::simulate {prepared scenario steps} {
    variable max_step
    set geometries [dict get $prepared geometries]
    set jobs [list \
        [dict create name stress_vth deck [vth_deck $geometries] points 1] \
        [dict create name stress_isub_peak deck [peak_deck $geometries] points 1]]
    foreach step $steps {
        set record [expr {$step == $max_step}]
        set prefix [expr {$record ? "stress" : "convergence"}]
        foreach transient [dict get $prepared transients] {
            dict with transient {}
            lappend jobs [dict create name ${prefix}_${cell}_$pin points 1 \
                deck [transient_deck $cell $netlist $pin $scenario $step $record]]
        }
    }
    set folders [tardy::pool::run $jobs]

    set thresholds [read_thresholds [file join [lindex $folders 0] vth.raw] $geometries]
    set sweeps [read_sweeps [file join [lindex $folders 1] isub_peak.raw] $geometries]
    set peaks [tardy::hci::peaks_of $sweeps $thresholds]
    set result [dict create thresholds $thresholds peaks $peaks sweeps $sweeps folders {}]
    set count [llength [dict get $prepared transients]]
    set position 2
    foreach step $steps {
        dict set result folders $step [lrange $folders $position [expr {$position + $count - 1}]]
        incr position $count
    }
    return $result
}

# ------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------

# Latch of a cell with the value it holds before the stressed cycle, or
# an empty dict for a cell without a latch
proc tardy::stress::storage {cell} {
    set data [tardy::cells::get $cell]
    set latched [dict exists $data latch]
    if {[dict exists $data stored] && !$latched} {
        tardy::fail "cell $cell has a stored value but no latch"
    }
    if {!$latched} {
        return {}
    }
    if {![dict exists $data stored]} {
        tardy::fail "latch $cell has no stored value, so its stress would start from an undefined state"
    }
    set latch [dict get $data latch]
    if {[llength $latch] < 2 || [catch {dict size [lrange $latch 2 end]}]} {
        tardy::fail "latch of $cell is not two state names followed by keys and values: $latch"
    }
    set state [lindex $latch 0]
    set fields [lrange $latch 2 end]
    foreach key {data_in enable} {
        if {![dict exists $fields $key]} {
            tardy::fail "latch of $cell has no $key"
        }
        if {[dict get $fields $key] ni [dict get $data inputs]} {
            tardy::fail "latch $key of $cell is '[dict get $fields $key]', which is not an input pin"
        }
    }
    if {[llength [dict get $data inputs]] != 2} {
        tardy::fail "latch $cell has inputs [dict get $data inputs], not just its data and enable"
    }
    set stored [dict get $data stored]
    if {[catch {dict size $stored} size] || $size != 1 || ![dict exists $stored $state]} {
        tardy::fail "stored value of $cell must name the latch state $state alone, not '$stored'"
    }
    set level [dict get $stored $state]
    if {$level ni {0 1}} {
        tardy::fail "stored value of $state in $cell must be 0 or 1, not '$level'"
    }
    return [dict create state $state level $level data [dict get $fields data_in] enable [dict get $fields enable]]
}

# Input waveforms as corner lists {time level ...} in logic levels, the
# windows of the two counted half cycles, the stop time and the output
# levels that the stressed cycle must start from
proc tardy::stress::stimulus {cell netlist pin scenario} {
    variable write_settle
    set cycle [cycle $scenario]
    set ramp [ramp $scenario]
    set half [expr {$cycle / 2.0}]
    set data [tardy::cells::get $cell]
    if {$pin ni [dict get $data inputs]} {
        tardy::fail "$pin is not an input of $cell"
    }
    set latch [storage $cell]
    set outputs {}

    # Cells without a latch: side inputs at the first sensitising state
    if {$latch eq ""} {
        set state ""
        foreach arc [tardy::cells::arcs $cell] {
            if {[dict get $arc pin] eq $pin} {
                set state [lindex [dict get $arc states] 0]
                break
            }
        }
        if {$state eq "" && [llength [dict get $data inputs]] > 1} {
            tardy::fail "pin $pin of $cell has no sensitising state"
        }
        set start 0.0
        set inputs [dict create $pin [list 0 0 $ramp 1 $half 1 [expr {$half + $ramp}] 0]]
        foreach side [dict get $data inputs] {
            if {$side eq $pin} {
                continue
            }
            if {![dict exists $state $side]} {
                tardy::fail "side input $side of $cell has no level for pin $pin"
            }
            dict set inputs $side [list 0 [dict get $state $side]]
        }
        set first rise

    # The latch is written through its open enable before the cycle, so
    # its state never depends on the operating point that ngspice finds
    } else {
        set level [dict get $latch level]
        set other [expr {1 - $level}]
        set step [expr {$ramp + $write_settle}]
        if {$pin eq [dict get $latch data]} {
            set start $step
            set inputs [dict create \
                $pin [list 0 $level $start $level [expr {$start + $ramp}] $other \
                    [expr {$start + $half}] $other [expr {$start + $half + $ramp}] $level] \
                [dict get $latch enable] {0 1}]
            set first [expr {$level ? "fall" : "rise"}]
        } else {
            # Write, close the enable, then move the data to the other level
            set start [expr {3 * $step}]
            set inputs [dict create \
                [dict get $latch data] [list 0 $level [expr {2 * $step}] $level [expr {2 * $step + $ramp}] $other] \
                $pin [list 0 1 $step 1 [expr {$step + $ramp}] 0 $start 0 [expr {$start + $ramp}] 1 \
                    [expr {$start + $half}] 1 [expr {$start + $half + $ramp}] 0]]
            set first rise
        }
        foreach {output function} [dict get $data outputs] {
            dict set outputs $output [tardy::cells::evaluate $function [list [dict get $latch state] $level]]
        }
    }

    # Windows and corners at the times that the deck writes
    set second [expr {$first eq "rise" ? "fall" : "rise"}]
    set bounds [dict create $first [list $start [expr {$start + $half}]] \
        $second [list [expr {$start + $half}] [expr {$start + $cycle}]]]
    set windows {}
    foreach edge {rise fall} {
        lappend windows $edge {*}[instants [dict get $bounds $edge]]
    }
    set timed {}
    dict for {port corners} $inputs {
        set rounded {}
        foreach {time value} $corners {
            lappend rounded [instants $time] $value
        }
        dict set timed $port $rounded
    }
    return [dict create inputs $timed start [instants $start] stop [instants [expr {$start + $cycle}]] \
        outputs $outputs windows $windows]
}

# Times as the deck writes them, so that the windows end exactly on the
# source corners and on the stop time of the transient
proc tardy::stress::instants {times} {
    set rounded {}
    foreach time $times {
        lappend rounded [expr {double([tardy::deck::number $time])}]
    }
    return $rounded
}

# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

# Lone devices share the gate and drain nets, so one analysis covers
# every geometry
proc tardy::stress::lone_devices {geometries quantity} {
    set scale [tardy::kit::get scale]
    set devices {}
    set saves {}
    set index 0
    foreach geometry $geometries {
        lassign $geometry model width length
        incr index
        lappend devices [format "xg%d drain gate 0 0 %s w=%s l=%s" $index $model \
            [tardy::deck::number [expr {$width / $scale}]] [tardy::deck::number [expr {$length / $scale}]]]
        lappend saves "save @m.xg$index.[tardy::kit::inner_device $model]\[$quantity\]"
    }
    return [list [join $devices \n] [join $saves \n]]
}

proc tardy::stress::vth_deck {geometries} {
    variable vth_drain
    lassign [lone_devices $geometries vth] devices saves
    return [tardy::deck::fill vth [dict create \
        HEADER  [tardy::deck::header] \
        VGS     [tardy::deck::number [tardy::kit::get vdd]] \
        VDS     [tardy::deck::number $vth_drain] \
        DEVICES $devices \
        SAVES   $saves]]
}

proc tardy::stress::peak_deck {geometries} {
    variable sweep_step
    lassign [lone_devices $geometries id] devices saves
    set vdd [tardy::deck::number [tardy::kit::get vdd]]
    return [tardy::deck::fill isub_peak [dict create \
        HEADER  [tardy::deck::header] \
        VGS     $vdd \
        VDS     $vdd \
        STEP    [tardy::deck::number $sweep_step] \
        DEVICES $devices \
        SAVES   $saves]]
}

# Vector name of a cell net seen from the testbench
proc tardy::stress::node {netlist net} {
    if {$net in [dict get $netlist ports]} {
        return [string tolower $net]
    }
    return [string tolower xdut.$net]
}

proc tardy::stress::current_name {device} {
    return "@m.xdut.[string tolower [dict get $device name]].[tardy::kit::inner_device [dict get $device model]]\[id\]"
}

# Drain, gate, source and bulk voltages and the channel current of a device
proc tardy::stress::terminals {netlist device} {
    set names {}
    foreach role {drain gate source bulk} {
        lappend names $role "v([node $netlist [dict get $device $role]])"
    }
    lappend names current [current_name $device]
    return $names
}

# Saved vectors in their fixed order: nets of the outputs and of every
# NMOS terminal, then the NMOS channel currents
proc tardy::stress::vectors {cell netlist} {
    set needed [dict keys [tardy::cells::get $cell outputs]]
    foreach device [tardy::netlist::nmos $netlist] {
        foreach role {drain gate source bulk} {
            lappend needed [dict get $device $role]
        }
    }
    set names {}
    foreach net [tardy::netlist::nets $netlist] {
        if {$net in $needed} {
            lappend names "v([node $netlist $net])"
        }
    }
    foreach device [tardy::netlist::nmos $netlist] {
        lappend names [current_name $device]
    }
    return $names
}

proc tardy::stress::transient_deck {cell netlist pin scenario {step ""} {record 1}} {
    variable max_step
    if {$step eq ""} {
        set step $max_step
    }
    set vdd [tardy::kit::get vdd]
    set data [tardy::cells::get $cell]
    set supplies [tardy::cells::supplies]
    set stimulus [stimulus $cell $netlist $pin $scenario]

    # Sources
    foreach port [concat [dict get $data inputs] [dict keys [dict get $data outputs]]] {
        if {$port ni [dict get $netlist ports]} {
            tardy::fail "netlist of $cell has no port $port"
        }
    }
    set sources {}
    foreach port [dict get $netlist ports] {
        if {[dict exists $supplies $port]} {
            lappend sources [format "vsupply_%s %s 0 %s" $port $port [tardy::deck::number [dict get $supplies $port]]]
        } elseif {[dict exists $stimulus inputs $port]} {
            set corners [dict get $stimulus inputs $port]
            set kind [expr {$port eq $pin ? "vpin" : "vside"}]
            if {[llength $corners] == 2} {
                lappend sources [format "%s_%s %s 0 %s" $kind $port $port [tardy::deck::number [expr {[lindex $corners 1] * $vdd}]]]
            } else {
                set values {}
                foreach {time level} $corners {
                    lappend values [tardy::deck::number $time] [tardy::deck::number [expr {$level * $vdd}]]
                }
                lappend sources [format "%s_%s %s 0 pwl(%s)" $kind $port $port [join $values { }]]
            }
        } elseif {![dict exists [dict get $data outputs] $port]} {
            tardy::fail "port $port of $cell is neither a supply, an input nor an output"
        }
    }

    # Loads
    set farads [tardy::scenario::load_farads $scenario $cell]
    set loads {}
    foreach output [dict keys [dict get $data outputs]] {
        lappend loads [format "cload_%s %s 0 %s" $output $output [tardy::deck::number $farads]]
    }

    # Saved vectors, declared before tran
    set names [vectors $cell $netlist]
    set saves {}
    foreach name $names {
        lappend saves "save $name"
    }

    # wrdata writes no header unless wr_vecnames is set, and XSPICE
    # filesource cannot skip one, so it is unset in case an init file set
    # it. Thirteen digits keep the latch's 20 columns near 400 characters
    # a line, inside the 512-byte line buffer of filesource.
    set recording {}
    if {$record} {
        set recording [join [list \
            "set wr_singlescale" \
            "unset wr_vecnames" \
            "set numdgt=12" \
            "wrdata stress.data [join $names { }]"] \n]
    }

    return [tardy::deck::fill stress [dict create \
        HEADER   [tardy::deck::header] \
        NETLIST  [tardy::deck::path [tardy::netlists::path tt_extracted $cell]] \
        SOURCES  [join $sources \n] \
        INSTANCE [tardy::deck::instance $netlist] \
        LOADS    [join $loads \n] \
        SAVES    [join $saves \n] \
        STEP     [tardy::deck::number $step] \
        STOP     [tardy::deck::number [dict get $stimulus stop]] \
        MAXSTEP  [tardy::deck::number $step] \
        RECORD   $recording]]
}

# ------------------------------------------------------------------
# Results
# ------------------------------------------------------------------

proc tardy::stress::read_thresholds {path geometries} {
    set vectors [tardy::wave::read_raw $path]
    set thresholds {}
    set index 0
    foreach geometry $geometries {
        incr index
        set name "@m.xg$index.[tardy::kit::inner_device [lindex $geometry 0]]\[vth\]"
        set values [tardy::wave::vector $vectors $name]
        if {[llength $values] != 1} {
            tardy::fail "$path: $name holds [llength $values] values, not one operating point"
        }
        dict set thresholds $geometry [tardy::measured [lindex $values 0] "Vth of $geometry in $path"]
    }
    return $thresholds
}

# Gate voltages and channel currents of the peak sweep, per geometry
proc tardy::stress::read_sweeps {path geometries} {
    variable sweep_step
    set vectors [tardy::wave::read_sweep $path v(gate) $sweep_step]
    set gate [tardy::wave::vector $vectors v(gate)]
    set sweeps {}
    set index 0
    foreach geometry $geometries {
        incr index
        set name "@m.xg$index.[tardy::kit::inner_device [lindex $geometry 0]]\[id\]"
        dict set sweeps $geometry [dict create gate $gate current [tardy::wave::vector $vectors $name]]
    }
    return $sweeps
}

# Recorded points that cover a span, with the last point before it and
# the first one after it so that the window ends can be interpolated
proc tardy::stress::span {times from to} {
    set first [expr {max(0, [lsearch -sorted -real -bisect $times $from])}]
    set last [lsearch -sorted -real -bisect $times $to]
    if {$last < 0} {
        tardy::fail "span $from to $to s lies before the recorded waveform"
    }
    if {[lindex $times $last] < $to && $last < [llength $times] - 1} {
        incr last
    }
    return [list $first $last]
}

# ------------------------------------------------------------------
# Transient checks
# ------------------------------------------------------------------

proc tardy::stress::check_transient {vectors cell pin netlist stimulus} {
    set start [dict get $stimulus start]
    check_settled $vectors $cell $pin $netlist [expr {[dict get $stimulus stop] - $start}] $start
    check_stored $vectors $cell $pin $netlist $start [dict get $stimulus outputs]
}

# Each output must be at a rail when a half cycle ends, or its charge
# would run on into the next transition
proc tardy::stress::check_settled {vectors cell pin netlist cycle {start 0.0}} {
    variable settle
    set vdd [tardy::kit::get vdd]
    set times [tardy::wave::scale $vectors]
    foreach output [dict keys [tardy::cells::get $cell outputs]] {
        set values [tardy::wave::vector $vectors v([node $netlist $output])]
        foreach end [list [expr {$start + $cycle / 2.0}] [expr {$start + $cycle}]] {
            set index [lsearch -sorted -real -bisect $times $end]
            set level [lindex $values $index]
            if {min(abs($level), abs($level - $vdd)) > $settle * $vdd} {
                tardy::fail [format "stress of %s pin %s: output %s is at %.4g V at %.4g s, not settled at a rail" \
                    $cell $pin $output $level [lindex $times $index]]
            }
        }
    }
}

# A latch must hold its stored value when the stressed cycle starts
proc tardy::stress::check_stored {vectors cell pin netlist start outputs} {
    variable settle
    set vdd [tardy::kit::get vdd]
    set times [tardy::wave::scale $vectors]
    dict for {output expected} $outputs {
        set values [tardy::wave::vector $vectors v([node $netlist $output])]
        set index [lsearch -sorted -real -bisect $times $start]
        set level [lindex $values $index]
        if {abs($level - $expected * $vdd) > $settle * $vdd} {
            tardy::fail [format "stress of %s pin %s: output %s is at %.4g V when the stressed cycle starts at %.4g s, not at the stored level %d" \
                $cell $pin $output $level $start $expected]
        }
    }
}

# ------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------

# One figure per edge of the pin: the three worst NMOS over contours of
# the worst one's geometry
proc tardy::stress::plot_pin {folder cell pin vectors netlist stimulus charges simulated scenario} {
    set devices {}
    foreach device [tardy::netlist::nmos $netlist] {
        dict set devices [dict get $device name] $device
    }
    foreach {edge from to} [dict get $stimulus windows] {
        set normalised [tardy::hci::normalise $netlist [dict get $charges $edge] [dict get $simulated peaks] $scenario]
        set worst [tardy::plot::worst $normalised]
        set series {}
        foreach name $worst {
            set device [dict get $devices $name]
            lappend series [format "%s  %.3e" $name [dict get $normalised $name]] \
                [tardy::plot::trajectory $vectors [terminals $netlist $device] $from $to]
        }
        set geometry [tardy::netlist::geometry [dict get $devices [lindex $worst 0]]]
        set sweep [dict get $simulated sweeps $geometry]
        set grid [tardy::plot::isub_grid [dict get $sweep gate] [dict get $sweep current] \
            [dict get $simulated thresholds $geometry] [lindex $geometry 2] [dict get $simulated peaks $geometry]]
        set title [format "%s  %s %s  (contours: %s W=%s L=%s)" $cell $pin $edge {*}$geometry]
        tardy::plot::draw [file join $folder ${pin}_$edge] $title $series $grid \
            "tcl/plot.tcl, tardy stress stage"
    }
}

# ------------------------------------------------------------------
# Recordings for the charge reference
# ------------------------------------------------------------------

# The data file is copied beside the recording, so that the stage output
# never names a file of the simulation cache, which may be removed at any
# time. Its path is kept relative to the build folder, because sign-off
# works on a copy of the project.
proc tardy::stress::write_recording {path cell pin folder netlist stimulus thresholds peaks scenario} {
    set written [file join $folder stress.data]
    if {![file exists $written]} {
        tardy::fail "stress run of $cell pin $pin wrote no $written"
    }
    file mkdir [file dirname $path]
    file copy -force $written [file join [file dirname $path] $pin.data]
    set data [file join stress $cell $pin.data]
    set devices {}
    foreach device [tardy::netlist::nmos $netlist] {
        set geometry [tardy::netlist::geometry $device]
        lappend devices [dict create \
            name      [dict get $device name] \
            model     [dict get $device model] \
            width     [format %.10g [dict get $device width]] \
            length    [format %.10g [dict get $device length]] \
            vth       [format %.10g [dict get $thresholds $geometry]] \
            isub_peak [format %.10g [dict get $peaks $geometry]] \
            {*}[terminals $netlist $device]]
    }
    set windows {}
    foreach {edge from to} [dict get $stimulus windows] {
        lappend windows $edge [format %.10g $from] [format %.10g $to]
    }
    set lines {}
    lappend lines [format "%-8s %s" cell [list $cell]]
    lappend lines [format "%-8s %s" pin [list $pin]]
    lappend lines [format "%-8s %s" data [list $data]]
    lappend lines [format "%-8s %s" columns [list [vectors $cell $netlist]]]
    lappend lines [format "%-8s \{" devices]
    foreach device $devices {
        lappend lines "    [list $device]"
    }
    lappend lines "\}"
    lappend lines [format "%-8s %s" windows [list $windows]]
    lappend lines [format "%-8s %.10g" ramp [ramp $scenario]]
    lappend lines [format "%-8s %.10g" cycle [cycle $scenario]]
    tardy::write_file $path "[join $lines \n]\n"
}

# Every recording of the given cells, or of every stressed cell, read
# back and checked; a list of dicts
proc tardy::stress::recordings {{cells ""}} {
    if {$cells eq ""} {
        set cells [stressed]
        if {[llength $cells] == 0} {
            tardy::fail "no stressed cell under [tardy::build stress]; run the stress stage"
        }
    }
    set found {}
    foreach cell $cells {
        foreach pin [tardy::cells::get $cell inputs] {
            lappend found [read_recording [tardy::build stress $cell $pin.recording] $cell $pin]
        }
    }
    return $found
}

proc tardy::stress::read_recording {path cell pin} {
    if {![file exists $path]} {
        tardy::fail "recording $path is missing; run the stress stage"
    }
    set recording [tardy::read_file $path]
    if {[catch {dict size $recording}]} {
        tardy::fail "recording $path is garbled: not a Tcl dict"
    }
    set keys {cell pin data columns devices windows ramp cycle}
    foreach key $keys {
        if {![dict exists $recording $key]} {
            tardy::fail "recording $path has no $key"
        }
    }
    foreach key [dict keys $recording] {
        if {$key ni $keys} {
            tardy::fail "recording $path has an unknown key '$key'"
        }
    }
    foreach key {cell pin} expected [list $cell $pin] {
        if {[dict get $recording $key] ne $expected} {
            tardy::fail "recording $path names $key '[dict get $recording $key]', not '$expected'"
        }
    }
    foreach key {ramp cycle} {
        if {[tardy::measured [dict get $recording $key] "recording $path, $key"] <= 0} {
            tardy::fail "recording $path: $key is not above zero"
        }
    }

    # Windows
    set windows [dict get $recording windows]
    if {[catch {llength $windows} count] || $count != 6 || [lindex $windows 0] ne "rise" || [lindex $windows 3] ne "fall"} {
        tardy::fail "recording $path: windows must be rise FROM TO fall FROM TO, not '$windows'"
    }
    foreach {edge from to} $windows {
        set from [tardy::measured $from "recording $path, $edge window start"]
        set to [tardy::measured $to "recording $path, $edge window end"]
        if {$from >= $to} {
            tardy::fail "recording $path: $edge window starts at $from, not before its end at $to"
        }
    }

    # Columns and devices
    set columns [dict get $recording columns]
    if {[llength $columns] == 0 || [llength [lsort -unique $columns]] != [llength $columns]} {
        tardy::fail "recording $path: columns are empty or name a vector twice"
    }
    set devices [dict get $recording devices]
    if {[llength $devices] == 0} {
        tardy::fail "recording $path lists no device"
    }
    foreach device $devices {
        if {[catch {dict size $device}]} {
            tardy::fail "recording $path: garbled device entry '$device'"
        }
        foreach key {name model width length vth isub_peak drain gate source bulk current} {
            if {![dict exists $device $key]} {
                tardy::fail "recording $path: a device has no $key: $device"
            }
        }
        foreach key {width length vth isub_peak} {
            tardy::measured [dict get $device $key] "recording $path, $key of [dict get $device name]"
        }
        foreach key {drain gate source bulk current} {
            if {[dict get $device $key] ni $columns} {
                tardy::fail "recording $path: $key of [dict get $device name] is '[dict get $device $key]', which is not a column"
            }
        }
    }

    # Data file: relative to the build folder, one time column and one
    # column per vector, no header
    set data [dict get $recording data]
    if {[file pathtype $data] ne "relative"} {
        tardy::fail "recording $path: data path $data is not relative to the build folder"
    }
    set full [tardy::build $data]
    if {![file readable $full]} {
        tardy::fail "recording $path names data file $full, which is missing"
    }
    set channel [open $full r]
    set line [gets $channel]
    close $channel
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != [llength $columns] + 1} {
        tardy::fail "data file $full: first line holds [llength $fields] fields, not [expr {[llength $columns] + 1}]"
    }
    foreach field $fields {
        tardy::measured $field "data file $full, first line"
    }
    return $recording
}

# ------------------------------------------------------------------
# Convergence bench
# ------------------------------------------------------------------

# Normalised charges at two steps, keyed {cell pin edge device}. A charge
# is compared when either run gives more than the floor, and its move is
# taken relative to the finer run.
proc tardy::stress::compare {coarse fine} {
    variable floor
    variable tolerance
    if {[lsort [dict keys $coarse]] ne [lsort [dict keys $fine]]} {
        tardy::fail "the two runs of the convergence bench hold different charges"
    }
    set rows {}
    set count 0
    set over 0
    set worst -1.0
    set worst_key ""
    dict for {key value} $coarse {
        set coarse_value [tardy::measured $value "normalised charge of $key at the stress step"]
        set fine_value [tardy::measured [dict get $fine $key] "normalised charge of $key at the fine step"]
        set compared [expr {max(abs($coarse_value), abs($fine_value)) > $floor}]
        set move ""
        if {$compared} {
            if {$fine_value == 0.0} {
                tardy::fail "normalised charge of $key is $coarse_value at the stress step but zero at the fine step"
            }
            set move [expr {abs($coarse_value - $fine_value) / abs($fine_value)}]
            incr count
            if {$move >= $tolerance} {
                incr over
            }
            if {$move > $worst} {
                set worst $move
                set worst_key $key
            }
        }
        lappend rows [list $key $coarse_value $fine_value $move $compared]
    }
    if {$count == 0} {
        tardy::fail "no normalised charge is above $floor, so the convergence bench compared nothing"
    }
    return [dict create rows $rows count $count over $over worst $worst worst_key $worst_key]
}

proc tardy::stress::convergence_bench {options} {
    variable max_step
    variable fine_step
    set cells [tardy::stressed_cells $options]
    set scenario [tardy::scenario::load [dict get $options scenario]]
    set prepared [prepare $cells $scenario]
    set simulated [simulate $prepared $scenario [list $max_step $fine_step]]

    # Normalised charges of both runs
    set values {}
    foreach step [list $max_step $fine_step] {
        set found {}
        foreach transient [dict get $prepared transients] folder [dict get $simulated folders $step] {
            dict with transient {}
            set vectors [tardy::wave::read_raw [file join $folder stress.raw]]
            check_transient $vectors $cell $pin $netlist $stimulus
            set charges [tardy::hci::transient_charges $vectors $netlist $stimulus [dict get $simulated thresholds]]
            foreach edge [dict keys $charges] {
                dict for {device value} [tardy::hci::normalise $netlist [dict get $charges $edge] [dict get $simulated peaks] $scenario] {
                    dict set found [list $cell $pin $edge $device] $value
                }
            }
        }
        dict set values $step $found
    }
    set comparison [compare [dict get $values $max_step] [dict get $values $fine_step]]

    # Table
    set rows [list [join {cell pin edge device normalised_0p5ps normalised_0p125ps move_pct compared} \t]]
    foreach row [dict get $comparison rows] {
        lassign $row key coarse fine move compared
        lappend rows [format "%s\t%.6e\t%.6e\t%s\t%s" [join $key \t] $coarse $fine \
            [expr {$compared ? [format %.4f [expr {100.0 * $move}]] : "-"}] [expr {$compared ? "yes" : "no"}]]
    }
    tardy::write_file [tardy::build stress convergence.tsv] "[join $rows \n]\n"

    return [dict create \
        convergence_worst_pct   [expr {100.0 * [dict get $comparison worst]}] \
        convergence_charges     [dict get $comparison count] \
        convergence_over_limit  [dict get $comparison over]]
}
