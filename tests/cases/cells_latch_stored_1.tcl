# ==========================================================================
# cells_latch_stored_1.tcl  The latch written to 1 before its stress
# ==========================================================================

supplies {VPWR 1.8 KAPWR 1.8 VPB 1.8 VGND 0 VNB 0}
pg_types {KAPWR backup_power VPWR primary_power VGND primary_ground VPB nwell VNB pwell}

cell sky130_fd_sc_hd__lpflow_inputisolatch_1 {
    inputs      {D SLEEP_B}
    outputs     {Q {IQ}}
    power       VPWR
    ground      VGND
    enables     {SLEEP_B}
    data_pins   {D}
    attributes  {is_isolation_cell true}
    latch       {IQ IQ_N data_in D enable SLEEP_B}
    stored      {IQ 1}
    storage     {IQ a_629_21 IQ_N a_476_47}
}
