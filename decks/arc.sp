* tardy arc deck {{CELL}} {{CORNER}} {{PIN}} to {{OUTPUT}} {{STATE}}
{{HEADER}}
.option method=gear
.include "{{NETLIST}}"

* supplies and held inputs
{{SUPPLIES}}
{{SIDES}}

* stimulus and load
Vin {{PIN}} 0 pulse(0 {{VDD}} 0.1n 10p 10p 1n 100n)
Cload {{OUTPUT}} 0 1f
{{INSTANCE}}

.control
save v({{PIN}}) v({{OUTPUT}}) i(vin)
{{POINTS}}
echo tardy_done
.endc
.end
