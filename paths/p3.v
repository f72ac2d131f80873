// ==========================================================================
// p3.v  Clock buffer into isolation cells and an inverter
// ==========================================================================
module p3 (input in, input sleep, output out, output spare);
  wire n1, n2, n3, n4;
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8    u1 (.A(in), .X(n1));
  sky130_fd_sc_hd__lpflow_isobufsrc_4      u2 (.A(n1), .SLEEP(sleep), .X(n2));
  sky130_fd_sc_hd__lpflow_inputiso1p_1     u3 (.A(n2), .SLEEP(sleep), .X(n3));
  sky130_fd_sc_hd__lpflow_inputiso0p_1     f1 (.A(n2), .SLEEP(sleep), .X(spare));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2    u4 (.A(n3), .Y(n4));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8    e1 (.A(n4), .X(out));
endmodule
