`timescale 1ns/1ps

module sar_trim #(
  parameter logic [5:0] PARK = 6'd32
) (
  input  logic       clkd,
  input  logic       rst_n,
  input  logic       start,
  input  logic       decision,
  output logic [5:0] code,
  output logic       busy,
  output logic       done,
  output logic       request,
  output logic       last
);

  logic [3:0] count;
  logic [2:0] position;
  logic [5:0] trial;
  logic       judge;

  // schedule
  // The edge after start only lets the mux settle, then every second edge
  // judges one bit. request marks the next rising edge as one that clkgen
  // must skip and is meant to be sampled on the falling edge, so start has
  // to come from a rising-edge register and last one cycle.
  assign judge    = busy & ~count[0] & (count != 4'd0);
  assign request  = start | (busy & ~count[0]);
  assign last     = busy & (count == 4'd12);
  assign position = 3'd6 - count[3:1];
  assign trial    = 6'd1 << position;

  // search
  always_ff @(posedge clkd or negedge rst_n) begin
    if (!rst_n) begin
      code  <= PARK;
      count <= 4'd0;
      busy  <= 1'b0;
      done  <= 1'b0;
    end else if (start) begin
      code  <= 6'd32;
      count <= 4'd0;
      busy  <= 1'b1;
      done  <= 1'b0;
    end else if (busy) begin
      count <= count + 4'd1;
      if (judge) begin
        code <= (code & ~trial) | (decision ? trial : 6'd0) | (trial >> 1);
        if (position == 3'd0) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
