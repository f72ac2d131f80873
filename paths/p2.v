// ==========================================================================
// p2.v  Two inverters and a clock buffer into an isolation cell
// ==========================================================================
module p2 (input in, input sleep, input sleep_b, output out, output held);
  wire n1, n2, n3, n4, n5;
  sky130_fd_sc_hd__lpflow_inputiso1p_1     u1 (.A(in), .SLEEP(sleep), .X(n1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2    u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2    u3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__lpflow_inputisolatch_1  f1 (.D(n2), .SLEEP_B(sleep_b), .Q(held));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8    u4 (.A(n3), .X(n4));
  sky130_fd_sc_hd__lpflow_inputiso0p_1     u5 (.A(n4), .SLEEP(sleep), .X(n5));
  sky130_fd_sc_hd__lpflow_isobufsrc_4      e1 (.A(n5), .SLEEP(sleep), .X(out));
endmodule
