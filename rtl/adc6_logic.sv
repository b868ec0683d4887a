`timescale 1ns/1ps

module adc6_logic #(
  parameter int FIRST = 0        // comparator that the search starts with
) (
  input  logic        clkd,
  input  logic        rst_n,
  input  logic [7:1]  coarse,
  input  logic [7:1]  fine,
  output logic [83:0] trim,      // comparator n at [6n+5:6n]
  output logic [3:0]  sel,       // n = 0..6 coarse 1..7, 7..13 fine 1..7
  output logic        cal,
  output logic        skip,
  output logic        cal_done,
  output logic [5:0]  d
);

  logic [1:0] reset_sync;
  logic       reset_n;

  // reset asserts at once and releases on the second rising edge, so that a
  // release close to an edge cannot start the search in a split state
  always_ff @(posedge clkd or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  cal_search #(.FIRST(FIRST)) search (
    .clkd     (clkd),
    .rst_n    (reset_n),
    .decision ({fine, coarse}),
    .trim     (trim),
    .sel      (sel),
    .cal      (cal),
    .skip     (skip),
    .cal_done (cal_done)
  );

  encoder encode (
    .clkd   (clkd),
    .rst_n  (reset_n),
    .coarse (coarse),
    .fine   (fine),
    .d      (d)
  );

endmodule
