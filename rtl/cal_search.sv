`timescale 1ns/1ps

module cal_search #(
  parameter int FIRST = 0        // comparator that the sequence starts with
) (
  input  logic        clkd,
  input  logic        rst_n,
  input  logic [13:0] decision,  // comparator n, numbered as sel
  output logic [83:0] trim,      // comparator n at [6n+5:6n]
  output logic [3:0]  sel,
  output logic        cal,
  output logic        skip,
  output logic        cal_done
);

  logic        clock;
  logic        go;
  logic [13:0] start;
  logic [13:0] request;
  logic [13:0] last;
  logic [1:0]  flush;
  logic        idle;
  logic [13:0] judged;

  // The search's clock stops after the edge that raises cal_done, so in
  // conversion the trim codes and every search register hold without a clock.
  clock_gate gate (
    .clock  (clkd),
    .enable (~cal_done),
    .gated  (clock)
  );

  // Decisions reach the units only in calibration, so the comparators'
  // activity in conversion stops at these gates.
  assign judged = decision & {14{cal}};

  // each unit starts on the edge that loads the final code of the one before
  always_comb begin
    start        = '0;
    start[FIRST] = go;
    for (int n = FIRST + 1; n < 14; n++)
      start[n] = last[n - 1];
  end

  // one unit per comparator, fine ones parked at the highest threshold
  for (genvar n = 0; n < 14; n++) begin : unit
    sar_trim #(.PARK(n < 7 ? 6'd32 : 6'd63)) search (
      .clkd     (clock),
      .rst_n    (rst_n),
      .start    (start[n]),
      .decision (judged[n]),
      .code     (trim[6*n +: 6]),
      .busy     (),
      .done     (),
      .request  (request[n]),
      .last     (last[n])
    );
  end

  // sequencer
  assign idle = ~cal & ~cal_done & (flush == 2'b00);

  // cal falls on the edge that loads the last final code. The conversion on
  // the next edge is the first of vin, and its code is registered on the edge
  // after, which is where cal_done rises.
  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n) begin
      go       <= 1'b0;
      cal      <= 1'b0;
      flush    <= 2'b00;
      cal_done <= 1'b0;
      sel      <= 4'(FIRST);
    end else begin
      go    <= idle;
      flush <= {flush[0], last[13]};
      if (idle)
        cal <= 1'b1;
      if (last[13])
        cal <= 1'b0;
      if (flush[1])
        cal_done <= 1'b1;
      for (int n = 0; n < 14; n++)
        if (start[n])
          sel <= 4'(n);
    end
  end

  // skip is registered on the falling edge so that clkgen sees it half a
  // cycle before the rising edge that it suppresses
  always_ff @(negedge clock or negedge rst_n) begin
    if (!rst_n)
      skip <= 1'b0;
    else
      skip <= |request;
  end

endmodule
