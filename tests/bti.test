# ==========================================================================
# bti.test  Bias-temperature states, PMOS duties and their reference
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

scratch_build bti

set pfet   sky130_fd_pr__pfet_01v8_hvt
set clkinv sky130_fd_sc_hd__lpflow_clkinvkapwr_2
set iso1   sky130_fd_sc_hd__lpflow_inputiso1p_1
set latch  sky130_fd_sc_hd__lpflow_inputisolatch_1

# The kit netlists stand in for the extracted ones, and the latch takes
# the extracted netlist of fixtures/, whose storage nets the cell data names
foreach cell [list $clkinv $iso1] {
    tardy::write_file [tardy::build netlists tt_extracted $cell.spice] [tardy::kit::subckt $cell]
}
file copy -force [fixture_path $latch.spice] [tardy::build netlists tt_extracted $latch.spice]

proc probabilities {args} {
    return [dict create path made-up probabilities $args]
}

# States and weights as "D=0 SLEEP_B=1 IQ=0: 0.2500" lines
proc weights {states} {
    set result {}
    foreach state $states {
        lappend result "[tardy::bti::state_name $state]: [format %.4f [dict get $state weight]]"
    }
    return [join $result \n]
}

# Thresholds, states and duties of one cell, run through ngspice
proc duties_of {cell scenario {states ""}} {
    set parsed [tardy::netlist::read [tardy::netlists::path tt_extracted $cell]]
    if {$states eq ""} {
        set states [tardy::bti::states $cell $scenario]
    }
    set geometries [tardy::bti::geometries [list $parsed]]
    set folders [tardy::pool::run [list \
        [dict create name bti_vth deck [tardy::bti::vth_deck $geometries] points 1] \
        [dict create name bti_states deck [tardy::bti::states_deck $cell $parsed $states] points 1]]]
    set thresholds [tardy::bti::read_thresholds [file join [lindex $folders 0] vth.raw] $geometries]
    set voltages [tardy::bti::read_states [tardy::pool::log_text [lindex $folders 1]] $cell \
        [tardy::bti::watched $cell $parsed] [llength $states]]
    set flags [tardy::bti::stressed $cell $parsed $states $voltages $thresholds]
    return [tardy::bti::duties $parsed $states $flags]
}

proc rounded {duties} {
    set result {}
    dict for {device duty} $duties {
        lappend result $device [format %.4f $duty]
    }
    return $result
}

# ------------------------------------------------------------------
# States
# ------------------------------------------------------------------

test bti-states-1 {a latch with its enable open half the time: stored value free only while closed} -body {
    set states [tardy::bti::states $latch [probabilities SLEEP_B 0.5 D 0.5]]
    set sum 0.0
    foreach state $states {
        set sum [expr {$sum + [dict get $state weight]}]
    }
    list [weights $states] [format %.12f $sum]
} -result [list [join {
    "D=0 SLEEP_B=0 IQ=0: 0.1250" "D=0 SLEEP_B=0 IQ=1: 0.1250" "D=0 SLEEP_B=1 IQ=0: 0.2500"
    "D=1 SLEEP_B=0 IQ=0: 0.1250" "D=1 SLEEP_B=0 IQ=1: 0.1250" "D=1 SLEEP_B=1 IQ=1: 0.2500"} \n] 1.000000000000]

test bti-states-2 {unequal probabilities weight the stored value by P(D)} -body {
    weights [tardy::bti::states $latch [probabilities SLEEP_B 0.4 D 0.3]]
} -result [join {
    "D=0 SLEEP_B=0 IQ=0: 0.2940" "D=0 SLEEP_B=0 IQ=1: 0.1260" "D=0 SLEEP_B=1 IQ=0: 0.2800"
    "D=1 SLEEP_B=0 IQ=0: 0.1260" "D=1 SLEEP_B=0 IQ=1: 0.0540" "D=1 SLEEP_B=1 IQ=1: 0.1200"} \n]

