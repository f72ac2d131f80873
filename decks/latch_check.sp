* tardy lone latch check {{CELL}} {{KIND}} {{EDGE}} at {{VALUE}} s
{{HEADER}}
.option method=gear
.include "{{NETLIST}}"

* supplies
{{SUPPLIES}}

* enable falls once, data moves once
Venable {{ENABLE}} 0 {{ENABLE_WAVE}}
Vdata {{DATA}} 0 {{DATA_WAVE}}
Cload {{OUTPUT}} 0 0.5f
{{INSTANCE}}

.control
tran 1p {{STOP}} 0 {{STEP}}
meas tran level find v({{OUTPUT}}) at={{AT}}
meas tran lowest min v({{OUTPUT}})
meas tran highest max v({{OUTPUT}})
echo tardy_lone $&level $&lowest $&highest
echo tardy_done
.endc
.end
