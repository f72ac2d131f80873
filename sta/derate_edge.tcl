# ==========================================================================
# derate_edge.tcl  Which edge OpenSTA applies a cell derate to
# ==========================================================================

# Two clkinvkapwr_2 in series with -rise 2.0 and -fall 1.0 on the first.
# The doubled arc shows whether -rise selects the input or the output edge.
read_liberty $::env(TARDY_LIBERTY)
read_verilog [file join [file dirname [info script]] derate_edge.v]
link_design top
set_input_transition 0.1 [get_ports in]
set_load 0.01 [get_ports out]
set_max_delay 10 -from [get_ports in] -to [get_ports out]

# Fresh arrivals
report_checks -rise_from in -digits 4
report_checks -fall_from in -digits 4

# Derated arrivals
set_timing_derate -cell_delay -late -rise 2.0 [get_cells u1]
set_timing_derate -cell_delay -late -fall 1.0 [get_cells u1]
report_checks -rise_from in -digits 4
report_checks -fall_from in -digits 4
