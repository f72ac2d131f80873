# ==========================================================================
# configurations.tcl  Corners, and cells and path designs per configuration
# ==========================================================================

# Corners of the lpflow library. A corner names its process section,
# supply, temperature, netlist variant, the kit Liberty that gives its
# header and index values, and the corner that is fresh against it. The
# corners of one process and kit Liberty share one grid, refined over the
# corners marked refine; a corner marked take is characterised on that
# grid and adds no value to it.
corner tt_plain {
    process tt  vdd 1.8  temperature 25  netlist tt_plain
    liberty sky130_fd_sc_hd__tt_025C_1v80.lib  fresh {}  grid refine
}
corner tt_extracted {
    process tt  vdd 1.8  temperature 25  netlist tt_extracted
    liberty sky130_fd_sc_hd__tt_025C_1v80.lib  fresh {}  grid refine
}
corner tt_aged {
    process tt  vdd 1.8  temperature 25  netlist tt_aged
    liberty sky130_fd_sc_hd__tt_025C_1v80.lib  fresh tt_extracted  grid refine
}
corner tt_aged_bti {
    process tt  vdd 1.8  temperature 25  netlist tt_aged_bti
    liberty sky130_fd_sc_hd__tt_025C_1v80.lib  fresh tt_extracted  grid take
}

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

# The bias-temperature and ss corners of the next release, built and
# signed off by make. The ss corners are not built yet.
configuration lpflow_ss_bti {
    cells    {sky130_fd_sc_hd__lpflow_inputiso0p_1 sky130_fd_sc_hd__lpflow_inputiso1p_1
              sky130_fd_sc_hd__lpflow_isobufsrc_4 sky130_fd_sc_hd__lpflow_clkbufkapwr_8
              sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_inputisolatch_1}
    corners  {tt_aged_bti}
    paths    {p1 p2 p3 p4 p5 p6 p7}
}

# Its fixed sample, built and signed off by make check in CI
configuration lpflow_ss_bti_ci {
    sample   lpflow_ss_bti
    cells    {sky130_fd_sc_hd__lpflow_clkinvkapwr_2}
    corners  {tt_aged_bti}
    paths    {s2}
}
