`timescale 1ns/1ps

// The seven coarse searches side by side, each an adc6_logic starting its
// sequence at its own comparator, as in a lean deck of its own. Once its code
// is final a channel leaves calibration and its threshold is bisected on its
// own input. Pins: clkd, rst_n, latched decisions k1..k7.
module coarse_search_cosim #(
  parameter int TRIALS = 7,
  parameter int HALF = 128,
  parameter int PRESET_OFFSET = -1024
) (
  input  logic [0:8]  pins,
  output logic [0:31] trims_low,
  output logic [0:9]  trims_high,
  output logic [0:2]  control,
  output logic [0:11] input_1,
  output logic [0:11] input_2,
  output logic [0:11] input_3,
  output logic [0:11] input_4,
  output logic [0:11] input_5,
  output logic [0:11] input_6,
  output logic [0:11] input_7
);

  logic [41:0] codes;
  logic [6:0]  cal;
  logic [6:0]  skip;
  logic [6:0]  trial;
  logic [6:0]  searching;
  logic [11:0] words [7];

  for (genvar n = 0; n < 7; n++) begin : channel
    logic [83:0] trim;
    logic [3:0]  sel;
    logic [6:0]  decision;

    assign decision = 7'(pins[2 + n]) << n;

    adc6_logic #(.FIRST(n)) logic_top (
      .clkd     (pins[0]),
      .rst_n    (pins[1]),
      .coarse   (decision),
      .fine     (7'b0),
      .trim     (trim),
      .sel      (sel),
      .cal      (cal[n]),
      .skip     (skip[n]),
      .cal_done (),
      .d        ()
    );

    // The search of comparator n ends on the edge that loads its final code
    // and moves sel on. The logic then goes on to the next comparator, which
    // this deck lacks, so calibration ends here for the channel.
    assign searching[n] = sel == 4'(n);

    threshold_probe #(
      .COUNT         (1),
      .TRIALS        (TRIALS),
      .HALF          (HALF),
      .PRESET        (1'b1),
      .PRESET_OFFSET (PRESET_OFFSET)
    ) probe (
      .clkd     (pins[0]),
      .rst_n    (pins[1]),
      .run      (~searching[n]),
      .decision (pins[2 + n]),
      .code     (words[n]),
      .trial    (trial[n]),
      .turn     ()
    );

    assign codes[6*n +: 6] = trim[6*n +: 6];
  end

  // every channel runs the same schedule, so one drives cal, skip and trial
  always @(cal or skip or trial or searching)
    if (cal != {7{cal[0]}} || skip != {7{skip[0]}} || trial != {7{trial[0]}}
        || searching != {7{searching[0]}})
      $display("coarse_search_cosim: channels out of step at %t", $time);

  assign control = {cal[0] & searching[0], skip[0] & searching[0], trial[0]};

  for (genvar i = 0; i < 32; i++) begin : low_bits
    assign trims_low[i] = codes[i];
  end

  for (genvar i = 0; i < 10; i++) begin : high_bits
    assign trims_high[i] = codes[32 + i];
  end

  for (genvar i = 0; i < 12; i++) begin : word_bits
    assign input_1[i] = words[0][i];
    assign input_2[i] = words[1][i];
    assign input_3[i] = words[2][i];
    assign input_4[i] = words[3][i];
    assign input_5[i] = words[4][i];
    assign input_6[i] = words[5][i];
    assign input_7[i] = words[6][i];
  end

endmodule
