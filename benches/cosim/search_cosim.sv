`timescale 1ns/1ps

// Fourteen sar_trim units side by side, one per comparator, all started on
// the first edge after reset. Pins: clkd, rst_n, decisions of coarse 1..7
// and fine 1..7. Output i is bit i of {done, skip, trim}, where
// trim[6n+5:6n] is comparator n's code as in adc6_logic. ivlng carries at
// most 32 bits a port, so the outputs are split.
module search_cosim (
  input  logic [0:15] pins,
  output logic [0:31] trim_low,
  output logic [0:31] trim_middle,
  output logic [0:21] trim_high
);

  logic        clkd;
  logic        rst_n;
  logic [13:0] decision;
  logic [83:0] trim;
  logic [13:0] request;
  logic [13:0] finished;
  logic        start;
  logic        started;
  logic        skip;
  logic [85:0] flat;

  assign clkd  = pins[0];
  assign rst_n = pins[1];

  for (genvar n = 0; n < 14; n++) begin : unit
    assign decision[n] = pins[2 + n];
    sar_trim #(.PARK(n < 7 ? 6'd32 : 6'd63)) search (
      .clkd     (clkd),
      .rst_n    (rst_n),
      .start    (start),
      .decision (decision[n]),
      .code     (trim[6*n +: 6]),
      .busy     (),
      .done     (finished[n]),
      .request  (request[n]),
      .last     ()
    );
  end

  always_ff @(posedge clkd or negedge rst_n) begin
    if (!rst_n) begin
      start   <= 1'b0;
      started <= 1'b0;
    end else begin
      start   <= ~started;
      started <= 1'b1;
    end
  end

  always_ff @(negedge clkd or negedge rst_n) begin
    if (!rst_n)
      skip <= 1'b0;
    else
      skip <= |request | (~started);
  end

  assign flat = {&finished, skip, trim};

  for (genvar i = 0; i < 32; i++) begin : low
    assign trim_low[i]    = flat[i];
    assign trim_middle[i] = flat[32 + i];
  end

  for (genvar i = 0; i < 22; i++) begin : high
    assign trim_high[i] = flat[64 + i];
  end

endmodule
