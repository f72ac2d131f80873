# ==========================================================================
# scenario_ramp_half_cycle.tcl  Ramp of exactly half the cycle
# ==========================================================================

shift_mv           50
years              10
exponent           0.5
cycle_ns           10
slew_ns            3.0
load               kit4
toggles            {default 1 SLEEP 0 SLEEP_B 0}
calibration_cells  {sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_inputiso0p_1}
