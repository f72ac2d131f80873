* tardy idvg deck {{GROUP}}
{{HEADER}}

* Devices as written in the aged and extracted netlists
{{WRAPPERS}}

* Gate sweep, PMOS gate at VDD minus the sweep
vsweep sweep 0 0
vsupply supply 0 {{VDD}}
epgate pgate 0 supply sweep 1

* Drains at |Vds| = {{VDS}} V, one source per device
{{DRAINS}}

{{INSTANCES}}

.control
{{SAVES}}
{{ALTERS}}
dc vsweep 0 {{VDD}} {{STEP}}
set filetype=ascii
write idvg.raw
echo tardy_done
.endc
.end
