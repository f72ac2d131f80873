# ==========================================================================
# netlist.test  Netlist reader, numbers and aged netlist writer
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

test netlist-number-1 {suffixes and plain numbers} -body {
    list [tardy::spice_number 150000u] [tardy::spice_number 0.15] [tardy::spice_number 1meg] [tardy::spice_number 2.5e-3]
} -result {0.15 0.15 1000000.0 0.0025}

test netlist-number-2 {a garbled number fails} -body {
    tardy::spice_number 1.2.3u
} -returnCodes error -match glob -result {not a number*}

test netlist-parse-1 {kit clkinvkapwr_2 devices in metres} -body {
    set parsed [tardy::netlist::parse [tardy::kit::subckt sky130_fd_sc_hd__lpflow_clkinvkapwr_2]]
    set rows {}
    foreach device [tardy::netlist::nmos $parsed] {
        lappend rows [dict get $device name] [tardy::netlist::geometry $device]
    }
    set rows
} -result {X3 {sky130_fd_pr__nfet_01v8 4.2e-07 1.5e-07} X4 {sky130_fd_pr__nfet_01v8 4.2e-07 1.5e-07}}

test netlist-parse-2 {extracted units give the same metres} -body {
    set parsed [tardy::netlist::parse ".subckt c A Y VGND VNB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.05 w=0.42 l=0.15\n.ends c\n"]
    tardy::netlist::geometry [lindex [dict get $parsed devices] 0]
} -result {sky130_fd_pr__nfet_01v8 4.2e-07 1.5e-07}

test netlist-parse-3 {a device with three nodes fails} -body {
    tardy::netlist::parse ".subckt c A Y\nX0 Y A sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n"
} -returnCodes error -match glob -result {device X0 needs four nodes*}

test netlist-parse-4 {a missing .ends fails} -body {
    tardy::netlist::parse ".subckt c A Y VGND VNB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
} -returnCodes error -result {subcircuit c has no .ends}

test netlist-parse-5 {a model the kit does not list fails} -body {
    tardy::netlist::parse ".subckt c A Y VGND VNB\nX0 Y A VGND VNB nokit_nfet w=0.42 l=0.15\n.ends\n"
} -returnCodes error -match glob -result {*model that the kit does not list: nokit_nfet}

test netlist-parse-6 {a device without a length fails} -body {
    tardy::netlist::parse ".subckt c A Y VGND VNB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42\n.ends\n"
} -returnCodes error -result {device X0 has no l}

test netlist-age-1 {one gate source per shifted device, gate moved} -body {
    set aged [tardy::netlist::age [tardy::kit::subckt sky130_fd_sc_hd__lpflow_clkinvkapwr_2] {X3 0.05 X4 0.0125}]
    list [regexp -all -line {^X3 VGND hcg_X3 Y VNB } $aged] [regexp -all -line {^Vhc_X3 A hcg_X3 0.05$} $aged] \
        [regexp -all -line {^Vhc_X4 A hcg_X4 0.0125$} $aged] [regexp -all -line {^X0 Y A KAPWR } $aged] \
        [regexp {Vhc_X4 [^\n]+\n\.ends} $aged]
} -result {1 1 1 1 1}

test netlist-age-3 {a PMOS gate sits above its net by the shift, an NMOS gate below it} -body {
    set aged [tardy::netlist::age [tardy::kit::subckt sky130_fd_sc_hd__lpflow_clkinvkapwr_2] {X1 0.02 X3 0.05}]
    list [regexp -all -line {^X1 KAPWR btg_X1 Y VPB } $aged] [regexp -all -line {^Vbt_X1 btg_X1 A 0.02$} $aged] \
        [regexp -all -line {^Vhc_X3 A hcg_X3 0.05$} $aged] [regexp -all -line {^V} $aged]
} -result {1 1 1 2}

test netlist-age-2 {a shift on a device the cell lacks fails} -body {
    tardy::netlist::age [tardy::kit::subckt sky130_fd_sc_hd__lpflow_clkinvkapwr_2] {X9 0.05}
} -returnCodes error -match glob -result {shift names device X9*}

