# ==========================================================================
# eol_10y.tcl  Ten-year scenario, 50 mV NMOS and 30 mV PMOS worst shift
# ==========================================================================

# User input with no silicon behind it
shift_mv           50
years              10
exponent           0.5
cycle_ns           10
slew_ns            0.1
load               kit4
toggles            {default 1 SLEEP 0 SLEEP_B 0}
calibration_cells  {sky130_fd_sc_hd__lpflow_inputiso0p_1 sky130_fd_sc_hd__lpflow_inputiso1p_1
                    sky130_fd_sc_hd__lpflow_isobufsrc_4 sky130_fd_sc_hd__lpflow_clkbufkapwr_8
                    sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_inputisolatch_1}

# PMOS bias-temperature shift, with bti_exponent left at its default of
# 1/6. Isolation is inactive: SLEEP low and SLEEP_B high.
bti_shift_mv       30
probabilities      {default 0.5 SLEEP 0 SLEEP_B 1}
