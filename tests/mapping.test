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

test mapping-map-3 {the small design maps onto the CI sample's three cells} -setup {
    set folder [scratch_build mapping-map-3]
} -body {
    tardy::mapping::map [file join $::tardy_tests .. libs lpflow_ci tt_aged tardy_lpflow_tt_aged.lib] [case_path map_small.v] $folder
} -result {sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_inputiso0p_1 sky130_fd_sc_hd__lpflow_inputisolatch_1}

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

# A written-library-like text of the given cell groups
proc small_library {args} {
    return "library (\"nokit\") \{\n[join $args \n]\n\}\n"
}

proc logic_cell {name area function} {
    return "    cell (\"$name\") \{\n        area : $area;\n        pin (\"A\") \{\n            direction : input;\n        \}\n        pin (\"Y\") \{\n            direction : output;\n            function : \"$function\";\n        \}\n    \}"
}

set latch_cell "    cell (\"nokit_latch\") \{\n        area : 20;\n        latch (\"IQ\",\"IQ_N\") \{\n            enable : \"E\";\n        \}\n        pin (\"Q\") \{\n            direction : output;\n            function : \"IQ\";\n        \}\n    \}"

test mapping-genlib-1 {each combinational cell becomes a gate with its area and function, in the library's order, and a latch is left out} -body {
    list [tardy::mapping::genlib_text [small_library [logic_cell nokit_inv 3.75 (!A)] $latch_cell [logic_cell nokit_and 6.25 (A&!B)]] sample] \
         [tardy::mapping::genlib_text [small_library [logic_cell nokit_and 6.25 (A&!B)] [logic_cell nokit_inv 3.75 (!A)]] sample]
} -result [list "GATE nokit_inv 3.75 Y=(!A); PIN * UNKNOWN 1 999 1 0 1 0\nGATE nokit_and 6.25 Y=(A*!B); PIN * UNKNOWN 1 999 1 0 1 0\n" \
    "GATE nokit_and 6.25 Y=(A*!B); PIN * UNKNOWN 1 999 1 0 1 0\nGATE nokit_inv 3.75 Y=(!A); PIN * UNKNOWN 1 999 1 0 1 0\n"]

test mapping-genlib-2 {a function genlib cannot hold, a cell without area and a library of latches alone fail} -body {
    list [catch {tardy::mapping::genlib_text [small_library [logic_cell nokit_xor 5 (A^B)]] sample} one] $one \
         [catch {tardy::mapping::genlib_text [small_library [logic_cell nokit_and 6.25 {(A B)}]] sample} two] $two \
         [catch {tardy::mapping::genlib_text [small_library [string map {"area : 3.75;" ""} [logic_cell nokit_inv 3.75 (!A)]]] sample} three] $three \
         [catch {tardy::mapping::genlib_text [small_library $latch_cell] sample} four] $four
} -result {1 {sample: cell nokit_xor output Y has a function that genlib cannot hold: '(A^B)'} 1 {sample: cell nokit_and output Y has a function that genlib cannot hold: '(A B)'} 1 {sample: cell nokit_inv has no area} 1 {sample: the library has no combinational cell}}

test mapping-tolerated-1 {the buffer and two-input gate warnings pass only where the library has no such gate} -body {
    set inverter "GATE nokit_inv 3.75 Y=(!A); PIN * UNKNOWN 1 999 1 0 1 0"
    set andnot "GATE nokit_andnot 6.25 X=(A*!SLEEP); PIN * UNKNOWN 1 999 1 0 1 0"
    set buffer "GATE nokit_buf 16 X=(A); PIN * UNKNOWN 1 999 1 0 1 0"
    set or "GATE nokit_or 6.25 X=(A+SLEEP); PIN * UNKNOWN 1 999 1 0 1 0"
    list [llength [tardy::mapping::tolerated [join [list $inverter $andnot] \n]]] \
         [tardy::mapping::tolerated [join [list $inverter $andnot $buffer] \n]] \
         [tardy::mapping::tolerated [join [list $or $inverter $buffer] \n]] \
         [tardy::mapping::tolerated [join [list $buffer $inverter $or] \n]] \
         [catch {tardy::mapping::tolerated "GATE nokit_inv 3.75"} garbled] $garbled
} -result {2 {{ABC: Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate.}} {} {} 1 {garbled genlib line: GATE nokit_inv 3.75}}

test mapping-cells-1 {a library with no cell fails} -setup {
    set folder [scratch_build mapping-cells-1]
    tardy::write_file [file join $folder empty.lib] "library (x) {\n}\n"
} -body {
    tardy::mapping::library_cells [file join $folder empty.lib]
} -returnCodes error -match glob -result {*empty.lib holds no cell}

cleanupTests
