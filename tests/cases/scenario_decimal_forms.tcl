# ==========================================================================
# scenario_decimal_forms.tcl  Scenario with decimal numbers in other forms
# ==========================================================================

shift_mv           5e1
years              10
exponent           .5
cycle_ns           10
slew_ns            0.1
load               kit4
toggles            {default 1.0 SLEEP 0 SLEEP_B 0}
calibration_cells  {sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_inputiso0p_1}
