# ==========================================================================
# configurations.tcl  Cells, corners and path designs per configuration
# ==========================================================================

# The first release, built and signed off by make
configuration lpflow {
    cells    {sky130_fd_sc_hd__lpflow_inputiso0p_1 sky130_fd_sc_hd__lpflow_inputiso1p_1
              sky130_fd_sc_hd__lpflow_isobufsrc_4 sky130_fd_sc_hd__lpflow_clkbufkapwr_8
              sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_inputisolatch_1}
    corners  {tt_plain tt_extracted tt_aged}
    paths    {p1 p2 p3 p4 p5 p6 p7}
}

# Its fixed sample, built and signed off by make check in CI
configuration lpflow_ci {
    sample   lpflow
    cells    {sky130_fd_sc_hd__lpflow_inputiso0p_1 sky130_fd_sc_hd__lpflow_clkinvkapwr_2
              sky130_fd_sc_hd__lpflow_inputisolatch_1}
    corners  {tt_plain tt_extracted tt_aged}
    paths    {s1}
}
