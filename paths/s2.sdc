# ==========================================================================
# s2.sdc  One timed input through four inverters
# ==========================================================================

# A virtual clock gives the path a constrained start and end
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [get_ports in]
set_output_delay 0 -clock virtual [get_ports out]
set_input_transition 0.15 [get_ports in]
