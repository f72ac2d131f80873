# ==========================================================================
# scenario_toggles_infinite.tcl  A toggle count of 1e400, which Tcl reads as Inf
# ==========================================================================

shift_mv           50
years              10
exponent           0.5
cycle_ns           10
slew_ns            0.1
load               kit4
toggles            {default 1 A 1e400}
calibration_cells  {sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_inputiso0p_1}
