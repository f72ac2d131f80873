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

cleanupTests
