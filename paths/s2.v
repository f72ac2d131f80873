// ==========================================================================
// s2.v  Four clkinvkapwr_2 stages of the tt_aged_bti CI sample
// ==========================================================================
module s2 (input in, output out, output spare);
  wire n1, n2, n3, n4;
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2    u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2    u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2    f1 (.A(n2), .Y(spare));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2    u3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2    u4 (.A(n3), .Y(n4));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2    e1 (.A(n4), .Y(out));
endmodule
