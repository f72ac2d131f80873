# ==========================================================================
# idvg.test  Id-Vg extraction, comparison and device matching
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

scratch_build idvg

set nfet   sky130_fd_pr__nfet_01v8
set pfet   sky130_fd_pr__pfet_01v8_hvt
set clkinv sky130_fd_sc_hd__lpflow_clkinvkapwr_2
set iso    sky130_fd_sc_hd__lpflow_inputiso0p_1

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

# A smooth made-up device: softplus channel charge with mobility
# degradation, so gm peaks inside the sweep. offset moves the curve right.
proc made_up_curve {offset} {
    set gates {}
    set currents {}
    for {set point 0} {$point <= 1800} {incr point} {
        set gate [expr {$point * 0.001}]
        set charge [expr {0.04 * log(1.0 + exp(($gate - $offset - 0.5) / 0.04))}]
        lappend gates $gate
        lappend currents [expr {1e-4 * $charge / (1.0 + 2.0 * $charge)}]
    }
    return [list $gates $currents]
}

# Piecewise-linear Id from slopes per 0.1 V step, starting at 0 A
proc piecewise {slopes} {
    set gates 0.0
    set currents 0.0
    set current 0.0
    set step 0
    foreach slope $slopes {
        incr step
        set current [expr {$current + $slope * 0.1}]
        lappend gates [expr {$step * 0.1}]
        lappend currents $current
    }
    return [list $gates $currents]
}

proc row {cell device type assigned measured delvto {corner tt_aged}} {
    return [dict create corner $corner cell $cell device $device type $type \
        assigned_mv $assigned measured_mv $measured delvto_mv $delvto]
}

proc figures {rows} {
    return [dict get [tardy::idvg::compare $rows] figures]
}

proc misses {rows} {
    return [llength [dict get [tardy::idvg::compare $rows] misses]]
}

# Rows of cell, device and dvth_mv to build/shift/shifts.tsv
proc write_shifts {args} {
    set lines [list "cell\tdevice\tmodel\tduty\tdvth_mv"]
    foreach {cell device shift} $args {
        lappend lines "$cell\t$device\t$::nfet\t0.001\t$shift"
    }
    tardy::write_file [tardy::build shift shifts.tsv] "[join $lines \n]\n"
}

# The kit subcircuit stands in for the extracted netlist
proc aged_kit {cell offsets} {
    return [tardy::netlist::age [tardy::kit::subckt $cell] $offsets]
}

# An ASCII raw file as the idvg deck writes it. Each device gets the
# made-up curve, moved by its aged and delvto offsets in volts, with the
# sign of the drain source current.
proc write_sweep {path points devices} {
    set names [list v(v-sweep)]
    set columns {}
    set index 0
    foreach {type aged delvto} $devices {
        incr index
        set sign [expr {$type eq "nmos" ? -1.0 : 1.0}]
        foreach form {aged fresh delvto} offset [list $aged 0.0 $delvto] {
            lappend names i(v${form}_$index)
            lassign [made_up_curve $offset] gates currents
            set values {}
            foreach current [lrange $currents 0 $points-1] {
                lappend values [expr {$sign * $current}]
            }
            lappend columns $values
        }
    }
    set gates [lrange [lindex [made_up_curve 0] 0] 0 $points-1]
    set lines [list "Title: * made up" "Plotname: DC transfer characteristic" "Flags: real" \
        "No. Variables: [llength $names]" "No. Points: $points" "Variables:"]
    set number 0
    foreach name $names {
        lappend lines "\t$number\t$name\t[expr {$number ? {current} : {voltage}}]"
        incr number
    }
    lappend lines "Values:"
    for {set point 0} {$point < $points} {incr point} {
        lappend lines " $point\t[lindex $gates $point]"
        foreach column $columns {
            lappend lines "\t[lindex $column $point]"
        }
    }
    tardy::write_file $path "[join $lines \n]\n"
}

proc device {cell name type} {
    return [dict create cell $cell name $name type $type]
}

# ------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------

# Slopes 0 0 1e-4 1e-4 1e-4 1e-4 5e-5 ... A/V per 0.1 V step:
#   gm by central differences is 1e-4 at 0.3, 0.4 and 0.5 V
#   the first of them is kept: Id(0.3 V) = 1e-5 A
#   Vth = 0.3 - 1e-5 / 1e-4 = 0.2 V, where the steep line starts
test idvg-threshold-1 {a piecewise curve gives the tangent of its steepest part} -body {
    lassign [piecewise {0 0 1e-4 1e-4 1e-4 1e-4 5e-5 5e-5 2e-5 2e-5}] gates currents
    format %.12f [tardy::idvg::threshold $gates $currents]
} -result 0.200000000000

