// ==========================================================================
// map_wire.v  A design with no logic, which maps onto no cell
// ==========================================================================
module map_wire (input a, output y);
  assign y = a;
endmodule
