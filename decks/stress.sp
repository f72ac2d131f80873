* tardy stress deck
{{HEADER}}
.include "{{NETLIST}}"

* Supplies, held inputs and the stressed pin
{{SOURCES}}

* Cell and output loads
{{INSTANCE}}
{{LOADS}}

.control
{{SAVES}}
tran {{STEP}} {{STOP}} 0 {{MAXSTEP}}
set filetype=binary
write stress.raw
{{RECORD}}
echo tardy_done
.endc
.end
