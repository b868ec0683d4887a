`timescale 1ns/1ps

module cal_search (
  input  logic        clkd,
  input  logic        rst_n,
  input  logic [13:0] decision,  // comparator n, numbered as sel
  output logic [83:0] trim,      // comparator n at [6n+5:6n]
  output logic [3:0]  sel,
  output logic        cal,
  output logic        skip,
  output logic        cal_done
);

  logic        go;
  logic [13:0] start;
  logic [13:0] request;
  logic [13:0] last;

  // each unit starts on the edge that loads the final code of the one before
  assign start = {last[12:0], go};

  // one unit per comparator, fine ones parked at the highest threshold
  for (genvar n = 0; n < 14; n++) begin : unit
    sar_trim #(.PARK(n < 7 ? 6'd32 : 6'd63)) search (
      .clkd     (clkd),
      .rst_n    (rst_n),
      .start    (start[n]),
      .decision (decision[n]),
      .code     (trim[6*n +: 6]),
      .busy     (),
      .done     (),
      .request  (request[n]),
      .last     (last[n])
    );
  end

  // sequencer
  always_ff @(posedge clkd or negedge rst_n) begin
    if (!rst_n) begin
      go       <= 1'b0;
      cal      <= 1'b0;
      cal_done <= 1'b0;
      sel      <= 4'd0;
    end else begin
      go <= ~cal & ~cal_done;
      if (~cal & ~cal_done)
        cal <= 1'b1;
      if (last[13]) begin
        cal      <= 1'b0;
        cal_done <= 1'b1;
      end
      for (int n = 0; n < 14; n++)
        if (start[n])
          sel <= 4'(n);
    end
  end

  // skip is registered on the falling edge so that clkgen sees it half a
  // cycle before the rising edge that it suppresses
  always_ff @(negedge clkd or negedge rst_n) begin
    if (!rst_n)
      skip <= 1'b0;
    else
      skip <= |request;
  end

endmodule
