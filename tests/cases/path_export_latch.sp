* Path from in ^ to out v
* Written by OpenSTA 3.1.0 write_path_spice (sta/path.tcl, paths bench) for paths/p7 on the export copy of the fresh library, with its model include made relative
.include "models.spice"
.include "rise_1.subckt"
.tran 1e-13 1.18e-09

.print tran v(in) v(u1/A) v(u1/Y) v(u2/A) v(u2/X) v(u3/D) v(u3/Q) v(u4/A) v(u4/X) v(u5/A) v(u5/X) v(e1/A) v(e1/X) v(out)

**************
* Input source
**************

v1 in 0 pwl(
+0.000e+00 0.000e+00
+3.833e-10 1.800e+00
+1.180e-09 1.800e+00
+)

*****************
* Stage instances
*****************

xstage1 in u1/A stage1
xstage2 u1/A u1/Y u2/A stage2
xstage3 u2/A u2/X u3/D stage3
xstage4 u3/D u3/Q u4/A stage4
xstage5 u4/A u4/X u5/A stage5
xstage6 u5/A u5/X e1/A stage6
xstage7 e1/A e1/X out stage7

***************
* Stage subckts
***************

.subckt stage1 in u1/A
* Net in
* Net has no parasitics.
R1 in u1/A 1.000e-04
.ends

.subckt stage2 u1/A u1/Y u2/A
* Gate u1 A -> Y
xu1 u1/A u1/KAPWR u1/VGND u1/VNB u1/VPB u1/VPWR u1/Y sky130_fd_sc_hd__lpflow_clkinvkapwr_2
v1 u1/KAPWR 0 1.800
v2 u1/VGND 0 0.000
v3 u1/VNB 0 0.000
v4 u1/VPB 0 1.800
v5 u1/VPWR 0 1.800

* Load pins
* Net n1
* Net has no parasitics.
R1 u1/Y u2/A 1.000e-04
.ends

.subckt stage3 u2/A u2/X u3/D
* Gate u2 A -> X
xu2 u2/A u2/SLEEP u2/VGND u2/VNB u2/VPB u2/VPWR u2/X sky130_fd_sc_hd__lpflow_inputiso0p_1
v1 u2/SLEEP 0 0.000
v2 u2/VGND 0 0.000
v3 u2/VNB 0 0.000
v4 u2/VPB 0 1.800
v5 u2/VPWR 0 1.800

* Load pins
* Net n2
* Net has no parasitics.
R1 u2/X u3/D 1.000e-04
.ends

.subckt stage4 u3/D u3/Q u4/A
* Gate u3 D -> Q
xu3 u3/D u3/SLEEP_B u3/VGND u3/VNB u3/VPB u3/VPWR u3/Q sky130_fd_sc_hd__lpflow_inputisolatch_1
v1 u3/SLEEP_B 0 1.800
v2 u3/VGND 0 0.000
v3 u3/VNB 0 0.000
v4 u3/VPB 0 1.800
v5 u3/VPWR 0 1.800

* Load pins
xf1 f1/A f1/KAPWR f1/VGND f1/VNB f1/VPB f1/VPWR f1/Y sky130_fd_sc_hd__lpflow_clkinvkapwr_2
v6 f1/KAPWR 0 1.800
v7 f1/VGND 0 0.000
v8 f1/VNB 0 0.000
v9 f1/VPB 0 1.800
v10 f1/VPWR 0 1.800

* Net n3
* Net has no parasitics.
R1 u3/Q f1/A 1.000e-04
R2 u3/Q u4/A 1.000e-04
.ends

.subckt stage5 u4/A u4/X u5/A
* Gate u4 A -> X
xu4 u4/A u4/KAPWR u4/VGND u4/VNB u4/VPB u4/VPWR u4/X sky130_fd_sc_hd__lpflow_clkbufkapwr_8
v1 u4/KAPWR 0 1.800
v2 u4/VGND 0 0.000
v3 u4/VNB 0 0.000
v4 u4/VPB 0 1.800
v5 u4/VPWR 0 1.800

* Load pins
* Net n4
* Net has no parasitics.
R1 u4/X u5/A 1.000e-04
.ends

.subckt stage6 u5/A u5/X e1/A
* Gate u5 A -> X
xu5 u5/A u5/SLEEP u5/VGND u5/VNB u5/VPB u5/VPWR u5/X sky130_fd_sc_hd__lpflow_isobufsrc_4
v1 u5/SLEEP 0 0.000
v2 u5/VGND 0 0.000
v3 u5/VNB 0 0.000
v4 u5/VPB 0 1.800
v5 u5/VPWR 0 1.800

* Load pins
* Net n5
* Net has no parasitics.
R1 u5/X e1/A 1.000e-04
.ends

.subckt stage7 e1/A e1/X out
* Gate e1 A -> X
xe1 e1/A e1/SLEEP e1/VGND e1/VNB e1/VPB e1/VPWR e1/X sky130_fd_sc_hd__lpflow_inputiso1p_1
v1 e1/SLEEP 0 0.000
v2 e1/VGND 0 0.000
v3 e1/VNB 0 0.000
v4 e1/VPB 0 1.800
v5 e1/VPWR 0 1.800

* Load pins
* Net out
* Net has no parasitics.
R1 e1/X out 1.000e-04
.ends

.end
