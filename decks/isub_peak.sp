* tardy isub_peak deck
{{HEADER}}

* Lone devices at Vds = VDD, Vbs = 0, gate swept
vgate gate 0 0
vdrain drain 0 {{VDS}}
{{DEVICES}}

.control
save v(gate)
{{SAVES}}
dc vgate 0 {{VGS}} {{STEP}}
set filetype=ascii
write isub_peak.raw
echo tardy_done
.endc
.end
