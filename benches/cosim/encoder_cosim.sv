`timescale 1ns/1ps

// The encoder alone, for converter runs that start from codes already found
// by the search. Input pins: clkd, rst_n, coarse 1..7,
// fine 1..7; output i is d[i].
module encoder_cosim (
  input  logic [0:15] pins,
  output logic [0:5]  word
);

  logic [5:0] d;

  encoder encode (
    .clkd   (pins[0]),
    .rst_n  (pins[1]),
    .coarse ({pins[8], pins[7], pins[6], pins[5], pins[4], pins[3], pins[2]}),
    .fine   ({pins[15], pins[14], pins[13], pins[12], pins[11], pins[10], pins[9]}),
    .d      (d)
  );

  for (genvar i = 0; i < 6; i++) begin : bits
    assign word[i] = d[i];
  end

endmodule
