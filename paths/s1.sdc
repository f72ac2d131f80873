# ==========================================================================
# s1.sdc  Inactive isolation enables and one timed input
# ==========================================================================

# Enables held inactive
set_case_analysis 0 [get_ports sleep]
set_case_analysis 1 [get_ports sleep_b]

# A virtual clock gives the path a constrained start and end
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [get_ports in]
set_output_delay 0 -clock virtual [get_ports out]
set_input_transition 0.15 [get_ports in]