# First hump steeper: gm 2e-4 at 0.3 V, Id 2e-5 A, Vth = 0.3 - 0.1 = 0.2 V
# Second hump steeper: gm 2e-4 at 0.8 V, Id 6e-5 A, Vth = 0.8 - 0.3 = 0.5 V
test idvg-threshold-2 {unequal gm maxima in both orders} -body {
    set result {}
    foreach slopes {
        {0 0 2e-4 2e-4 2e-4 5e-5 5e-5 1e-4 1e-4 1e-4 5e-5 5e-5}
        {0 0 1e-4 1e-4 1e-4 5e-5 5e-5 2e-4 2e-4 2e-4 5e-5 5e-5}
    } {
        lassign [piecewise $slopes] gates currents
        lappend result [format %.12f [tardy::idvg::threshold $gates $currents]]
    }
    set result
} -result {0.200000000000 0.500000000000}

test idvg-threshold-3 {a curve moved by less than a sweep step measures the move} -body {
    lassign [made_up_curve 0.0] gates fresh
    set result {}
    foreach offset {0.0137 0.0004 0.05} {
        lassign [made_up_curve $offset] gates aged
        set shift [expr {[tardy::idvg::threshold $gates $aged] - [tardy::idvg::threshold $gates $fresh]}]
        lappend result [expr {abs($shift - $offset) < 1e-5}]
    }
    set result
} -result {1 1 1}

test idvg-threshold-4 {gm still rising at the end of the sweep fails} -body {
    set gates {}
    set currents {}
    foreach gate {0.0 0.1 0.2 0.3 0.4 0.5 0.6} {
        lappend gates $gate
        lappend currents [expr {1e-4 * $gate * $gate}]
    }
    tardy::idvg::threshold $gates $currents
} -returnCodes error -result {the largest transconductance is at the end of the sweep (0.5 V)}

test idvg-threshold-5 {a garbled or unusable sweep fails} -body {
    lassign [piecewise {0 0 1e-4 1e-4 1e-4 5e-5 5e-5}] gates currents
    set messages {}
    foreach {label voltages amperes} [list \
        nan        $gates [lreplace $currents 3 3 nan] \
        text       $gates [lreplace $currents 3 3 1.0e-5x] \
        short      $gates [lrange $currents 0 end-1] \
        few        {0 0.1 0.2 0.3} {0 1e-6 2e-6 3e-6} \
        falling    [lreplace $gates 4 4 0.3] $currents \
        flat       $gates [lrepeat [llength $gates] 1e-6]] {
        catch {tardy::idvg::threshold $voltages $amperes} message
        lappend messages $label $message
    }
    set messages
} -result [list \
    nan     "drain current: not a number 'nan'" \
    text    "drain current: not a number '1.0e-5x'" \
    short   "the sweep holds 8 gate voltages but 7 currents" \
    few     "the sweep holds 4 points, fewer than 5" \
    falling "gate voltage does not rise at point 4 (0.3 V)" \
    flat    "the drain current never rises with the gate voltage"]

# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------

# The bound is 1 mV of |measured - assigned| for NMOS and |measured| for PMOS
test idvg-compare-1 {NMOS just inside and just past the bound, each way} -body {
    set result {}
    foreach measured {50.999 49.001 51.001 48.999} {
        lappend result [misses [list [row $clkinv X0 nmos 50 $measured 50] [row $clkinv X1 pmos 0 0 0]]]
    }
    set result
} -result {0 0 1 1}

test idvg-compare-2 {PMOS just inside and just past the bound, each way} -body {
    set result {}
    foreach measured {0.999 -0.999 1.001 -1.001} {
        lappend result [misses [list [row $clkinv X0 nmos 50 50 50] [row $clkinv X1 pmos 0 $measured 0]]]
    }
    set result
} -result {0 0 1 1}

test idvg-compare-3 {a miss names the device and both values} -body {
    dict get [tardy::idvg::compare [list [row $clkinv X0 nmos 50 0 50] [row $clkinv X1 pmos 0 -50 0]]] misses
} -result [list \
    "NMOS $clkinv X0 at tt_aged measures 0.0000 mV against 50.0000 mV assigned, 50.0000 mV apart, more than 1 mV" \
    "PMOS $clkinv X1 at tt_aged measures -50.0000 mV against 0.0000 mV assigned, 50.0000 mV apart, more than 1 mV"]

