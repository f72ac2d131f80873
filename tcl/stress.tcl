# ==========================================================================
# stress.tcl  Stage 2: hot-carrier stress of every NMOS
# ==========================================================================

namespace eval tardy::stress {
    variable vth_drain     0.05
    variable sweep_step    0.001
    variable max_step      0.5e-12
    variable settle        0.02
    variable edges         {rise fall}
}

# ------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------

# Full 0 to 100% duration of the input ramp, from its 20 to 80% slew
proc tardy::stress::ramp {scenario} {
    return [expr {[dict get $scenario slew_ns] * 1e-9 / 0.6}]
}

proc tardy::stress::run {cells scenario} {
    set cycle [expr {[dict get $scenario cycle_ns] * 1e-9}]
    set half [expr {$cycle / 2.0}]

    # Netlists and device geometries
    set parsed {}
    set geometries {}
    foreach cell $cells {
        if {[dict exists [tardy::cells::get $cell] latch]} {
            tardy::fail "stress of the latch $cell is not built yet"
        }
        set netlist [tardy::netlist::read [tardy::netlists::path tt_extracted $cell]]
        if {[dict get $netlist name] ne $cell} {
            tardy::fail "netlist of $cell holds subcircuit [dict get $netlist name]"
        }
        dict set parsed $cell $netlist
        foreach device [tardy::netlist::nmos $netlist] {
            dict set geometries [tardy::netlist::geometry $device] 1
        }
    }
    set geometries [lsort [dict keys $geometries]]
    if {[llength $geometries] == 0} {
        tardy::fail "cells [join $cells {, }] hold no NMOS"
    }

    # Decks, all in one pool call
    set jobs [list \
        [dict create name stress_vth deck [vth_deck $geometries] points 1] \
        [dict create name stress_isub_peak deck [peak_deck $geometries] points 1]]
    set transients {}
    foreach cell $cells {
        foreach pin [tardy::cells::get $cell inputs] {
            lappend transients $cell $pin
            lappend jobs [dict create name stress_${cell}_$pin points 1 \
                deck [transient_deck $cell [dict get $parsed $cell] $pin $scenario]]
        }
    }
    set folders [tardy::pool::run $jobs]

    # Threshold and peak substrate current of each geometry
    set thresholds [read_thresholds [file join [lindex $folders 0] vth.raw] $geometries]
    set peaks [read_peaks [file join [lindex $folders 1] isub_peak.raw] $geometries $thresholds]

    # Charges of every NMOS in each half cycle
    set windows [list rise 0.0 $half fall $half $cycle]
    set charges {}
    foreach {cell pin} $transients folder [lrange $folders 2 end] {
        set netlist [dict get $parsed $cell]
        set vectors [tardy::wave::read_raw [file join $folder stress.raw]]
        check_settled $vectors $cell $pin $netlist $cycle
        set times [tardy::wave::scale $vectors]
        foreach device [tardy::netlist::nmos $netlist] {
            set geometry [tardy::netlist::geometry $device]
            set current [substrate_current $vectors $netlist $device [dict get $thresholds $geometry]]
            foreach {edge from to} $windows {
                set charge [tardy::wave::trapezoid $times $current $from $to]
                dict set charges $cell $pin $edge [dict get $device name] $charge
            }
        }
    }

    # Tables
    set stage [tardy::stage_begin stress]
    foreach cell $cells {
        write_tables [file join $stage $cell] $cell [dict get $parsed $cell] \
            [dict get $charges $cell] $thresholds $peaks $scenario $cycle
    }
    tardy::stage_end stress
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

proc tardy::stress::transient_deck {cell netlist pin scenario} {
    variable max_step
    set vdd [tardy::kit::get vdd]
    set cycle [expr {[dict get $scenario cycle_ns] * 1e-9}]
    set ramp [ramp $scenario]
    set half [expr {$cycle / 2.0}]
    set data [tardy::cells::get $cell]
    set supplies [tardy::cells::supplies]

    # Side inputs at the first sensitising state of the pin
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
        } elseif {$port eq $pin} {
            lappend sources [format "vpin_%s %s 0 pwl(0 0 %s %s %s %s %s 0)" $port $port \
                [tardy::deck::number $ramp] [tardy::deck::number $vdd] \
                [tardy::deck::number $half] [tardy::deck::number $vdd] \
                [tardy::deck::number [expr {$half + $ramp}]]]
        } elseif {$port in [dict get $data inputs]} {
            if {![dict exists $state $port]} {
                tardy::fail "side input $port of $cell has no level for pin $pin"
            }
            lappend sources [format "vside_%s %s 0 %s" $port $port [tardy::deck::number [expr {[dict get $state $port] * $vdd}]]]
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
    set saves {}
    foreach net [tardy::netlist::nets $netlist] {
        lappend saves "save v([node $netlist $net])"
    }
    foreach device [tardy::netlist::nmos $netlist] {
        lappend saves "save [current_name $device]"
    }

    return [tardy::deck::fill stress [dict create \
        HEADER   [tardy::deck::header] \
        NETLIST  [tardy::netlists::path tt_extracted $cell] \
        SOURCES  [join $sources \n] \
        INSTANCE [tardy::deck::instance $netlist] \
        LOADS    [join $loads \n] \
        SAVES    [join $saves \n] \
        STEP     [tardy::deck::number $max_step] \
        STOP     [tardy::deck::number $cycle] \
        MAXSTEP  [tardy::deck::number $max_step]]]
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

proc tardy::stress::read_peaks {path geometries thresholds} {
    variable sweep_step
    set vdd [tardy::kit::get vdd]
    set vectors [tardy::wave::read_raw $path]
    set gate [tardy::wave::vector $vectors v(gate)]
    set expected [expr {round($vdd / $sweep_step) + 1}]
    if {[llength $gate] != $expected} {
        tardy::fail "$path: the gate sweep holds [llength $gate] points, not $expected"
    }
    set peaks {}
    set index 0
    foreach geometry $geometries {
        incr index
        lassign $geometry model width length
        set name "@m.xg$index.[tardy::kit::inner_device $model]\[id\]"
        set currents [tardy::wave::vector $vectors $name]
        if {[catch {tardy::hci::peak $gate $currents $vdd 0.0 [dict get $thresholds $geometry] $length} found]} {
            tardy::fail "Isub,peak of $geometry: $found"
        }
        lassign $found peak
        if {$peak <= 0.0} {
            tardy::fail "Isub,peak of $geometry is $peak, so no charge can be normalised"
        }
        dict set peaks $geometry $peak
    }
    return $peaks
}

# Isub of one device at every recorded time point
proc tardy::stress::substrate_current {vectors netlist device vth} {
    set columns {}
    foreach role {drain gate source bulk} {
        lappend columns [tardy::wave::vector $vectors v([node $netlist [dict get $device $role]])]
    }
    lappend columns [tardy::wave::vector $vectors [current_name $device]]
    set length [dict get $device length]
    set current {}
    foreach vd [lindex $columns 0] vg [lindex $columns 1] vs [lindex $columns 2] vb [lindex $columns 3] ids [lindex $columns 4] {
        lassign [tardy::hci::orient $vd $vg $vs $vb] vds vgs vbs
        if {[catch {tardy::hci::isub $ids $vds $vgs $vbs $vth $length} value]} {
            tardy::fail "device [dict get $device name] of [dict get $netlist name]: $value"
        }
        lappend current $value
    }
    return $current
}

# Each output must be at a rail when a half cycle ends, or its charge
# would run on into the next transition
proc tardy::stress::check_settled {vectors cell pin netlist cycle} {
    variable settle
    set vdd [tardy::kit::get vdd]
    set times [tardy::wave::scale $vectors]
    foreach output [dict keys [tardy::cells::get $cell outputs]] {
        set values [tardy::wave::vector $vectors v([node $netlist $output])]
        foreach end [list [expr {$cycle / 2.0}] $cycle] {
            set index [lsearch -sorted -real -bisect $times $end]
            set level [lindex $values $index]
            if {min(abs($level), abs($level - $vdd)) > $settle * $vdd} {
                tardy::fail [format "stress of %s pin %s: output %s is at %.4g V at %.4g s, not settled at a rail" \
                    $cell $pin $output $level [lindex $times $index]]
            }
        }
    }
}

# Devices in order of normalised charge, worst first, ties by name
proc tardy::stress::rank {charges} {
    set pairs {}
    foreach device [lsort -dictionary [dict keys $charges]] {
        lappend pairs $device [dict get $charges $device]
    }
    set ordered {}
    foreach {device value} [lsort -stride 2 -index 1 -real -decreasing $pairs] {
        lappend ordered $device
    }
    return $ordered
}

proc tardy::stress::write_tables {folder cell netlist charges thresholds peaks scenario cycle} {
    variable edges
    set ramp [ramp $scenario]
    set charge_rows [list [join {pin edge device charge_c normalised_charge} \t]]
    set rank_rows [list [join {pin edge rank device normalised_charge} \t]]
    set weighted {}
    foreach device [tardy::netlist::nmos $netlist] {
        dict set weighted [dict get $device name] 0.0
    }
    foreach pin [tardy::cells::get $cell inputs] {
        set toggles [tardy::scenario::toggles $scenario $pin]
        foreach edge $edges {
            set normalised {}
            foreach device [tardy::netlist::nmos $netlist] {
                set name [dict get $device name]
                set peak [dict get $peaks [tardy::netlist::geometry $device]]
                set charge [dict get $charges $pin $edge $name]
                dict set normalised $name [expr {$charge / ($ramp * $peak)}]
                dict set weighted $name [expr {[dict get $weighted $name] + $toggles * $charge}]
                lappend charge_rows [format "%s\t%s\t%s\t%.6e\t%.6e" $pin $edge $name $charge [dict get $normalised $name]]
            }
            set position 0
            foreach name [rank $normalised] {
                lappend rank_rows [format "%s\t%s\t%d\t%s\t%.6e" $pin $edge [incr position] $name [dict get $normalised $name]]
            }
        }
    }
    set duty_rows [list [join {device model width_m length_m vth_v isub_peak_a duty} \t]]
    foreach device [tardy::netlist::nmos $netlist] {
        set name [dict get $device name]
        set geometry [tardy::netlist::geometry $device]
        set peak [dict get $peaks $geometry]
        lappend duty_rows [format "%s\t%s\t%.6g\t%.6g\t%.6f\t%.6e\t%.6e" $name [dict get $device model] \
            [dict get $device width] [dict get $device length] [dict get $thresholds $geometry] $peak \
            [expr {[dict get $weighted $name] / ($cycle * $peak)}]]
    }
    tardy::write_file [file join $folder duty.tsv] "[join $duty_rows \n]\n"
    tardy::write_file [file join $folder charges.tsv] "[join $charge_rows \n]\n"
    tardy::write_file [file join $folder ranking.tsv] "[join $rank_rows \n]\n"
}

# ------------------------------------------------------------------
# Reader for later stages
# ------------------------------------------------------------------

proc tardy::stress::duties {cell} {
    set path [tardy::build stress $cell duty.tsv]
    if {![file exists $path]} {
        tardy::fail "duty table $path is missing; run the stress stage"
    }
    set lines [split [string trimright [tardy::read_file $path] \n] \n]
    set header {device model width_m length_m vth_v isub_peak_a duty}

    # Columns may be aligned with spaces as well as tabs
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $header} {
        tardy::fail "$path: header is not '$header'"
    }
    set duties {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7} {
            tardy::fail "$path line $number: [llength $fields] fields, not 7: $line"
        }
        lassign $fields device model width length vth peak duty
        if {[dict exists $duties $device]} {
            tardy::fail "$path line $number: device $device is listed twice"
        }
        set row [dict create model $model]
        foreach key {width length vth isub_peak duty} value [list $width $length $vth $peak $duty] {
            dict set row $key [tardy::measured $value "$path line $number, $key of $device"]
        }
        dict set duties $device $row
    }
    if {[dict size $duties] == 0} {
        tardy::fail "$path holds no device rows"
    }
    return $duties
}
