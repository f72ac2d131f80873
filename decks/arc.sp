* tardy {{KIND}} deck {{CELL}} {{CORNER}} {{PIN}} to {{OUTPUT}} {{STATE}}
{{HEADER}}
.option method=gear
.include "{{NETLIST}}"

* supplies and held inputs
{{SUPPLIES}}
{{SIDES}}

* stimulus and load
{{STIMULUS}}
Cload {{OUTPUT}} 0 1f
{{INSTANCE}}

.control
save v({{PIN}}) v({{OUTPUT}}) i(vin)
{{POINTS}}
echo tardy_done
.endc
.end
