# ==========================================================================
# lpflow.tcl  Functions, pins and supplies of the lpflow cells
# ==========================================================================

# Supplies of every cell and their levels in volts
supplies {
    VPWR   1.8
    KAPWR  1.8
    VPB    1.8
    VGND   0
    VNB    0
}

# Power and ground pins with their Liberty pg_type
pg_types {
    KAPWR  backup_power
    VPWR   primary_power
    VGND   primary_ground
    VPB    nwell
    VNB    pwell
}

cell sky130_fd_sc_hd__lpflow_inputiso0p_1 {
    inputs      {A SLEEP}
    outputs     {X {(A&!SLEEP)}}
    power       VPWR
    ground      VGND
    enables     {SLEEP}
    data_pins   {A}
    attributes  {is_isolation_cell true}
}

cell sky130_fd_sc_hd__lpflow_inputiso1p_1 {
    inputs      {A SLEEP}
    outputs     {X {(A|SLEEP)}}
    power       VPWR
    ground      VGND
    enables     {SLEEP}
    data_pins   {A}
    attributes  {is_isolation_cell true}
}

cell sky130_fd_sc_hd__lpflow_isobufsrc_4 {
    inputs      {A SLEEP}
    outputs     {X {(A&!SLEEP)}}
    power       VPWR
    ground      VGND
    enables     {SLEEP}
    data_pins   {A}
    attributes  {is_isolation_cell true}
}

cell sky130_fd_sc_hd__lpflow_clkbufkapwr_8 {
    inputs      {A}
    outputs     {X {(A)}}
    power       KAPWR
    ground      VGND
    enables     {}
    data_pins   {}
    attributes  {always_on true}
}

cell sky130_fd_sc_hd__lpflow_clkinvkapwr_2 {
    inputs      {A}
    outputs     {Y {(!A)}}
    power       KAPWR
    ground      VGND
    enables     {}
    data_pins   {}
    attributes  {always_on true}
}

# The latch is transparent while SLEEP_B is high and holds on its fall.
# Its storage nets are named as Magic extracts them.
cell sky130_fd_sc_hd__lpflow_inputisolatch_1 {
    inputs      {D SLEEP_B}
    outputs     {Q {IQ}}
    power       VPWR
    ground      VGND
    enables     {SLEEP_B}
    data_pins   {D}
    attributes  {is_isolation_cell true}
    latch       {IQ IQ_N data_in D enable SLEEP_B}
    stored      {IQ 0}
    storage     {IQ a_629_21 IQ_N a_476_47}
}
