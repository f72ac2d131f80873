* tardy constraint deck {{CELL}} {{CORNER}}, {{COUNT}} probes
{{HEADER}}
.option method=gear
.include "{{NETLIST}}"

* supplies
{{SUPPLIES}}

* enable, data and load
Venable {{ENABLE}} 0 pwl(0 {{VDD}} 1n {{VDD}})
Vdata {{DATA}} 0 pwl(0 0 1n 0)
Cload {{OUTPUT}} 0 1f
{{INSTANCE}}

.control
save v({{ENABLE}}) v({{DATA}}) v({{OUTPUT}})
{{PROBES}}
echo tardy_done
.endc
.end