test bti-states-3 {isolation inactive by default: SLEEP at 0 and other pins at 0.5} -body {
    weights [tardy::bti::states $iso1 [probabilities]]
} -result [join {"A=0 SLEEP=0: 0.5000" "A=0 SLEEP=1: 0.0000" "A=1 SLEEP=0: 0.5000" "A=1 SLEEP=1: 0.0000"} \n]

test bti-states-4 {every state of the latch with its enable open half the time holds its stored value} -body {
    set duties [duties_of $latch [probabilities SLEEP_B 0.5 D 0.5]]
    list [dict size $duties] [expr {[tcl::mathfunc::max {*}[dict values $duties]] <= 1.0}]
} -result {8 1}

test bti-states-5 {a state whose operating point leaves the stored value other than the one set fails} -body {
    set impossible [dict create levels {D 1 SLEEP_B 1} stored {IQ 0} weight 1.0]
    duties_of $latch [probabilities] [list $impossible]
} -returnCodes error -match glob -result "$latch, state D=1 SLEEP_B=1 IQ=0: storage net a_629_21 sits at * V after the operating point, not at the level 0 of the stored value"

test bti-storage-1 {storage nets as extracted or with the kit's trailing #, and a net in neither form fails} -body {
    set kit [tardy::netlist::parse [tardy::kit::subckt $latch]]
    set extracted [tardy::netlist::read [fixture_path $latch.spice]]
    list [tardy::bti::storage_nets $latch $extracted {IQ 1}] [tardy::bti::storage_nets $latch $kit {IQ 0}] \
        [catch {tardy::bti::storage_nets $latch [dict create ports {D Q} devices {}] {IQ 0}} message] $message
} -result [list {a_629_21 1 a_476_47 0} {a_629_21# 0 a_476_47# 1} 1 \
    "storage net a_629_21 of $latch is not a net of its netlist"]

# The op's vth against the threshold extrapolated at maximum gm from an
# Id-Vg sweep of the same lone device at |Vds| = 50 mV. The two
# definitions differ by tens of millivolts, so a bound of 100 mV still
# catches a wrong quantity, a factor of two or a lost sign.
test bti-vth-1 {the |Vth| of a lone pfet_01v8_hvt at 1/0.15 um against its Id-Vg threshold} -body {
    set geometry [list $pfet 1e-06 1.5e-07]
    set sweep [join [list "* tardy test pmos sweep" [tardy::deck::header] \
        "vsweep 0 gate 0" "vdrain drain 0 -0.05" "xg1 drain gate 0 0 $pfet w=1 l=0.15" \
        ".control" "save i(vdrain)" "dc vsweep 0 1.8 0.001" "set filetype=ascii" "write sweep.raw" \
        "echo tardy_done" ".endc" ".end"] \n]
    set folders [tardy::pool::run [list \
        [dict create name bti_vth deck [tardy::bti::vth_deck [list $geometry]] points 1] \
        [dict create name bti_sweep deck $sweep points 1801]]]
    set vth [dict get [tardy::bti::read_thresholds [file join [lindex $folders 0] vth.raw] [list $geometry]] $geometry]
    set vectors [tardy::wave::read_sweep [file join [lindex $folders 1] sweep.raw] "" 0.001]
    set currents {}
    foreach current [tardy::wave::vector $vectors i(vdrain)] {
        lappend currents [expr {abs($current)}]
    }
    set extrapolated [tardy::idvg::threshold [tardy::wave::scale $vectors] $currents]
    list [expr {$vth > 0.5 && $vth < 1.2}] [expr {abs($vth - $extrapolated) < 0.1}] [format %.3f $vth] [format %.3f $extrapolated]
} -match glob -result {1 1 * *}

# ------------------------------------------------------------------
# Duties by hand
# ------------------------------------------------------------------

# The inverter's PMOS is on while A is low
test bti-duty-1 {clkinvkapwr_2: every PMOS has duty 1 - P(A)} -body {
    list [rounded [duties_of $clkinv [probabilities]]] [rounded [duties_of $clkinv [probabilities A 0.2]]]
} -result {{X0 0.5000 X1 0.5000 X2 0.5000} {X0 0.8000 X1 0.8000 X2 0.8000}}

test bti-duty-2 {inputiso1p_1: the PMOS whose gate is SLEEP has duty 1 with SLEEP at 0} -body {
    set parsed [tardy::netlist::parse [tardy::kit::subckt $iso1]]
    set duties [duties_of $iso1 [probabilities]]
    set result {}
    foreach device [tardy::netlist::pmos $parsed] {
        if {[dict get $device gate] eq "SLEEP"} {
            lappend result [dict get $device name] [format %.4f [dict get $duties [dict get $device name]]]
        }
    }
    set result
} -result {X0 1.0000}

# ------------------------------------------------------------------
# Stress rule and results
# ------------------------------------------------------------------

proc flag {drain source gate vth} {
    set parsed [dict create ports {D S G} devices [list [dict create name X9 type pmos model $::pfet \
        drain D source S gate G bulk S width 1e-6 length 1.5e-7]]]
    set state [dict create levels {} stored {} weight 1.0]
    set thresholds [dict create [list $::pfet 1e-06 1.5e-07] $vth]
    set voltages [dict create 0 [dict create d $drain s $source g $gate]]
    return [dict get [tardy::bti::stressed $::clkinv $parsed [list $state] $voltages $thresholds] 0 X9]
}

test bti-rule-1 {Vsg just above and just below |Vth|, the source taken as the higher terminal either way} -body {
    list [flag 0.0 1.8 0.9499 0.85] [flag 0.0 1.8 0.9501 0.85] [flag 1.8 0.0 0.9499 0.85] [flag 1.8 0.0 0.9501 0.85]
} -result {1 0 1 0}

test bti-read-1 {a garbled, repeated or missing op value fails} -body {
    set messages {}
    foreach text [list \
        "tardy_op 0 a 1.8\ntardy_op 0 b nan" \
        "tardy_op 0 a 1.8\ntardy_op 0 a 1.7\ntardy_op 0 b 0" \
        "tardy_op 0 a 1.8" \
        "tardy_op x a 1.8" \
        "tardy_op 2 a 1.8"] {
        catch {tardy::bti::read_states $text $clkinv {a b} 1} message
        lappend messages $message
    }
    set messages
} -result [list \
    "states deck of $clkinv, b in state 0: not a number 'nan'" \
    "states deck of $clkinv: node a of state 0 is given twice" \
    "states deck of $clkinv: no value of node b in state 0" \
    "states deck of $clkinv: garbled line 'tardy_op x a 1.8'" \
    "states deck of $clkinv: state 2 lies outside 0 to 0"]

test bti-read-2 {a duty table with a garbled, NMOS or out-of-range row fails} -body {
    set path [tardy::build stress $clkinv bti.tsv]
    set header "device\tmodel\twidth_m\tlength_m\tvth_v\tduty"
    set messages {}
    foreach row [list "X0\t$pfet\t1e-06\t1.5e-07\t0.86\tnan" \
            "X0\tsky130_fd_pr__nfet_01v8\t1e-06\t1.5e-07\t0.86\t0.5" \
            "X0\t$pfet\t1e-06\t1.5e-07\t0.86\t1.001"] {
        tardy::write_file $path "$header\n$row\n"
        catch {tardy::bti::read_duties $clkinv} message
        lappend messages [string map [list $path PATH] $message]
    }
    file delete $path
    catch {tardy::bti::read_duties $clkinv} message
    lappend messages [string match "bias-temperature duty table * is missing; run the stress stage" $message]
} -result [list \
    "PATH line 2, duty of X0: not a number 'nan'" \
    "PATH line 2: X0 has model sky130_fd_pr__nfet_01v8, which is not a PMOS model of the kit" \
    "PATH line 2: duty of X0 is 1.001, outside 0 to 1" 1]

# ------------------------------------------------------------------
# Duty reference
# ------------------------------------------------------------------

test bti-sequence-1 {a closed latch state is written through the open enable before it is counted} -body {
    set states [list [dict create levels {D 1 SLEEP_B 0} stored {IQ 0} weight 1.0]]
    set sequence [tardy::bti::sequence $latch $states]
    list [dict get $sequence corners] [dict get $sequence count] [dict get $sequence stop]
} -result {{D {{{0 0 0} 0} {{0 2 2} 0} {{0 2 3} 1}} SLEEP_B {{{0 0 0} 1} {{0 1 1} 1} {{0 1 2} 0}}} {{{0 0 0} 0} {{0 3 3} 0} {{0 3 4} 1} {{1.0 3 4} 1} {{1.0 3 5} 0}} {1.0 4 5}}

test bti-reference-1 {the reference deck gives clkinvkapwr_2 a duty of 1 - P(A) with P(A) = 0.2} -body {
    set parsed [tardy::netlist::read [tardy::netlists::path tt_extracted $clkinv]]
    set deck [tardy::bti::reference_deck $clkinv $parsed [tardy::bti::states $clkinv [probabilities A 0.2]]]
    set folder [tardy::pool::run [list [dict create name duty_reference deck $deck points 1]]]
    set result {}
    dict for {device duty} [tardy::bti::read_reference [tardy::pool::log_text $folder] $clkinv {X0 X1 X2}] {
        lappend result $device [format %.3f $duty]
    }
    set result
} -result {X0 0.800 X1 0.800 X2 0.800}

test bti-reference-2 {a missing, repeated or garbled integral fails} -body {
    set messages {}
    foreach text [list \
        "counted = 1e-6\nstress_x0 = 5e-7\ntardy_done" \
        "counted = 1e-6\nstress_x0 = 5e-7\nstress_x0 = 5e-7\nstress_x1 = 1e-7\ntardy_done" \
        "counted = 0\nstress_x0 = 5e-7\nstress_x1 = 1e-7\ntardy_done" \
        "counted = 1e-6\nstress_x0 = 5e-7\nstress_x1 = 1e-7x\ntardy_done" \
        "counted = 1e-6\nstress_x0 = 5e-7\ntardy_done\nstress_x1 = 1e-7"] {
        catch {tardy::bti::read_reference $text $clkinv {X0 X1}} message
        lappend messages $message
    }
    set messages
} -result [list \
    "duty reference of $clkinv: no stress integral of X1" \
    "duty reference of $clkinv: stress_x0 is printed twice" \
    "duty reference of $clkinv: no counted time above zero" \
    "duty reference of $clkinv, stress_x1: not a number '1e-7x'" \
    "duty reference of $clkinv: no stress integral of X1"]

test bti-compare-1 {the worst difference with unequal values in both orders, and just past the bound} -body {
    set found [dict create A {X0 0.5 X1 1.0} B {X0 0.25}]
    set result {}
    foreach reference [list [dict create A {X0 0.5 X1 0.989} B {X0 0.2601}] \
            [dict create A {X0 0.5 X1 0.9899} B {X0 0.261}]] {
        set comparison [tardy::bti::compare $found $reference]
        lappend result [format %.4f [dict get $comparison worst]] [dict get $comparison count]
    }
    set result
} -result {0.0110 3 0.0110 3}

test bti-compare-2 {a device without a reference duty or no device at all fails} -body {
    set messages {}
    catch {tardy::bti::compare [dict create A {X0 0.5}] [dict create A {X1 0.5}]} message
    lappend messages $message
    catch {tardy::bti::compare {} {}} message
    lappend messages $message
} -result {{duty reference: no duty of A X0} {duty reference: no PMOS was compared}}

cleanupTests
