// ==========================================================================
// p4.v  Six stages with a four-way fanout of the clock buffer
// ==========================================================================
module p4 (input in, input sleep, output out, output spare1, output spare2, output spare3);
  wire n1, n2, n3, n4, n5, n6;
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2    u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__lpflow_inputiso0p_1     u2 (.A(n1), .SLEEP(sleep), .X(n2));
  sky130_fd_sc_hd__lpflow_inputiso1p_1     u3 (.A(n2), .SLEEP(sleep), .X(n3));
  sky130_fd_sc_hd__lpflow_isobufsrc_4      u4 (.A(n3), .SLEEP(sleep), .X(n4));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8    u5 (.A(n4), .X(n5));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2    u6 (.A(n5), .Y(n6));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2    f1 (.A(n5), .Y(spare1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2    f2 (.A(n5), .Y(spare2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2    f3 (.A(n5), .Y(spare3));
  sky130_fd_sc_hd__lpflow_inputiso0p_1     e1 (.A(n6), .SLEEP(sleep), .X(out));
endmodule
