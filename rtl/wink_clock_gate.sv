// Latch-based clock gate for the quench and slicer clocks.
`timescale 1ns / 1ps

module wink_clock_gate (
  input  logic clk,
  input  logic enable,
  input  logic reset_n,
  output logic gated_clk
);

  logic enable_latched;

  // Transparent while clk is low, so the enable cannot change inside a high phase
  always_latch begin
    if (!clk) enable_latched = enable;
  end

  // reset_n forces the output low before the latch has ever been open
  assign gated_clk = clk & enable_latched & reset_n;

endmodule
