`timescale 1ns/1ps

module adc6_logic_first_tb #(
  parameter int FIRST = 7
);

  localparam real PERIOD = 5.0;

  logic        clkd  = 1'b0;
  logic        rst_n = 1'b1;
  logic [13:0] fired = '0;
  logic [83:0] trim;
  logic [3:0]  sel;
  logic        cal;
  logic        skip;
  logic        cal_done;
  logic [5:0]  d;
  int          boundary [14] = '{27, 40, 32, 34, 18, 50, 20, 36, 27, 45, 31, 16, 33, 62};

  adc6_logic #(.FIRST(FIRST)) dut (
    .clkd     (clkd),
    .rst_n    (rst_n),
    .coarse   (fired[6:0]),
    .fine     (fired[13:7]),
    .trim     (trim),
    .sel      (sel),
    .cal      (cal),
    .skip     (skip),
    .cal_done (cal_done),
    .d        (d)
  );

  always #(PERIOD / 2) clkd = ~clkd;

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

  // each comparator fires while its code is at or below its boundary
  always @(posedge clkd) begin
    #1.0;
    for (int n = 0; n < 14; n++)
      fired[n] = int'(trim[6*n +: 6]) <= boundary[n];
  end

  int low_sel = 0;

  always @(posedge clkd)
    if (rst_n && int'(sel) < FIRST)
      low_sel++;

  initial begin
    int cycles;

    #1 rst_n = 1'b0;
    #0.1 check(int'(sel) == FIRST, $sformatf("sel %0d at reset, expected %0d", sel, FIRST));
    #10 rst_n = 1'b1;

    cycles = 0;
    while (cal_done !== 1'b1 && cycles < 400) begin
      @(posedge clkd);
      cycles++;
      #0.1;
    end
    $display("cal_cycles = %0d", cycles);
    check(cycles == 13 * (14 - FIRST) + 6,
          $sformatf("cal_done after %0d cycles, expected %0d", cycles, 13 * (14 - FIRST) + 6));

    for (int n = 0; n < 14; n++) begin
      int expected;
      expected = n >= FIRST ? boundary[n] : (n < 7 ? 32 : 63);
      check(int'(trim[6*n +: 6]) == expected,
            $sformatf("comparator %0d code %0d, expected %0d", n, trim[6*n +: 6], expected));
    end
    check(low_sel == 0, $sformatf("sel below %0d on %0d edges", FIRST, low_sel));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "first-unit bench failed");
    $display("PASS");
    $finish;
  end

endmodule
