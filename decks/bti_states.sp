* tardy bias-temperature states deck {{CELL}}
{{HEADER}}
.include "{{NETLIST}}"

* Supplies, and inputs set for each state by the loop
{{SOURCES}}

{{INSTANCES}}
{{NODESETS}}

.control
{{VECTORS}}
let state = 0
while state < {{COUNT}}
{{ALTERS}}
  op
{{ECHOES}}
  let state = state + 1
end
echo tardy_done
.endc
.end
