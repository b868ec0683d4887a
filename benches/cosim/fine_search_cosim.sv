`timescale 1ns/1ps

// The fine section's searches in sequence, as the core runs them once the
// coarse comparators are trimmed: adc6_logic starting at fine comparator 1
// with segment 4 on its coarse inputs. Pins: clkd, rst_n, fine 1..7. Output
// i of codes is bit i of the fine trim codes (comparator j at 6 (j - 1));
// output i of control is bit i of {cal_done, skip, cal, sel}.
module fine_search_cosim (
  input  logic [0:8]  pins,
  output logic [0:31] codes_low,
  output logic [0:9]  codes_high,
  output logic [0:6]  control
);

  logic [83:0] trim;
  logic [3:0]  sel;
  logic        cal;
  logic        skip;
  logic        cal_done;
  logic [6:0]  flags;

  adc6_logic #(.FIRST(7)) logic_top (
    .clkd     (pins[0]),
    .rst_n    (pins[1]),
    .coarse   (7'b0001111),
    .fine     ({pins[8], pins[7], pins[6], pins[5], pins[4], pins[3], pins[2]}),
    .trim     (trim),
    .sel      (sel),
    .cal      (cal),
    .skip     (skip),
    .cal_done (cal_done),
    .d        ()
  );

  assign flags = {cal_done, skip, cal, sel};

  for (genvar i = 0; i < 32; i++) begin : low
    assign codes_low[i] = trim[42 + i];
  end

  for (genvar i = 0; i < 10; i++) begin : high
    assign codes_high[i] = trim[74 + i];
  end

  for (genvar i = 0; i < 7; i++) begin : control_bits
    assign control[i] = flags[i];
  end

endmodule
