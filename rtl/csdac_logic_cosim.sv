// ============================================================================
// csdac_logic_cosim.sv     Icarus wrapper of csdac_logic for d_cosim
// ============================================================================

`timescale 1ps / 1ps

// One scalar port a line, so that the d_cosim port list maps one to one.
module csdac_logic_cosim (
  input  wire clk,
  input  wire rst_n,
  input  wire d7, d6, d5, d4, d3, d2, d1, d0,
  output wire l0,  l1,  l2,  l3,  l4,  l5,  l6,  l7,  l8,  l9,
  output wire l10, l11, l12, l13, l14, l15, l16, l17, l18
);

  csdac_logic logic_core (
    .clk   (clk),
    .rst_n (rst_n),
    .d     ({d7, d6, d5, d4, d3, d2, d1, d0}),
    .out   ({l18, l17, l16, l15, l14, l13, l12, l11, l10,
             l9,  l8,  l7,  l6,  l5,  l4,  l3,  l2,  l1,  l0})
  );

endmodule
