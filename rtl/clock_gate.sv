`timescale 1ns/1ps

module clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated
);

`ifdef SYNTHESIS
  // the kit's cell is marked dont_use, so it is placed by hand and never
  // inferred or replaced by synthesis
  sg13g2_lgcp_1 icg (
    .CLK  (clock),
    .GATE (enable),
    .GCLK (gated)
  );
`else
  logic open;

  // latch transparent while the clock is low, as in sg13g2_lgcp_1
  always_latch
    if (!clock)
      open <= enable;

  assign gated = clock & open;
`endif

endmodule
