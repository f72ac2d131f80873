# ==========================================================================
# sdf_read.tcl  A written SDF file read back onto its design
# ==========================================================================

read_liberty $::env(TARDY_LIBERTY)
read_verilog $::env(TARDY_VERILOG)
link_design $::env(TARDY_TOP)
read_sdf $::env(TARDY_SDF)
puts "tardy_sdf_read [file tail $::env(TARDY_SDF)]"
