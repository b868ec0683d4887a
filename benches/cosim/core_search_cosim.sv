`timescale 1ns/1ps

// The whole logic for the core's own search on adc6_core, with its sequence
// starting at comparator FIRST (numbered as sel, coarse 1 first). Comparators
// set in HOLD keep the code that CODES gives them in place of the search's.
// Input pins: clkd, rst_n, the latched coarse decisions k1..k7, fine 1..7.
// Outputs: trim and its complement, bit i of each for comparator i / 6, then
// bit i of {d, cal_done, skip, cal, sel}.
module core_search_cosim #(
  parameter int          FIRST = 0,
  parameter logic [13:0] HOLD  = '0,
  parameter logic [83:0] CODES = '0
) (
  input  logic [0:15] pins,
  output logic [0:31] trim_low,
  output logic [0:31] trim_middle,
  output logic [0:19] trim_high,
  output logic [0:31] trimb_low,
  output logic [0:31] trimb_middle,
  output logic [0:19] trimb_high,
  output logic [0:12] control
);

  logic [83:0] searched;
  logic [83:0] trim;
  logic [3:0]  sel;
  logic        cal;
  logic        skip;
  logic        cal_done;
  logic [5:0]  d;
  logic [12:0] flags;

  adc6_logic #(.FIRST(FIRST)) logic_top (
    .clkd     (pins[0]),
    .rst_n    (pins[1]),
    .coarse   ({pins[8], pins[7], pins[6], pins[5], pins[4], pins[3], pins[2]}),
    .fine     ({pins[15], pins[14], pins[13], pins[12], pins[11], pins[10], pins[9]}),
    .trim     (searched),
    .sel      (sel),
    .cal      (cal),
    .skip     (skip),
    .cal_done (cal_done),
    .d        (d)
  );

  for (genvar n = 0; n < 14; n++) begin : held
    assign trim[6*n +: 6] = HOLD[n] ? CODES[6*n +: 6] : searched[6*n +: 6];
  end

  assign flags = {d, cal_done, skip, cal, sel};

  for (genvar i = 0; i < 32; i++) begin : low
    assign trim_low[i]     = trim[i];
    assign trim_middle[i]  = trim[32 + i];
    assign trimb_low[i]    = ~trim[i];
    assign trimb_middle[i] = ~trim[32 + i];
  end

  for (genvar i = 0; i < 20; i++) begin : high
    assign trim_high[i]  = trim[64 + i];
    assign trimb_high[i] = ~trim[64 + i];
  end

  for (genvar i = 0; i < 13; i++) begin : control_bits
    assign control[i] = flags[i];
  end

endmodule
