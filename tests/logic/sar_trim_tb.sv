`timescale 1ns/1ps

module sar_trim_tb;

  localparam real PERIOD = 5.0;

  logic       clkd  = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       decision;
  logic [5:0] code;
  logic       busy;
  logic       done;
  logic       request;
  logic       last;
  logic       skip = 1'b0;
  int         boundary;

  sar_trim #(.PARK(6'd63)) dut (
    .clkd     (clkd),
    .rst_n    (rst_n),
    .start    (start),
    .decision (decision),
    .code     (code),
    .busy     (busy),
    .done     (done),
    .request  (request),
    .last     (last)
  );

  always #(PERIOD / 2) clkd = ~clkd;

  // a comparator that fires while the code is at or below the boundary
  assign decision = int'(code) <= boundary;

  // skip as a bench wrapper forms it
  always @(negedge clkd)
    skip <= request;

  int passed = 0;
  int failed = 0;

  function automatic void check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("ERROR: %s", what);
    end
  endfunction

  // every boundary from below code 0 to above code 63
  initial begin
    int edges;
    int done_edge;
    int last_edge;
    int unskipped_changes;
    logic [5:0] code_before;
    logic       skipped;

    boundary = -1;
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;

    for (int target = -1; target <= 63; target++) begin
      boundary = target;
      repeat (3) @(posedge clkd);
      #0.1 start = 1'b1;
      @(posedge clkd);
      #0.1 start = 1'b0;
      check(code == 6'd32 && busy, $sformatf("boundary %0d: search did not start at 32", target));

      edges = 0;
      done_edge = 0;
      last_edge = 0;
      unskipped_changes = 0;
      while (edges < 20) begin
        @(negedge clkd);
        #0.1;
        code_before = code;
        skipped     = skip;
        if (last)
          last_edge = edges + 1;
        @(posedge clkd);
        #0.1;
        edges++;
        if (code !== code_before && !skipped)
          unskipped_changes++;
        if (done && done_edge == 0)
          done_edge = edges;
      end

      check(int'(code) == (target < 0 ? 0 : target),
            $sformatf("boundary %0d: final code %0d", target, code));
      check(done_edge == 13 && last_edge == 13 && !busy,
            $sformatf("boundary %0d: done after %0d edges, last before edge %0d", target, done_edge, last_edge));
      check(unskipped_changes == 0,
            $sformatf("boundary %0d: %0d code changes without skip", target, unskipped_changes));
    end

    // reset parks the code again
    #1.2 rst_n = 1'b0;
    #0.1 check(code === 6'd63 && !busy && !done && !request, "reset did not park the code at 63");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "sar_trim bench failed");
    $display("PASS");
    $finish;
  end

endmodule
