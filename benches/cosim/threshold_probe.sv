`timescale 1ns/1ps

module threshold_probe #(
  parameter int COUNT = 1,
  parameter int TRIALS = 7,
  parameter int HALF = 128,
  parameter bit PRESET = 1'b0,
  parameter int PRESET_OFFSET = -1024,
  parameter logic [12*COUNT-1:0] TARGETS = {COUNT{12'd2048}}
) (
  input  logic             clkd,
  input  logic             rst_n,
  input  logic             run,
  input  logic [COUNT-1:0] decision,
  output logic [11:0]      code,    // input in 0.05 mV steps, 2048 at 0 V
  output logic             trial,
  output logic [2:0]       turn
);

  int          low [COUNT];
  int          high [COUNT];
  int          tries [COUNT];
  logic        judged;
  logic [2:0]  judged_turn;
  logic        started;
  logic        preset_next;

  function automatic int target(int n);
    return int'(TARGETS[12*n +: 12]);
  endfunction

  function automatic int middle(int n);
    return (low[n] + high[n]) / 2;
  endfunction

  function automatic int successor(int n);
    return PRESET ? 0 : (n + 1) % COUNT;
  endfunction

  // decisions of the conversion sampled on the edge before
  always_ff @(posedge clkd or negedge rst_n) begin
    if (!rst_n || !run) begin
      for (int n = 0; n < COUNT; n++) begin
        low[n]   <= target(n) - HALF;
        high[n]  <= target(n) + HALF;
        tries[n] <= 0;
      end
      judged      <= 1'b0;
      judged_turn <= '0;
    end else begin
      if (judged) begin
        if (decision[judged_turn])
          high[judged_turn] <= middle(judged_turn);
        else
          low[judged_turn] <= middle(judged_turn);
        tries[judged_turn] <= tries[judged_turn] + 1;
      end
      judged      <= trial;
      judged_turn <= turn;
    end
  end

  // input for the next sample, set after this one is taken
  // A decision depends on the one before it (comparator memory, about 1.3 mV
  // input-referred on a coarse comparator at typical), and a bisection left to
  // itself would precede each trial with its own last trial, on whichever side
  // the last decision sent it. So every trial follows a conversion at an input
  // fixed for that comparator: with PRESET, one at PRESET_OFFSET from its
  // target, otherwise the trial of the comparator before it in turn, whose
  // target the caller places 37.5 mV or more away. The first conversion after
  // run is a lead-in of the same kind. Both blocks wait for run rather than
  // rst_n, because the first falling edge can meet the release of rst_n.
  always_ff @(negedge clkd or negedge rst_n) begin
    if (!rst_n || !run) begin
      started     <= 1'b0;
      preset_next <= 1'b1;
      trial       <= 1'b0;
      turn        <= 3'(COUNT - 1);
      code        <= PRESET ? 12'(target(0) + PRESET_OFFSET) : 12'(target(COUNT - 1));
    end else begin
      started <= 1'b1;
      if (!started) begin
        preset_next <= 1'b0;
        trial       <= 1'b0;
        code        <= PRESET ? 12'(target(0) + PRESET_OFFSET) : 12'(middle(COUNT - 1));
      end else if (PRESET && preset_next) begin
        preset_next <= 1'b0;
        trial       <= 1'b0;
        code        <= 12'(target(0) + PRESET_OFFSET);
      end else begin
        preset_next <= 1'b1;
        turn        <= 3'(successor(turn));
        trial       <= tries[successor(turn)] < TRIALS;
        code        <= 12'(middle(successor(turn)));
      end
    end
  end

endmodule
