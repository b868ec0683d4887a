`timescale 1ns/1ps

// One comparator's search in a lean deck: adc6_logic starting its sequence
// at comparator UNIT, whose decision arrives on pins[2]. Output i is bit i of
// {skip, cal, sel, code}.
module unit_search_cosim #(
  parameter int UNIT = 0
) (
  input  logic [0:2]  pins,
  output logic [0:11] word
);

  logic [13:0] decision;
  logic [83:0] trim;
  logic [3:0]  sel;
  logic        cal;
  logic        skip;
  logic [11:0] flat;

  assign decision = 14'(pins[2]) << UNIT;

  adc6_logic #(.FIRST(UNIT)) logic_top (
    .clkd     (pins[0]),
    .rst_n    (pins[1]),
    .coarse   (decision[6:0]),
    .fine     (decision[13:7]),
    .trim     (trim),
    .sel      (sel),
    .cal      (cal),
    .skip     (skip),
    .cal_done (),
    .d        ()
  );

  assign flat = {skip, cal, sel, trim[6*UNIT +: 6]};

  for (genvar i = 0; i < 12; i++) begin : bits
    assign word[i] = flat[i];
  end

endmodule
