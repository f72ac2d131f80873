# ==========================================================================
# bti.tcl  Bias-temperature states and PMOS duties
# ==========================================================================

namespace eval tardy::bti {
    variable vth_drain  0.05
    variable settle     0.02
}

# ------------------------------------------------------------------
# States
# ------------------------------------------------------------------

proc tardy::bti::level_probability {scenario pin level} {
    set probability [tardy::scenario::probability $scenario $pin]
    return [expr {$level ? $probability : 1.0 - $probability}]
}

# Every combination of input levels with its probability, inputs taken
# as independent. An open latch drives its storage from D, so there the
# stored value equals D and the state is counted once. While the enable
# is closed both stored values are states, each weighted by the
# probability of D. Each state is a dict of levels (pin to 0 or 1),
# stored (the latch state to its level, empty without a latch) and weight.
proc tardy::bti::states {cell scenario} {
    set data [tardy::cells::get $cell]
    set inputs [dict get $data inputs]
    set states {}
    if {![dict exists $data latch]} {
        set count [llength $inputs]
        for {set code 0} {$code < (1 << $count)} {incr code} {
            set levels {}
            set weight 1.0
            for {set bit 0} {$bit < $count} {incr bit} {
                set pin [lindex $inputs $bit]
                set level [expr {($code >> ($count - 1 - $bit)) & 1}]
                dict set levels $pin $level
                set weight [expr {$weight * [level_probability $scenario $pin $level]}]
            }
            lappend states [dict create levels $levels stored {} weight $weight]
        }
        return $states
    }

    set latch [tardy::stress::storage $cell]
    set name [dict get $latch state]
    set data_pin [dict get $latch data]
    set enable [dict get $latch enable]
    foreach state [tardy::paths::latch_states $cell] {
        set levels {}
        set weight 1.0
        foreach pin $inputs {
            dict set levels $pin [dict get $state $pin]
            set weight [expr {$weight * [level_probability $scenario $pin [dict get $state $pin]]}]
        }
        set stored [dict get $state $name]
        if {![dict get $state $enable]} {
            set weight [expr {$weight * [level_probability $scenario $data_pin $stored]}]
        }
        lappend states [dict create levels $levels stored [dict create $name $stored] weight $weight]
    }
    return $states
}

# A state as words, for tables and messages
proc tardy::bti::state_name {state} {
    set words {}
    dict for {pin level} [dict get $state levels] {
        lappend words $pin=$level
    }
    dict for {name level} [dict get $state stored] {
        lappend words $name=$level
    }
    return [join $words " "]
}

# Storage nets of a latch with the level each takes for a stored value
proc tardy::bti::storage_nets {cell parsed stored} {
    set data [tardy::cells::get $cell]
    if {![dict exists $data storage]} {
        tardy::fail "latch $cell has no storage nets in the cell data, so its stored value cannot be set"
    }
    lassign [dict get $data latch] name inverted
    set storage [dict get $data storage]
    if {[catch {dict size $storage}] || [lsort [dict keys $storage]] ne [lsort [list $name $inverted]]} {
        tardy::fail "storage of $cell must name a net for $name and one for $inverted, not '$storage'"
    }
    set nets [tardy::netlist::nets $parsed]
    set levels {}
    dict for {state net} $storage {
        if {$net ni $nets} {
            # The kit's netlist names the net with a trailing # that
            # Magic's extraction leaves off
            if {"$net#" ni $nets} {
                tardy::fail "storage net $net of $cell is not a net of its netlist"
            }
            append net #
        }
        set level [dict get $stored $name]
        dict set levels $net [expr {$state eq $name ? $level : 1 - $level}]
    }
    return $levels
}

# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

# PMOS geometries of the given parsed netlists
proc tardy::bti::geometries {parsed_list} {
    set geometries {}
    foreach parsed $parsed_list {
        foreach device [tardy::netlist::pmos $parsed] {
            dict set geometries [tardy::netlist::geometry $device] 1
        }
    }
    return [lsort [dict keys $geometries]]
}

