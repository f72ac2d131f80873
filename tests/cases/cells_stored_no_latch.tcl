# ==========================================================================
# cells_stored_no_latch.tcl  A stored value on a cell without a latch
# ==========================================================================

supplies {VPWR 1.8 KAPWR 1.8 VPB 1.8 VGND 0 VNB 0}
pg_types {KAPWR backup_power VPWR primary_power VGND primary_ground VPB nwell VNB pwell}

cell sky130_fd_sc_hd__lpflow_clkinvkapwr_2 {
    inputs      {A}
    outputs     {Y {(!A)}}
    power       KAPWR
    ground      VGND
    enables     {}
    data_pins   {}
    attributes  {always_on true}
    stored      {IQ 0}
}
