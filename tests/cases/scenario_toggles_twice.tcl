# ==========================================================================
# scenario_toggles_twice.tcl  Scenario that gives pin A twice under toggles
# ==========================================================================

shift_mv           50
years              10
exponent           0.5
cycle_ns           10
slew_ns            0.1
load               kit4
toggles            {default 1 A 1 SLEEP 0 A 2 SLEEP_B 0}
calibration_cells  {sky130_fd_sc_hd__lpflow_clkinvkapwr_2}
