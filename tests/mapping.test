# ==========================================================================
# mapping.test  Yosys maps a small design onto a written library
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set sample [file join $::tardy_tests .. libs tt_extracted tardy_lpflow_tt_extracted.lib]

test mapping-map-1 {the small design maps onto logic and latch cells of the sample} -setup {
    set folder [scratch_build mapping-map-1]
} -body {
    tardy::mapping::map $sample [case_path map_small.v] $folder
} -result {sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_inputiso0p_1 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_inputisolatch_1}

test mapping-map-2 {a design that maps onto no library cell fails} -setup {
    set folder [scratch_build mapping-map-2]
} -body {
    tardy::mapping::map $sample [case_path map_wire.v] $folder
} -returnCodes error -result {mapping map_wire onto tardy_lpflow_tt_extracted.lib: the design maps onto no library cell}

test mapping-types-1 {an instance that is not a cell of the library fails} -body {
    tardy::mapping::check_types {sky130_fd_sc_hd__lpflow_inputiso0p_1 {\$_DLATCH_P_}} {sky130_fd_sc_hd__lpflow_inputiso0p_1} sample
} -returnCodes error -result {sample: instance type \$_DLATCH_P_ is not a cell of the library}

test mapping-types-2 {instance types are read from a written netlist} -body {
    tardy::mapping::instance_types "module m(a, y);\n  input a;\n  wire a;\n  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 _2_ (\n    .A(a),\n    .Y(y)\n  );\n  \\\$_DLATCH_P_ hold (\n  );\nendmodule\n"
} -result {sky130_fd_sc_hd__lpflow_clkinvkapwr_2 {\$_DLATCH_P_}}

test mapping-yosys-1 {a warning of Yosys fails the check} -setup {
    set folder [scratch_build mapping-yosys-1]
    tardy::write_file [file join $folder inferred.v] "module inferred (input e, input d, output reg q);\n  always @*\n    if (e)\n      q = d;\nendmodule\n"
    tardy::write_file [file join $folder s.ys] "read_verilog [file join $folder inferred.v]\nproc\n"
} -body {
    tardy::mapping::yosys [file join $folder s.ys] [file join $folder s.log] sample
} -returnCodes error -match glob -result {sample: Warning: Latch inferred*}

test mapping-cells-1 {a library with no cell fails} -setup {
    set folder [scratch_build mapping-cells-1]
    tardy::write_file [file join $folder empty.lib] "library (x) {\n}\n"
} -body {
    tardy::mapping::library_cells [file join $folder empty.lib]
} -returnCodes error -match glob -result {*empty.lib holds no cell}

cleanupTests
