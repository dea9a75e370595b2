// Latch-based clock gate
`timescale 1ns/1ps

module rcf_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gclk
);

  // Pass enable while the clock is low
  logic enable_latched;
  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gclk = clk & enable_latched;

endmodule