test idvg-compare-4 {worst errors with unequal values in both orders} -body {
    set first [list \
        [row $clkinv X0 nmos 50 50.3 49.6] [row $iso X3 nmos 44 43.5 44.1] \
        [row $clkinv X1 pmos 0 0.2 0.0] [row $iso X0 pmos 0 -0.4 0.0]]
    set result {}
    foreach rows [list $first [lreverse $first]] {
        set figures [figures $rows]
        foreach key {idvg_nmos_worst_error_mv idvg_pmos_worst_shift_mv idvg_delvto_difference_mv idvg_devices} {
            lappend result [format %.6g [dict get $figures $key]]
        }
    }
    set result
} -result {0.5 0.4 0.7 4 0.5 0.4 0.7 4}

test idvg-compare-5 {no rows, no PMOS, a garbled value or a PMOS with a shift fails} -body {
    set messages {}
    foreach rows [list \
        {} \
        [list [row $clkinv X0 nmos 50 50 50]] \
        [list [row $clkinv X0 nmos 50 nan 50] [row $clkinv X1 pmos 0 0 0]] \
        [list [row $clkinv X0 nmos 50 50 50] [row $clkinv X1 pmos 2 0 0]] \
        [list [row $clkinv X0 nmos 50 50 50] [row $clkinv X1 pfet 0 0 0]]] {
        catch {tardy::idvg::compare $rows} message
        lappend messages $message
    }
    set messages
} -result [list \
    "idvg: no device was measured" \
    "idvg: no PMOS of the tt_aged netlists was measured" \
    "idvg: measured_mv of $clkinv X0: not a number 'nan'" \
    "idvg: PMOS $clkinv X1 is assigned 2.0 mV, but every PMOS stays fresh" \
    "idvg: $clkinv X1 has type 'pfet', not nmos or pmos"]

# At tt_aged_bti every device is held to its assigned shift
test idvg-compare-6 {a tt_aged_bti PMOS just inside and just past the bound, each way} -body {
    set fresh [list [row $clkinv X0 nmos 50 50 50] [row $clkinv X1 pmos 0 0 0]]
    set result {}
    foreach measured {27.999 26.001 28.001 25.999} {
        lappend result [misses [concat $fresh [list [row $clkinv X0 nmos 50 50 50 tt_aged_bti] \
            [row $clkinv X1 pmos 27 $measured 27 tt_aged_bti]]]]
    }
    set result
} -result {0 0 1 1}

test idvg-compare-7 {tt_aged_bti worst errors with unequal values in both orders} -body {
    set first [list \
        [row $clkinv X0 nmos 50 50.3 49.6] [row $clkinv X1 pmos 0 0.2 0.0] \
        [row $clkinv X0 nmos 50 50.1 50 tt_aged_bti] [row $iso X3 nmos 44 43.6 44 tt_aged_bti] \
        [row $clkinv X1 pmos 26.7 26.5 26.7 tt_aged_bti] [row $iso X0 pmos 30 30.7 30 tt_aged_bti]]
    set result {}
    foreach rows [list $first [lreverse $first]] {
        set figures [figures $rows]
        foreach key {idvg_nmos_worst_error_mv idvg_pmos_worst_shift_mv idvg_devices
                idvg_bti_nmos_worst_error_mv idvg_bti_pmos_worst_error_mv idvg_bti_devices} {
            lappend result [format %.6g [dict get $figures $key]]
        }
    }
    set result
} -result {0.3 0.2 2 0.4 0.7 4 0.3 0.2 2 0.4 0.7 4}

test idvg-compare-8 {a tt_aged_bti set without PMOS, or an unknown corner, fails} -body {
    set fresh [list [row $clkinv X0 nmos 50 50 50] [row $clkinv X1 pmos 0 0 0]]
    set messages {}
    catch {tardy::idvg::compare [concat $fresh [list [row $clkinv X0 nmos 50 50 50 tt_aged_bti]]]} message
    lappend messages $message
    catch {tardy::idvg::compare [concat $fresh [list [row $clkinv X0 nmos 50 50 50 ss_aged_bti]]]} message
    lappend messages $message
} -result {{idvg: no PMOS of the tt_aged_bti netlists was measured} {idvg: a result row names corner 'ss_aged_bti', not tt_aged or tt_aged_bti}}

