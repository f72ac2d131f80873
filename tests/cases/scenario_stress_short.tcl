# ==========================================================================
# scenario_stress_short.tcl  Two-nanosecond cycle for real stress runs
# ==========================================================================

shift_mv           50
years              10
exponent           0.5
cycle_ns           2
slew_ns            0.1
load               kit4
toggles            {default 1 SLEEP 0 SLEEP_B 0}
calibration_cells  {sky130_fd_sc_hd__lpflow_clkinvkapwr_2}