# Lone PMOS at Vsg = VDD, |Vds| = 50 mV and Vbs = 0, source and bulk at
# ground and the gate and drain below it
proc tardy::bti::vth_deck {geometries} {
    variable vth_drain
    lassign [tardy::stress::lone_devices $geometries vth] devices saves
    return [tardy::deck::fill vth [dict create \
        HEADER  [tardy::deck::header] \
        VGS     [tardy::deck::number [expr {-[tardy::kit::get vdd]}]] \
        VDS     [tardy::deck::number [expr {-$vth_drain}]] \
        DEVICES $devices \
        SAVES   $saves]]
}

# |Vth| of each geometry from the lone-device operating point
proc tardy::bti::read_thresholds {path geometries} {
    set thresholds {}
    dict for {geometry vth} [tardy::stress::read_thresholds $path $geometries] {
        dict set thresholds $geometry [expr {abs($vth)}]
    }
    return $thresholds
}

# Top-level node of a net of instance number index. Inputs and supplies
# are shared, and each instance drives outputs of its own.
proc tardy::bti::node {cell parsed index net} {
    if {$net in [dict get $parsed ports]} {
        if {[dict exists [tardy::cells::get $cell outputs] $net]} {
            return [string tolower ${net}_$index]
        }
        return [string tolower $net]
    }
    return [string tolower xdut$index.$net]
}

# One instance per stored value of a latch, each with its storage nets
# set by .nodeset, and one for any other cell. Every state is an op in a
# control loop that sets the input sources, and the nets of every PMOS
# and storage net are echoed after each op.
proc tardy::bti::states_deck {cell parsed states} {
    set vdd [tardy::kit::get vdd]
    set data [tardy::cells::get $cell]
    set supplies [tardy::cells::supplies]
    set latched [dict exists $data latch]
    set copies [expr {$latched ? 2 : 1}]

    # Supplies and inputs
    set sources [list [tardy::characterise::supplies_text $parsed]]
    foreach port [dict get $parsed ports] {
        if {$port in [dict get $data inputs]} {
            lappend sources [format "vin_%s %s 0 0" $port $port]
        } elseif {![dict exists $supplies $port] && ![dict exists [dict get $data outputs] $port]} {
            tardy::fail "port $port of $cell is neither a supply, an input nor an output"
        }
    }
    foreach pin [dict get $data inputs] {
        if {$pin ni [dict get $parsed ports]} {
            tardy::fail "netlist of $cell has no port $pin"
        }
    }

    # Instances, with the stored value of instance i set to i
    set instances {}
    set nodesets {}
    for {set index 0} {$index < $copies} {incr index} {
        set ports {}
        foreach port [dict get $parsed ports] {
            lappend ports [node $cell $parsed $index $port]
        }
        lappend instances "xdut$index [join $ports { }] [dict get $parsed name]"
        if {$latched} {
            set name [lindex [dict get $data latch] 0]
            dict for {net level} [storage_nets $cell $parsed [dict create $name $index]] {
                lappend nodesets "v([node $cell $parsed $index $net])=[tardy::deck::number [expr {$level * $vdd}]]"
            }
        }
    }

    # Levels of each input over the states. compose makes a scalar of a
    # single value, which cannot be indexed, so the last level is repeated.
    set vectors {}
    set alters {}
    foreach pin [dict get $data inputs] {
        set values {}
        foreach state $states {
            lappend values [tardy::deck::number [expr {[dict get $state levels $pin] * $vdd}]]
        }
        lappend values [lindex $values end]
        lappend vectors "compose level_$pin values [join $values { }]"
        lappend alters "  alter vin_$pin dc = level_$pin\[state\]"
    }

    # Nets read after each op
    set echoes {}
    foreach node [watched $cell $parsed] {
        lappend echoes "  echo tardy_op \$&state $node \$&v($node)"
    }

    return [tardy::deck::fill bti_states [dict create \
        CELL      $cell \
        HEADER    [tardy::deck::header] \
        NETLIST   [tardy::deck::path [tardy::netlists::path tt_extracted $cell]] \
        SOURCES   [join $sources \n] \
        INSTANCES [join $instances \n] \
        NODESETS  [expr {[llength $nodesets] ? ".nodeset [join $nodesets { }]" : ""}] \
        VECTORS   [join $vectors \n] \
        COUNT     [llength $states] \
        ALTERS    [join $alters \n] \
        ECHOES    [join $echoes \n]]]
}

