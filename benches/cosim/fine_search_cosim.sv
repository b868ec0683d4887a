`timescale 1ns/1ps

// The fine section's searches in sequence, as the core runs them once the
// coarse comparators are trimmed: adc6_logic starting at fine comparator 1
// with segment 4 on its coarse inputs. Pins: clkd, rst_n, fine 1..7. Output
// i of codes is bit i of the fine trim codes (comparator j at 6 (j - 1)).
// After the search the thresholds are bisected on the input at k = 4.
module fine_search_cosim #(
  parameter int TRIALS = 7,
  parameter int HALF = 128
) (
  input  logic [0:8]  pins,
  output logic [0:31] codes_low,
  output logic [0:9]  codes_high,
  output logic [0:2]  control,
  output logic [0:6]  taps,
  output logic [0:11] word,
  output logic [0:3]  probe
);

  // turn order of the bisections (1, 5, 2, 6, 3, 7, 4 from turn 0), neighbours in
  // turn 37.5 mV or more apart
  localparam logic [20:0] ORDER = {3'd4, 3'd7, 3'd3, 3'd6, 3'd2, 3'd5, 3'd1};

  // fine comparator j has its ideal threshold at j x 12.5 mV in segment 4
  function automatic logic [83:0] turn_targets();
    for (int n = 0; n < 7; n++)
      turn_targets[12*n +: 12] = 12'(2048 + 250 * ORDER[3*n +: 3]);
  endfunction

  logic [83:0] trim;
  logic [3:0]  sel;
  logic        cal;
  logic        skip;
  logic        cal_done;
  logic        calibrated;
  logic [6:0]  fine;
  logic [6:0]  turn_decision;
  logic [2:0]  turn;
  logic        trial;
  logic [11:0] code;
  logic [2:0]  comparator;

  assign fine = {pins[8], pins[7], pins[6], pins[5], pins[4], pins[3], pins[2]};

  adc6_logic #(.FIRST(7)) logic_top (
    .clkd     (pins[0]),
    .rst_n    (pins[1]),
    .coarse   (7'b0001111),
    .fine     (fine),
    .trim     (trim),
    .sel      (sel),
    .cal      (cal),
    .skip     (skip),
    .cal_done (cal_done),
    .d        ()
  );

  always_ff @(posedge pins[0] or negedge pins[1])
    if (!pins[1])
      calibrated <= 1'b0;
    else if (cal)
      calibrated <= 1'b1;

  for (genvar n = 0; n < 7; n++) begin : turns
    assign turn_decision[n] = fine[ORDER[3*n +: 3] - 1];
  end

  threshold_probe #(
    .COUNT   (7),
    .TRIALS  (TRIALS),
    .HALF    (HALF),
    .PRESET  (1'b0),
    .TARGETS (turn_targets())
  ) bisect (
    .clkd     (pins[0]),
    .rst_n    (pins[1]),
    .run      (calibrated & ~cal),
    .decision (turn_decision),
    .code     (code),
    .trial    (trial),
    .turn     (turn)
  );

  for (genvar i = 0; i < 32; i++) begin : low
    assign codes_low[i] = trim[42 + i];
  end

  for (genvar i = 0; i < 10; i++) begin : high
    assign codes_high[i] = trim[74 + i];
  end

  // the mux's tap pair for comparator 7 + i, driven while cal is high
  for (genvar i = 0; i < 7; i++) begin : tap_bits
    assign taps[i] = cal & (sel == 4'(7 + i));
  end

  for (genvar i = 0; i < 12; i++) begin : word_bits
    assign word[i] = code[i];
  end

  assign control    = {cal, skip, cal_done};
  assign comparator = ORDER[3*turn +: 3];
  assign probe      = {trial, comparator[0], comparator[1], comparator[2]};

endmodule
