`timescale 1ns/1ps

// d_cosim numbers the bits of every port from its leftmost element and puts
// the ports one after another, and ivlng carries at most 32 bits a port.
// Ports are therefore declared [0:N-1] and kept to 32 bits, so that d_cosim
// input i is pins[i] and d_cosim output i is bit i of
// {d, cal_done, skip, cal, sel, trim}.
module adc6_logic_cosim (
  input  logic [0:15] pins,
  output logic [0:31] trim_low,
  output logic [0:31] trim_middle,
  output logic [0:19] trim_high,
  output logic [0:12] status
);

  logic [83:0] trim;
  logic [3:0]  sel;
  logic        cal;
  logic        skip;
  logic        cal_done;
  logic [5:0]  d;
  logic [96:0] flat;

  adc6_logic core (
    .clkd     (pins[0]),
    .rst_n    (pins[1]),
    .coarse   ({pins[8], pins[7], pins[6], pins[5], pins[4], pins[3], pins[2]}),
    .fine     ({pins[15], pins[14], pins[13], pins[12], pins[11], pins[10], pins[9]}),
    .trim     (trim),
    .sel      (sel),
    .cal      (cal),
    .skip     (skip),
    .cal_done (cal_done),
    .d        (d)
  );

  assign flat = {d, cal_done, skip, cal, sel, trim};

  for (genvar i = 0; i < 32; i++) begin : low
    assign trim_low[i]    = flat[i];
    assign trim_middle[i] = flat[32 + i];
  end

  for (genvar i = 0; i < 20; i++) begin : high
    assign trim_high[i] = flat[64 + i];
  end

  for (genvar i = 0; i < 13; i++) begin : flags
    assign status[i] = flat[84 + i];
  end

endmodule
