# ==========================================================================
# derate_edge.tcl  Arrivals of two inverters before and after derate.sdc
# ==========================================================================

read_liberty $::env(TARDY_LIBERTY)
read_verilog [file join [file dirname [info script]] derate_edge.v]
link_design top
set_input_transition 0.1 [get_ports in]
set_load 0.01 [get_ports out]
set_max_delay 10 -from [get_ports in] -to [get_ports out]

# Fresh arrivals
puts "tardy_section fresh"
report_checks -rise_from in -digits 6
report_checks -fall_from in -digits 6

# Derated arrivals
read_sdc $::env(TARDY_SDC)
puts "tardy_section derated"
report_checks -rise_from in -digits 6
report_checks -fall_from in -digits 6
