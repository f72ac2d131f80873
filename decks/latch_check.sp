* tardy lone latch check {{CELL}} {{KIND}} {{EDGE}} at {{VALUE}} s
{{HEADER}}
.option method=gear
.include "{{NETLIST}}"

* supplies
{{SUPPLIES}}

* enable and data, placed from their ramps
Venable {{ENABLE}} 0 {{ENABLE_WAVE}}
Vdata {{DATA}} 0 {{DATA_WAVE}}
Cload {{OUTPUT}} 0 {{LOAD}}
{{INSTANCE}}

.control
tran 1p {{STOP}} 0 {{STEP}}
{{MEASURE}}
echo tardy_done
.endc
.end
