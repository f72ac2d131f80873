// ==========================================================================
// derate_edge.v  Two inverters in series for the derate edge check
// ==========================================================================
module top (input in, output out);
  wire middle;
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u1 (.A(in), .Y(middle));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u2 (.A(middle), .Y(out));
endmodule
