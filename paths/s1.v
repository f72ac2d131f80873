// ==========================================================================
// s1.v  The CI sample's cells through the open isolation latch
// ==========================================================================
module s1 (input in, input sleep, input sleep_b, output out, output spare);
  wire n1, n2, n3, n4, n5;
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2    u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__lpflow_inputiso0p_1     u2 (.A(n1), .SLEEP(sleep), .X(n2));
  sky130_fd_sc_hd__lpflow_inputisolatch_1  u3 (.D(n2), .SLEEP_B(sleep_b), .Q(n3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2    f1 (.A(n3), .Y(spare));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2    u4 (.A(n3), .Y(n4));
  sky130_fd_sc_hd__lpflow_inputiso0p_1     u5 (.A(n4), .SLEEP(sleep), .X(n5));
  sky130_fd_sc_hd__lpflow_inputiso0p_1     e1 (.A(n5), .SLEEP(sleep), .X(out));
endmodule
