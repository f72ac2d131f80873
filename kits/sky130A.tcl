# ==========================================================================
# sky130A.tcl  Kit facts for sky130A and sky130_fd_sc_hd
# ==========================================================================

name         sky130A
models       libs.tech/combined/sky130.lib.spice
process      tt
scale        1e-6
temperature  25
vdd          1.8
spice        libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
liberty      libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
lef          libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
inner        {sky130_fd_pr__nfet_01v8 msky130_fd_pr__nfet_01v8 sky130_fd_pr__special_nfet_01v8 msky130_fd_pr__special_nfet_01v8 sky130_fd_pr__pfet_01v8_hvt msky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__pfet_01v8 msky130_fd_pr__pfet_01v8}
nmos         {sky130_fd_pr__nfet_01v8 sky130_fd_pr__special_nfet_01v8}
pmos         {sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__pfet_01v8}