# Nodes of every PMOS terminal and storage net of every instance
proc tardy::bti::watched {cell parsed} {
    set data [tardy::cells::get $cell]
    set copies [expr {[dict exists $data latch] ? 2 : 1}]
    set nets {}
    foreach device [tardy::netlist::pmos $parsed] {
        foreach role {drain gate source} {
            lappend nets [dict get $device $role]
        }
    }
    if {[dict exists $data latch]} {
        lappend nets {*}[dict keys [storage_nets $cell $parsed [dict create [lindex [dict get $data latch] 0] 0]]]
    }
    set nodes {}
    for {set index 0} {$index < $copies} {incr index} {
        foreach net $nets {
            set node [node $cell $parsed $index $net]
            if {$node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    return $nodes
}

# ------------------------------------------------------------------
# Results
# ------------------------------------------------------------------

# Node voltages of each state from the echo lines of the log: state ->
# node -> volts. Every watched node of every state must be there once.
proc tardy::bti::read_states {text cell nodes count} {
    set found {}
    foreach line [split $text \n] {
        if {![string match tardy_op* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4 || ![string is integer -strict [lindex $words 1]]} {
            tardy::fail "states deck of $cell: garbled line '$line'"
        }
        lassign $words -> state node value
        if {$state < 0 || $state >= $count} {
            tardy::fail "states deck of $cell: state $state lies outside 0 to [expr {$count - 1}]"
        }
        if {[dict exists $found $state $node]} {
            tardy::fail "states deck of $cell: node $node of state $state is given twice"
        }
        dict set found $state $node [tardy::measured $value "states deck of $cell, $node in state $state"]
    }
    for {set state 0} {$state < $count} {incr state} {
        foreach node $nodes {
            if {![dict exists $found $state $node]} {
                tardy::fail "states deck of $cell: no value of node $node in state $state"
            }
        }
    }
    return $found
}

# Instance that holds a state: the one whose stored value it names
proc tardy::bti::instance_of {state} {
    if {[dict size [dict get $state stored]] == 0} {
        return 0
    }
    return [lindex [dict values [dict get $state stored]] 0]
}

# The storage nets of a latch state must sit at the levels of its stored
# value after the op
proc tardy::bti::check_stored {cell parsed state voltages} {
    variable settle
    if {[dict size [dict get $state stored]] == 0} {
        return
    }
    set vdd [tardy::kit::get vdd]
    set index [instance_of $state]
    dict for {net level} [storage_nets $cell $parsed [dict get $state stored]] {
        set value [dict get $voltages [node $cell $parsed $index $net]]
        if {abs($value - $level * $vdd) > $settle * $vdd} {
            tardy::fail [format "%s, state %s: storage net %s sits at %.4g V after the operating point, not at the level %d of the stored value" \
                $cell [state_name $state] $net $value $level]
        }
    }
}

# Stress of every PMOS in each state: 1 while Vsg exceeds |Vth|. The
# source is the higher channel terminal.
proc tardy::bti::stressed {cell parsed states voltages thresholds} {
    set flags {}
    set number 0
    foreach state $states {
        set values [dict get $voltages $number]
        check_stored $cell $parsed $state $values
        set index [instance_of $state]
        foreach device [tardy::netlist::pmos $parsed] {
            set terminal {}
            foreach role {drain gate source} {
                dict set terminal $role [dict get $values [node $cell $parsed $index [dict get $device $role]]]
            }
            set vsg [expr {max([dict get $terminal drain], [dict get $terminal source]) - [dict get $terminal gate]}]
            set vth [dict get $thresholds [tardy::netlist::geometry $device]]
            dict set flags $number [dict get $device name] [expr {$vsg > $vth ? 1 : 0}]
        }
        incr number
    }
    return $flags
}

# Duty of every PMOS: the sum over states of weight times stress
proc tardy::bti::duties {parsed states flags} {
    set duties {}
    foreach device [tardy::netlist::pmos $parsed] {
        set name [dict get $device name]
        set duty 0.0
        set number 0
        foreach state $states {
            set duty [expr {$duty + [dict get $state weight] * [dict get $flags $number $name]}]
            incr number
        }
        dict set duties $name $duty
    }
    return $duties
}

# ------------------------------------------------------------------
# Stage part
# ------------------------------------------------------------------

# Thresholds and duties of the PMOS of the given cells, written as
# bti.tsv and bti_states.tsv into each cell's stress folder
proc tardy::bti::run {cells scenario folder} {
    set parsed {}
    set states {}
    foreach cell $cells {
        dict set parsed $cell [tardy::netlist::read [tardy::netlists::path tt_extracted $cell]]
        dict set states $cell [states $cell $scenario]
    }
    set geometries [geometries [dict values $parsed]]
    if {[llength $geometries] == 0} {
        tardy::fail "cells [join $cells {, }] hold no PMOS"
    }
    set jobs [list [dict create name bti_vth deck [vth_deck $geometries] points 1]]
    foreach cell $cells {
        lappend jobs [dict create name bti_states_$cell points [llength [dict get $states $cell]] \
            deck [states_deck $cell [dict get $parsed $cell] [dict get $states $cell]]]
    }
    set folders [tardy::pool::run $jobs]
    set thresholds [read_thresholds [file join [lindex $folders 0] vth.raw] $geometries]

    foreach cell $cells job_folder [lrange $folders 1 end] {
        set cell_parsed [dict get $parsed $cell]
        set cell_states [dict get $states $cell]
        set voltages [read_states [tardy::pool::log_text $job_folder] $cell [watched $cell $cell_parsed] [llength $cell_states]]
        set flags [stressed $cell $cell_parsed $cell_states $voltages $thresholds]
        set duties [duties $cell_parsed $cell_states $flags]
        write_tables [file join $folder $cell] $cell_parsed $cell_states $flags $duties $thresholds
    }
}

proc tardy::bti::write_tables {folder parsed states flags duties thresholds} {
    set rows [list [join {device model width_m length_m vth_v duty} \t]]
    foreach device [tardy::netlist::pmos $parsed] {
        set name [dict get $device name]
        lappend rows [format "%s\t%s\t%.6g\t%.6g\t%.6f\t%.6f" $name [dict get $device model] \
            [dict get $device width] [dict get $device length] \
            [dict get $thresholds [tardy::netlist::geometry $device]] [dict get $duties $name]]
    }
    set names {}
    foreach device [tardy::netlist::pmos $parsed] {
        lappend names [dict get $device name]
    }
    set state_rows [list [join {state levels weight stressed} \t]]
    set number 0
    foreach state $states {
        set on {}
        foreach name $names {
            if {[dict get $flags $number $name]} {
                lappend on $name
            }
        }
        lappend state_rows [format "%d\t%s\t%.6f\t%s" $number [state_name $state] [dict get $state weight] \
            [expr {[llength $on] ? [join $on { }] : "-"}]]
        incr number
    }
    file mkdir $folder
    tardy::write_file [file join $folder bti.tsv] "[join $rows \n]\n"
    tardy::write_file [file join $folder bti_states.tsv] "[join $state_rows \n]\n"
}

# ------------------------------------------------------------------
# Reader for later stages
# ------------------------------------------------------------------

proc tardy::bti::read_duties {cell} {
    set path [tardy::build stress $cell bti.tsv]
    set duties {}
    foreach {number fields} [tardy::read_table $path {device model width_m length_m vth_v duty} "bias-temperature duty" stress] {
        lassign $fields device model width length vth duty
        if {[dict exists $duties $device]} {
            tardy::fail "$path line $number: device $device is listed twice"
        }
        if {![tardy::kit::is_pmos $model]} {
            tardy::fail "$path line $number: $device has model $model, which is not a PMOS model of the kit"
        }
        set row [dict create model $model]
        foreach key {width length vth duty} value [list $width $length $vth $duty] {
            dict set row $key [tardy::measured $value "$path line $number, $key of $device"]
        }
        if {[dict get $row duty] < 0 || [dict get $row duty] > 1} {
            tardy::fail "$path line $number: duty of $device is $duty, outside 0 to 1"
        }
        dict set duties $device $row
    }
    if {[dict size $duties] == 0} {
        tardy::fail "$path holds no device rows"
    }
    return $duties
}

# ------------------------------------------------------------------
# Duty reference
# ------------------------------------------------------------------

# Times of the reference deck as multiples of its period, settling time
# and ramp, written as an expression of the deck's own parameters
proc tardy::bti::instant {time} {
    lassign $time period settle ramp
    return [format "{%.10g*period+%d*settle+%d*ramp}" $period $settle $ramp]
}

proc tardy::bti::later {time period settle ramp} {
    lassign $time a b c
    return [list [expr {$a + $period}] [expr {$b + $settle}] [expr {$c + $ramp}]]
}

# Input corners and counting windows that drive the cell through every
# state of non-zero weight once
proc tardy::bti::sequence {cell states} {
    set data [tardy::cells::get $cell]
    set inputs [dict get $data inputs]
    set latch [tardy::stress::storage $cell]
    set held {}
    foreach state $states {
        if {[dict get $state weight] > 0} {
            lappend held $state
        }
    }
    if {[llength $held] == 0} {
        tardy::fail "$cell has no state of non-zero weight"
    }

    # Steps: the levels to ramp to, then whether the state is counted
    set steps {}
    foreach state $held {
        set levels [dict get $state levels]
        if {$latch ne "" && ![dict get $levels [dict get $latch enable]]} {
            set stored [lindex [dict values [dict get $state stored]] 0]
            set write [dict replace $levels [dict get $latch enable] 1 [dict get $latch data] $stored]
            lappend steps $write {} [dict replace $write [dict get $latch enable] 0] {}
        }
        lappend steps $levels [dict get $state weight]
    }

    set now {0 0 0}
    set current [lindex $steps 0]
    set corners {}
    foreach pin $inputs {
        dict set corners $pin [list [list {0 0 0} [dict get $current $pin]]]
    }
    set count [list [list {0 0 0} 0]]
    foreach {levels weight} $steps {
        set after [later $now 0 0 1]
        foreach pin $inputs {
            if {[dict get $levels $pin] != [dict get $current $pin]} {
                dict lappend corners $pin [list $now [dict get $current $pin]] [list $after [dict get $levels $pin]]
            }
        }
        set current $levels
        set now [later $after 0 1 0]
        if {$weight ne ""} {
            set top [later $now 0 0 1]
            set end [later $top $weight 0 0]
            lappend count [list $now 0] [list $top 1] [list $end 1] [list [later $end 0 0 1] 0]
            set now [later $end 0 0 1]
        }
    }
    return [dict create corners $corners count $count stop [later $now 0 1 0]]
}

proc tardy::bti::pwl {corners scale} {
    set words {}
    foreach corner $corners {
        lassign $corner time level
        lappend words [instant $time] [expr {$level ? $scale : 0}]
    }
    return [join $words " "]
}

proc tardy::bti::reference_deck {cell parsed states} {
    set sequence [sequence $cell $states]
    set inputs {}
    dict for {pin corners} [dict get $sequence corners] {
        lappend inputs "vin_$pin $pin 0 pwl([pwl $corners vdd])"
    }

    # Lone devices and threshold sources, one per geometry
    set geometries [geometries [list $parsed]]
    set scale [tardy::kit::get scale]
    set lone {}
    set thresholds {}
    set index 0
    foreach geometry $geometries {
        lassign $geometry model width length
        incr index
        lappend lone [format "xl%d ldrain lgate 0 0 %s w=%s l=%s" $index $model \
            [tardy::deck::number [expr {$width / $scale}]] [tardy::deck::number [expr {$length / $scale}]]] \
            "vthreshold_$index threshold_$index 0 0"
        lappend thresholds \
            "let vth_$index = abs(@m.xl$index.[tardy::kit::inner_device [lindex $geometry 0]]\[vth\])" \
            "alter vthreshold_$index dc = \$&vth_$index"
    }

    # Indicators, measures and duties
    set indicators {}
    set measures {}
    foreach device [tardy::netlist::pmos $parsed] {
        set name [string tolower [dict get $device name]]
        set nodes {}
        foreach role {drain source gate} {
            lappend nodes "v([tardy::stress::node $parsed [dict get $device $role]])"
        }
        set threshold [expr {[lsearch -exact $geometries [tardy::netlist::geometry $device]] + 1}]
        lappend indicators "bstress_$name stress_$name 0 v = {v(count) * stressed([join $nodes {, }], v(threshold_$threshold))}"
        lappend measures ".measure tran stress_$name integ v(stress_$name) from=0 to={stop}"
    }

    return [tardy::deck::fill duty_reference [dict create \
        CELL       $cell \
        HEADER     [tardy::deck::header] \
        NETLIST    [tardy::deck::path [tardy::netlists::path tt_extracted $cell]] \
        VDD        [tardy::deck::number [tardy::kit::get vdd]] \
        STOP       [string range [instant [dict get $sequence stop]] 1 end-1] \
        SUPPLIES   [tardy::characterise::supplies_text $parsed] \
        INPUTS     [join $inputs \n] \
        COUNT      [pwl [dict get $sequence count] 1] \
        INSTANCE   [tardy::deck::instance $parsed] \
        LONE       [join $lone \n] \
        INDICATORS [join $indicators \n] \
        MEASURES   [join $measures \n] \
        THRESHOLDS [join $thresholds \n]]]
}

# Duties from the measure lines of the reference log, device -> duty.
# Each integral is printed once before the deck's last echo.
proc tardy::bti::read_reference {text cell names} {
    set integrals {}
    foreach line [split $text \n] {
        if {[regexp {^tardy_done\s*$} $line]} {
            break
        }
        if {![regexp {^(counted|stress_\S+)\s+=\s+(\S+)} $line -> name value]} {
            continue
        }
        if {[dict exists $integrals $name]} {
            tardy::fail "duty reference of $cell: $name is printed twice"
        }
        dict set integrals $name [tardy::measured $value "duty reference of $cell, $name"]
    }
    if {![dict exists $integrals counted] || !([dict get $integrals counted] > 0)} {
        tardy::fail "duty reference of $cell: no counted time above zero"
    }
    set found {}
    foreach name $names {
        set key stress_[string tolower $name]
        if {![dict exists $integrals $key]} {
            tardy::fail "duty reference of $cell: no stress integral of $name"
        }
        dict set found $name [expr {[dict get $integrals $key] / [dict get $integrals counted]}]
    }
    return $found
}

# Worst difference and the rows of the comparison, over cell -> device ->
# duty of both sides
proc tardy::bti::compare {found reference} {
    set rows {}
    set worst ""
    set count 0
    dict for {cell duties} $found {
        dict for {device duty} $duties {
            if {![dict exists $reference $cell $device]} {
                tardy::fail "duty reference: no duty of $cell $device"
            }
            set second [dict get $reference $cell $device]
            set difference [expr {abs($duty - $second)}]
            if {$worst eq "" || $difference > $worst} {
                set worst $difference
            }
            incr count
            lappend rows [list $cell $device $duty $second $difference]
        }
    }
    if {$count == 0} {
        tardy::fail "duty reference: no PMOS was compared"
    }
    return [dict create worst $worst count $count rows $rows]
}

proc tardy::bti::reference_bench {options} {
    set table [tardy::build stress duty_reference.tsv]
    file delete -force $table
    set cells [tardy::stressed_cells $options]
    set scenario [tardy::scenario::load [dict get $options scenario]]
    set jobs {}
    set plans {}
    foreach cell $cells {
        tardy::stress::check_stamp $cell $scenario
        set parsed [tardy::netlist::read [tardy::netlists::path tt_extracted $cell]]
        set names {}
        foreach device [tardy::netlist::pmos $parsed] {
            lappend names [dict get $device name]
        }
        lappend plans $cell $names
        lappend jobs [dict create name duty_reference_$cell points 1 \
            deck [reference_deck $cell $parsed [states $cell $scenario]]]
    }
    set folders [tardy::pool::run $jobs]

    set found {}
    set reference {}
    foreach {cell names} $plans folder $folders {
        dict for {device entry} [read_duties $cell] {
            dict set found $cell $device [dict get $entry duty]
        }
        dict set reference $cell [read_reference [tardy::pool::log_text $folder] $cell $names]
    }
    set comparison [compare $found $reference]

    set lines [list [join {cell device duty reference difference} \t]]
    foreach row [dict get $comparison rows] {
        lappend lines [format "%s\t%s\t%.6f\t%.6f\t%.6f" {*}$row]
    }
    tardy::write_file $table "[join $lines \n]\n"
    return [dict create \
        duty_reference_worst [dict get $comparison worst] \
        duty_devices         [dict get $comparison count]]
}
