// ==========================================================================
// map_small.v  Small logic and latch design for the mapping check
// ==========================================================================
// The latch is the internal cell $_DLATCH_P_, read with -icells, so that
// Yosys has no latch to infer and nothing to warn of.
module map_small (input a, input b, input c, input en, output y, output z, output q);
  assign y = (a & ~b) | c;
  assign z = ~(a | c);
  \$_DLATCH_P_ hold (.E(en), .D(y), .Q(q));
endmodule