# ------------------------------------------------------------------
# Devices and assigned shifts
# ------------------------------------------------------------------

test idvg-devices-1 {devices as written, with the gate source of each shifted NMOS} -body {
    write_shifts $clkinv X3 50.0 $clkinv X4 0.0
    set assigned [tardy::idvg::read_shifts [tardy::build shift shifts.tsv]]
    set result {}
    set devices [tardy::idvg::devices $clkinv [aged_kit $clkinv {X3 0.05}] [tardy::kit::subckt $clkinv] $assigned]
    foreach device $devices {
        lappend result [dict get $device name] [dict get $device type] [dict get $device assigned_mv] \
            [llength [dict get $device aged]]
    }
    lappend result {*}[dict get [lindex $devices 3] aged]
} -result {X0 pmos 0.0 1 X1 pmos 0.0 1 X2 pmos 0.0 1 X3 nmos 50.0 2 X4 nmos 0.0 1 {X3 VGND hcg_X3 Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u} {Vhc_X3 A hcg_X3 0.05}}

test idvg-devices-2 {an NMOS that shifts.tsv does not list fails} -body {
    write_shifts $clkinv X3 50.0
    tardy::idvg::devices $clkinv [aged_kit $clkinv {X3 0.05}] [tardy::kit::subckt $clkinv] \
        [tardy::idvg::read_shifts [tardy::build shift shifts.tsv]]
} -returnCodes error -result "$clkinv: NMOS X4 of the tt_aged netlist is not listed in shifts.tsv"

test idvg-devices-3 {a device of shifts.tsv that the aged netlist does not hold fails} -body {
    write_shifts $clkinv X3 50.0 $clkinv X4 50.0 $clkinv X9 10.0
    tardy::idvg::devices $clkinv [aged_kit $clkinv {X3 0.05 X4 0.05}] [tardy::kit::subckt $clkinv] \
        [tardy::idvg::read_shifts [tardy::build shift shifts.tsv]]
} -returnCodes error -result "$clkinv: shifts.tsv lists X9, which the tt_aged netlist does not hold"

test idvg-devices-4 {a cell that shifts.tsv does not list fails} -body {
    write_shifts $clkinv X3 50.0 $clkinv X4 50.0
    tardy::idvg::devices $iso [aged_kit $iso {}] [tardy::kit::subckt $iso] \
        [tardy::idvg::read_shifts [tardy::build shift shifts.tsv]]
} -returnCodes error -result "$iso: shifts.tsv has no row for this cell; run the shift stage"

test idvg-devices-5 {a moved gate without its source fails} -body {
    write_shifts $clkinv X3 50.0 $clkinv X4 50.0
    set text [aged_kit $clkinv {X3 0.05}]
    regsub -line {^Vhc_X3 .*$} $text {} text
    tardy::idvg::devices $clkinv $text [tardy::kit::subckt $clkinv] [tardy::idvg::read_shifts [tardy::build shift shifts.tsv]]
} -returnCodes error -result "$clkinv: gate net hcg_X3 of X3 is tied to A by 0 sources, not one"

test idvg-devices-6 {a missing or garbled shift table fails} -body {
    set messages {}
    foreach {label text} [list \
        nan    "cell\tdevice\tmodel\tduty\tdvth_mv\n$clkinv\tX0\t$nfet\t0.01\tnan\n" \
        short  "cell\tdevice\tmodel\tduty\tdvth_mv\n$clkinv\tX0\t$nfet\t0.01\n" \
        header "cell\tdevice\tduty\tdvth_mv\n" \
        twice  "cell\tdevice\tmodel\tduty\tdvth_mv\n$clkinv\tX0\t$nfet\t0.01\t5\n$clkinv\tX0\t$nfet\t0.01\t5\n" \
        empty  "cell\tdevice\tmodel\tduty\tdvth_mv\n" \
        absent {}] {
        file delete -force [tardy::build shift shifts.tsv]
        if {$label ne "absent"} {
            tardy::write_file [tardy::build shift shifts.tsv] $text
        }
        catch {tardy::idvg::read_shifts [tardy::build shift shifts.tsv]} message
        lappend messages $label [string map [list [tardy::build shift shifts.tsv] PATH] $message]
    }
    set messages
} -result [list \
    nan    "PATH line 2, dvth_mv of $clkinv X0: not a number 'nan'" \
    short  "PATH line 2: 4 fields, not 5: $clkinv\tX0\t$nfet\t0.01" \
    header "PATH: header is not 'cell device model duty dvth_mv'" \
    twice  "PATH line 3: $clkinv X0 is listed twice" \
    empty  "PATH holds no device rows" \
    absent "shift table PATH is missing; run the shift stage"]

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

