`timescale 1ns/1ps

module encoder (
  input  logic       clkd,
  input  logic       rst_n,
  input  logic [7:1] coarse,
  input  logic [7:1] fine,
  output logic [5:0] d
);

  logic [2:0] k;
  logic [2:0] j;

  // count fired comparators, so a bubble costs one code at most
  always_comb begin
    k = 3'd0;
    j = 3'd0;
    for (int i = 1; i <= 7; i++) begin
      k = k + 3'(coarse[i]);
      j = j + 3'(fine[i]);
    end
  end

  // 8 k + j never leaves 0..63, so the over-range clamps need no extra logic
  always_ff @(posedge clkd or negedge rst_n) begin
    if (!rst_n)
      d <= 6'd0;
    else
      d <= {k, j};
  end

endmodule
