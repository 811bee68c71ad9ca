// Latch-based clock gate, open while enable was high at the last low phase of clk.

module lynx_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

  logic enable_latched;  // follows enable while clk is low, holds while it is high

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated_clk = clk & enable_latched;

endmodule
