# ==========================================================================
# eol_10y_clkinvkapwr_2.tcl  Ten-year scenario calibrated on one inverter
# ==========================================================================

# User input with no silicon behind it. The stress keys equal those of
# eol_10y.tcl, so the inverter's stress serves both scenarios, but A is
# set by the worst NMOS of clkinvkapwr_2 alone.
shift_mv           50
years              10
exponent           0.5
cycle_ns           10
slew_ns            0.1
load               kit4
toggles            {default 1 SLEEP 0 SLEEP_B 0}
calibration_cells  {sky130_fd_sc_hd__lpflow_clkinvkapwr_2}