test kit-load-1 {an unknown kit fails with its name} -body {
    tardy::kit::load nokit
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

# ------------------------------------------------------------------
# Aged netlists in a path export
# ------------------------------------------------------------------

# Three clkinvkapwr_2 stages in the layout of write_path_spice, each net
# joined by OpenSTA's 0.1 mOhm resistor
proc inverter_export {edge} {
    set cell sky130_fd_sc_hd__lpflow_clkinvkapwr_2
    lassign [expr {$edge eq "rise" ? {0.000e+00 1.800e+00} : {1.800e+00 0.000e+00}}] start end
    set lines [list "* Path from in [expr {$edge eq "rise" ? "^" : "v"}] to out" \
        {.include "models.spice"} {.include "rise_1.subckt"} ".tran 1e-13 1.200e-09" "" \
        ".print tran v(in) v(u1/A) v(u1/Y) v(u2/A) v(u2/Y) v(e1/A) v(e1/Y) v(out)" "" \
        "v1 in 0 pwl(" "+0.000e+00 $start" "+5.000e-10 $end" "+1.200e-09 $end" "+)" "" \
        "xstage1 in u1/A stage1" "xstage2 u1/A u1/Y u2/A stage2" "xstage3 u2/A u2/Y e1/A stage3" "xstage4 e1/A e1/Y out stage4" "" \
        ".subckt stage1 in u1/A" "R1 in u1/A 1.000e-04" ".ends"]
    foreach {stage instance load} {stage2 u1 u2/A stage3 u2 e1/A stage4 e1 out} {
        lappend lines "" ".subckt $stage $instance/A $instance/Y $load" \
            "x$instance $instance/A $instance/KAPWR $instance/VGND $instance/VNB $instance/VPB $instance/VPWR $instance/Y $cell" \
            "v1 $instance/KAPWR 0 1.800" "v2 $instance/VGND 0 0.000" "v3 $instance/VNB 0 0.000" \
            "v4 $instance/VPB 0 1.800" "v5 $instance/VPWR 0 1.800" "R1 $instance/Y $load 1.000e-04" ".ends"
    }
    lappend lines "" ".end"
    return "[join $lines \n]\n"
}

# Time points of the measured export with the cell aged by the given offsets
proc export_points {folder edge offsets} {
    file mkdir $folder
    tardy::write_file [file join $folder models.spice] "[tardy::deck::header]\n"
    tardy::write_file [file join $folder rise_1.subckt] \
        [tardy::netlist::age [tardy::kit::subckt sky130_fd_sc_hd__lpflow_clkinvkapwr_2] $offsets]
    set other [expr {$edge eq "rise" ? "fall" : "rise"}]
    set deck [tardy::paths::measured_deck [inverter_export $edge] $folder $edge e1/A $edge \
        [list [list u1/Y $other 5e-11] [list u2/Y $edge 5e-11]] 2e-12 "inverters, $edge"]
    set deck [string map [list "\necho tardy_done" "\nprint length(time)\necho tardy_done"] $deck]
    set run [lindex [tardy::pool::run [list [dict create name [file tail $folder] deck $deck points 1]]] 0]
    if {![regexp -line {^length\(time\)\s*=\s*(\S+)} [tardy::pool::log_text $run] -> points]} {
        error "ngspice printed no count of time points for [file tail $folder]"
    }
    return [expr {int($points)}]
}

# The eol_10y offsets of clkinvkapwr_2: 47.0 mV on each NMOS, 26.7 mV on
# each PMOS at duty 0.5
test netlist-export-1 {an export of tt_aged_bti cells takes at most twice the time points of tt_aged, both input edges} -setup {
    set folder [scratch_build netlist-export-1]
} -body {
    set hot {X3 0.0470 X4 0.0470}
    set both [concat $hot {X0 0.0267 X1 0.0267 X2 0.0267}]
    set result {}
    foreach edge {rise fall} {
        set aged [export_points [file join $folder tt_aged_$edge] $edge $hot]
        set bti [export_points [file join $folder tt_aged_bti_$edge] $edge $both]
        lappend result $edge [expr {$bti <= 2 * $aged ? "within" : "$bti against $aged"}]
    }
    set result
} -result {rise within fall within}

cleanupTests
