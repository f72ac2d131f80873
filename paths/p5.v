// ==========================================================================
// p5.v  Isolation source buffer and clock buffer with a latch load
// ==========================================================================
module p5 (input in, input sleep, input sleep_b, output out, output spare, output held);
  wire n1, n2, n3, n4;
  sky130_fd_sc_hd__lpflow_isobufsrc_4      u1 (.A(in), .SLEEP(sleep), .X(n1));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8    u2 (.A(n1), .X(n2));
  sky130_fd_sc_hd__lpflow_inputiso0p_1     u3 (.A(n2), .SLEEP(sleep), .X(n3));
  sky130_fd_sc_hd__lpflow_inputisolatch_1  f1 (.D(n2), .SLEEP_B(sleep_b), .Q(held));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2    f2 (.A(n2), .Y(spare));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2    u4 (.A(n3), .Y(n4));
  sky130_fd_sc_hd__lpflow_inputiso1p_1     e1 (.A(n4), .SLEEP(sleep), .X(out));
endmodule
