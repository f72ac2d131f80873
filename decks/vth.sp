* tardy vth deck
{{HEADER}}

* Lone devices at Vgs = VDD, Vds = 50 mV, Vbs = 0
vgate gate 0 {{VGS}}
vdrain drain 0 {{VDS}}
{{DEVICES}}

.control
{{SAVES}}
op
set filetype=ascii
write vth.raw
echo tardy_done
.endc
.end