test idvg-deck-1 {lines go in unchanged and delvto is added to the kit value, with its sign turned for a PMOS} -body {
    write_shifts $clkinv X3 50.0 $clkinv X4 0.0
    set devices [tardy::idvg::devices $clkinv [aged_kit $clkinv {X3 0.05}] [tardy::kit::subckt $clkinv] \
        [tardy::idvg::read_shifts [tardy::build shift shifts.tsv]]]
    set deck [tardy::idvg::deck $devices 1]
    set aged [lindex [dict get [lindex $devices 3] aged] 0]
    list [string first "\n$aged\nVhc_X3 A hcg_X3 0.05\n.ends" $deck] \
        [regexp -line {^let delvto_4 = @m\.xdelvto_4\.x3\.msky130_fd_pr__nfet_01v8\[delvto\]$} $deck] \
        [regexp -line {^alter @m\.xdelvto_4\.x3\.msky130_fd_pr__nfet_01v8\[delvto\] = delvto_4 \+ 0\.05$} $deck] \
        [regexp -line {^alter @m\.xdelvto_1\.x0\.msky130_fd_pr__pfet_01v8_hvt\[delvto\] = delvto_1 - 0$} $deck] \
        [regexp -line {^xaged_1 aged_1 pgate supply supply idvg_aged_1$} $deck] \
        [regexp -line {^vaged_1 aged_1 0 1\.75$} $deck] \
        [regexp -line {^xdelvto_4 delvto_4 sweep 0 0 idvg_fresh_4$} $deck] \
        [llength [regexp -all -inline -line {^save i\(v[a-z]+_[0-9]+\)$} $deck]] \
        [string match "* tardy idvg deck 1\n*\necho tardy_done\n.endc\n.end\n" $deck]
} -match glob -result {[1-9]* 1 1 1 1 1 1 15 1}

test idvg-deck-2 {a device with its gate on its drain fails} -body {
    set diode [dict create cell $clkinv name X0 type nmos model $nfet assigned_mv 0.0 \
        nets {Y Y VGND VNB} aged {{X0 Y Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15}} \
        fresh {X0 Y Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15}]
    tardy::idvg::deck [list $diode] 1
} -returnCodes error -result "idvg: $clkinv X0 has net Y on more than one terminal, so it cannot be biased"

# ------------------------------------------------------------------
# Sweep results
# ------------------------------------------------------------------

test idvg-sweep-1 {a written sweep gives each device its own shifts} -body {
    set path [tardy::build sweep_ok.raw]
    write_sweep $path 1801 {nmos 0.0213 0.0208 pmos 0.0 0.0}
    set devices [list [device $clkinv X0 nmos] [device $clkinv X1 pmos]]
    set sweep [tardy::idvg::read_sweep $path $devices]
    set gates [dict get $sweep gates]
    set result {}
    foreach index {1 2} {
        set fresh [tardy::idvg::threshold $gates [dict get $sweep currents $index fresh]]
        foreach form {aged delvto} {
            lappend result [format %.2f [expr {([tardy::idvg::threshold $gates [dict get $sweep currents $index $form]] - $fresh) * 1000}]]
        }
    }
    set result
} -result {21.30 20.80 0.00 0.00}

test idvg-sweep-2 {a garbled, short or incomplete sweep fails} -body {
    set devices [list [device $clkinv X0 nmos] [device $clkinv X1 pmos]]
    set messages {}
    catch {tardy::idvg::read_sweep [case_path idvg_garbled.raw] [lrange $devices 0 0]} message
    lappend messages [string match "*garbled number '-5.3e-1#' at point 1 of i(vdelvto_1)" $message]
    write_sweep [tardy::build sweep_short.raw] 901 {nmos 0.02 0.02 pmos 0 0}
    catch {tardy::idvg::read_sweep [tardy::build sweep_short.raw] $devices} message
    lappend messages [string match "*: the gate sweep holds 901 points, not 1801" $message]
    write_sweep [tardy::build sweep_one.raw] 1801 {nmos 0.02 0.02}
    catch {tardy::idvg::read_sweep [tardy::build sweep_one.raw] $devices} message
    lappend messages [string match "*: no vector i(vaged_2) for the aged sweep of $clkinv X1" $message]
} -result {1 1 1}

# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

test idvg-bench-1 {a bench with no cell fails} -body {
    tardy::idvg::bench [dict create cells {} stressed {} corners {} scenario none]
} -returnCodes error -result "idvg: no stressed cell is given, so no device can be measured"

test idvg-bench-2 {a bench without its aged netlist fails before any simulation} -body {
    write_shifts $clkinv X0 50.0 $clkinv X3 50.0
    file delete -force [tardy::build netlists tt_aged]
    tardy::idvg::bench [dict create cells [list $clkinv] stressed [list $clkinv] corners {} scenario none]
} -returnCodes error -match glob -result "netlist */tt_aged/$clkinv.spice is missing*"

test idvg-bench-3 {stressed cells first, then the characterised cells} -body {
    tardy::stressed_cells [dict create cells [list $iso $clkinv] stressed [list $clkinv]]
} -result [list $clkinv $iso]

test idvg-bench-4 {options without the stressed cells fail} -body {
    tardy::idvg::bench [dict create cells [list $clkinv] corners {} scenario none]
} -returnCodes error -result "run options have no 'stressed'"

test idvg-bench-5 {a failed bench leaves no table of an earlier run} -body {
    tardy::write_file [tardy::build shift idvg.tsv] "cell\tdevice\ttype\tassigned_mv\tmeasured_mv\tdelvto_mv\n"
    file delete -force [tardy::build shift shifts.tsv]
    catch {tardy::idvg::bench [dict create cells [list $clkinv] stressed [list $clkinv] corners {} scenario none]} message
    list [string match "shift table * is missing; run the shift stage" $message] [file exists [tardy::build shift idvg.tsv]]
} -result {1 0}

file delete -force [tardy::build]

# ------------------------------------------------------------------
# tt_aged_bti
# ------------------------------------------------------------------

# Rows of cell, device, model and dvth_mv to build/shift/shifts_bti.tsv
proc write_bti_shifts {args} {
    set lines [list "cell\tdevice\tmodel\tduty\tdvth_mv"]
    foreach {cell device model shift} $args {
        lappend lines "$cell\t$device\t$model\t0.5\t$shift"
    }
    tardy::write_file [tardy::build shift shifts_bti.tsv] "[join $lines \n]\n"
}

test idvg-devices-7 {at tt_aged_bti a PMOS that shifts_bti.tsv does not list fails} -body {
    write_bti_shifts $clkinv X0 $pfet 0 $clkinv X1 $pfet 30 $clkinv X3 $nfet 0 $clkinv X4 $nfet 0
    tardy::idvg::devices $clkinv [aged_kit $clkinv {X1 0.03}] [tardy::kit::subckt $clkinv] \
        [tardy::idvg::read_shifts [tardy::build shift shifts_bti.tsv]] tt_aged_bti
} -returnCodes error -result "$clkinv: PMOS X2 of the tt_aged_bti netlist is not listed in shifts_bti.tsv"

# The source placed the other way round lowers the PMOS gate, so |Vth|
# falls by the shift in place of rising by it and the error is twice it
test idvg-sign-1 {a PMOS shift applied with the wrong orientation fails the bench on its value} -body {
    tardy::write_file [tardy::build netlists tt_extracted $clkinv.spice] [tardy::kit::subckt $clkinv]
    tardy::write_file [tardy::build netlists tt_aged $clkinv.spice] [tardy::kit::subckt $clkinv]
    write_shifts $clkinv X3 0.0 $clkinv X4 0.0
    write_bti_shifts $clkinv X0 $pfet 0 $clkinv X1 $pfet 30 $clkinv X2 $pfet 0 $clkinv X3 $nfet 0 $clkinv X4 $nfet 0
    set right [aged_kit $clkinv {X1 0.03}]
    set wrong [string map {"Vbt_X1 btg_X1 A" "Vbt_X1 A btg_X1"} $right]
    set result [expr {$wrong ne $right}]
    foreach text [list $right $wrong] {
        tardy::write_file [tardy::build netlists tt_aged_bti $clkinv.spice] $text
        set figures [tardy::idvg::bench [dict create cells [list $clkinv] stressed [list $clkinv] corners {} scenario none]]
        lappend result [format %.1f [dict get $figures idvg_bti_pmos_worst_error_mv]]
    }
    set result
} -result {1 0.0 60.0}

cleanupTests
