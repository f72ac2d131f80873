// ==========================================================================
// p6.v  Isolation cells and an inverter at a slow input
// ==========================================================================
module p6 (input in, input sleep, output out, output spare1, output spare2);
  wire n1, n2, n3, n4;
  sky130_fd_sc_hd__lpflow_inputiso1p_1     u1 (.A(in), .SLEEP(sleep), .X(n1));
  sky130_fd_sc_hd__lpflow_inputiso0p_1     u2 (.A(n1), .SLEEP(sleep), .X(n2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2    u3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__lpflow_isobufsrc_4      f1 (.A(n2), .SLEEP(sleep), .X(spare1));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8    f2 (.A(n2), .X(spare2));
  sky130_fd_sc_hd__lpflow_isobufsrc_4      u4 (.A(n3), .SLEEP(sleep), .X(n4));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2    e1 (.A(n4), .Y(out));
endmodule
