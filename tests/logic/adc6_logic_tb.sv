`timescale 1ns/1ps

module adc6_logic_tb;

  localparam real PERIOD = 5.0;
  localparam real GAIN   = 0.78;
  localparam int  LIMIT  = 200;
  localparam real HELD   = -231.0;

  logic        clkd  = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:1]  coarse;
  logic [7:1]  fine;
  logic [83:0] trim;
  logic [3:0]  sel;
  logic        cal;
  logic        skip;
  logic        cal_done;
  logic [5:0]  d;

  adc6_logic dut (
    .clkd     (clkd),
    .rst_n    (rst_n),
    .coarse   (coarse),
    .fine     (fine),
    .trim     (trim),
    .sel      (sel),
    .cal      (cal),
    .skip     (skip),
    .cal_done (cal_done),
    .d        (d)
  );

  always #(PERIOD / 2) clkd = ~clkd;

  // results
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

  // comparator models
  // Thresholds are in mV at each comparator input. Fine comparators see the
  // residue of the mux output, so their targets reach them through the
  // trimmed coarse bank and the residue gain.
  real        offset [14];
  real        step   [14];
  real        vin_normal  = HELD;
  real        sample      = 0.0;
  logic       sampled_vin = 1'b0;
  logic [7:1] coarse_latch = '0;
  logic [7:1] fine_latch   = '0;
  logic       forcing      = 1'b0;
  logic [7:1] coarse_forced;
  logic [7:1] fine_forced;
  logic [4:0] mux_now = '0;
  logic [4:0] mux_1   = '0;
  logic [4:0] mux_2   = '0;

  assign coarse = forcing ? coarse_forced : coarse_latch;
  assign fine   = forcing ? fine_forced : fine_latch;

  function automatic real ideal(input int n);
    return n < 7 ? (n - 3) * 100.0 : GAIN * (n - 10) * 12.5;
  endfunction

  function automatic real target(input int s);
    return s < 7 ? (s - 3) * 100.0 : 50.0 + (s - 10) * 12.5;
  endfunction

  function automatic int ideal_code(input real vin);
    int code;
    code = int'($floor(vin / 12.5)) + 32;
    return code < 0 ? 0 : (code > 63 ? 63 : code);
  endfunction

  function automatic int code_of(input int n);
    return int'(trim[6*n +: 6]);
  endfunction

  function automatic int park_of(input int n);
    return n < 7 ? 32 : 63;
  endfunction

  function automatic real threshold(input int n);
    return ideal(n) + offset[n] + step[n] * (code_of(n) - 32)
           - (cal ? step[n] / 2.0 : 0.0);
  endfunction

  // The sample is what the bus tracked in the cycle before the edge. A
  // calibration level counts as settled only when sel and cal changed neither
  // on this edge nor on the one before, so a search that judges the cycle
  // right after a mux step reads a wrong decision.
  task automatic convert();
    real vin;
    real residue;
    int  k;
    if (mux_1[4])
      vin = (mux_now == mux_1 && mux_1 == mux_2) ? target(mux_1[3:0]) : -400.0;
    else
      vin = vin_normal;
    sample      = vin;
    sampled_vin = !mux_1[4];
    k = 0;
    for (int i = 1; i <= 7; i++) begin
      coarse_latch[i] = vin > threshold(i - 1);
      k += coarse_latch[i];
    end
    residue = GAIN * (vin - (100.0 * k - 350.0));
    for (int j = 1; j <= 7; j++)
      fine_latch[j] = residue > threshold(j + 6);
  endtask

  // clkgen latches skip on the rising edge and then strobes no comparator
  always @(posedge clkd) begin : strobe
    logic skipped;
    skipped = skip;
    #0.5;
    mux_2   = mux_1;
    mux_1   = mux_now;
    mux_now = {cal, sel};
    #0.5;
    if (!skipped)
      convert();
  end

  // monitors
  logic        reset_seen = 1'b0;
  logic [96:0] unknown_seen = '0;
  int          schedule_errors = 0;
  int          park_errors = 0;
  int          hold_errors = 0;
  int          cal_errors = 0;
  int          code_errors = 0;
  int          code_checks = 0;
  int          gated_edges = 0;
  int          since_cal = -1;

  always @(clkd or rst_n) begin : unknowns
    logic [96:0] outputs;
    #0.2;
    outputs = {trim, sel, cal, skip, cal_done, d};
    if (reset_seen)
      for (int i = 0; i < 97; i++)
        if ($isunknown(outputs[i]))
          unknown_seen[i] = 1'b1;
  end

  always @(posedge clkd) begin : schedule
    logic [83:0] trim_before;
    logic [3:0]  sel_before;
    logic        skip_before;
    logic        done_before;
    logic        active;
    trim_before = trim;
    sel_before  = sel;
    skip_before = skip;
    done_before = cal_done;
    active      = rst_n;
    #0.1;
    if (active && rst_n) begin
      if (!skip_before && (trim !== trim_before || sel !== sel_before)) begin
        schedule_errors++;
        $display("ERROR: trim or sel changed at %0.1f ns without skip", $realtime);
      end
      for (int n = 0; n < 14; n++) begin
        if (!cal_done && sel < n && code_of(n) != park_of(n)) begin
          park_errors++;
          $display("ERROR: comparator %0d left its park code early at %0.1f ns", n, $realtime);
        end
        if ((done_before || sel_before > n) && trim[6*n +: 6] !== trim_before[6*n +: 6]) begin
          hold_errors++;
          $display("ERROR: comparator %0d changed its final code at %0.1f ns", n, $realtime);
        end
      end
      if (cal_done && cal) begin
        cal_errors++;
        $display("ERROR: cal %b with cal_done %b at %0.1f ns", cal, cal_done, $realtime);
      end
    end
  end

  // cal falls as fine 7 loads its final code, and cal_done rises two edges later
  always @(posedge clkd) begin : handover
    logic cal_before;
    logic last_before;
    cal_before  = cal;
    last_before = dut.search.unit[13].search.done;
    #0.1;
    if (rst_n) begin
      if (cal_before && !cal) begin
        since_cal = 0;
        if (last_before || !dut.search.unit[13].search.done) begin
          cal_errors++;
          $display("ERROR: cal fell at %0.1f ns, not with the final code of fine 7", $realtime);
        end
      end else if (since_cal >= 0) begin
        since_cal++;
      end
      if (since_cal >= 0 && cal_done !== (since_cal >= 2)) begin
        cal_errors++;
        $display("ERROR: cal_done %b %0d edges after cal fell, at %0.1f ns", cal_done, since_cal, $realtime);
      end
    end
  end

  always @(negedge rst_n)
    since_cal = -1;

  // every code registered while cal_done is high is a code of the input
  always @(posedge clkd) begin : output_code
    real  vin;
    logic from_input;
    logic forced;
    int   error;
    vin        = sample;
    from_input = sampled_vin;
    forced     = forcing;
    #0.1;
    if (rst_n && cal_done && !forced) begin
      code_checks++;
      error = int'(d) - ideal_code(vin);
      if (!from_input || error > 1 || error < -1) begin
        code_errors++;
        $display("ERROR: d = %0d at %0.1f ns with cal_done high, input code %0d%s", d, $realtime,
                 ideal_code(vin), from_input ? "" : " (a calibration sample)");
      end
    end
  end

  // the search's clock stops once cal_done is high
  always @(posedge dut.search.clock)
    if (cal_done === 1'b1)
      gated_edges++;

  // skip may move only on a falling edge, or at once when reset asserts
  realtime last_fall = 0.0;
  int      skip_timing_errors = 0;

  always @(negedge clkd)
    last_fall = $realtime;

  always @(skip) begin
    if (rst_n && reset_seen && $realtime != last_fall) begin
      skip_timing_errors++;
      $display("ERROR: skip moved at %0.2f ns, off the falling edge", $realtime);
    end
  end

  always @(negedge clkd) begin : skip_after_done
    #0.1;
    if (rst_n && cal_done && skip) begin
      cal_errors++;
      $display("ERROR: skip high after cal_done at %0.1f ns", $realtime);
    end
  end

  // procedures
  task automatic set_offsets(input real sign);
    real base [14] = '{7.3, -12.9, 0.4, -3.6, 21.7, -30.2, 15.55,
                       -5.1, 9.8, -18.4, 2.25, 33.0, -0.9, -52.0};
    real unit [14] = '{1.50, 1.62, 1.41, 1.95, 1.55, 1.70, 1.28,
                       1.33, 1.88, 1.47, 1.60, 2.05, 1.21, 1.52};
    for (int n = 0; n < 14; n++) begin
      offset[n] = sign * base[n];
      step[n]   = unit[n];
    end
  endtask

  task automatic check_reset_values(input string when);
    logic ok;
    ok = sel === 4'd0 && cal === 1'b0 && skip === 1'b0 && cal_done === 1'b0 && d === 6'd0;
    for (int n = 0; n < 14; n++)
      ok &= trim[6*n +: 6] === 6'(park_of(n));
    check(ok, $sformatf("outputs not at reset values %s (trim %h sel %0d cal %b skip %b cal_done %b d %0d)",
                        when, trim, sel, cal, skip, cal_done, d));
  endtask

  task automatic wait_done(output int cycles);
    cycles = 0;
    while (cal_done !== 1'b1 && cycles < 2 * LIMIT) begin
      @(posedge clkd);
      cycles++;
      #0.1;
    end
  endtask

  task automatic check_codes(input string run);
    string codes;
    codes = "";
    for (int n = 0; n < 14; n++)
      codes = {codes, $sformatf(" %0d", code_of(n))};
    $display("%s: codes%s", run, codes);
    for (int n = 0; n < 14; n++) begin
      real x;
      int  low;
      int  high;
      x    = 32.0 - offset[n] / step[n];
      low  = int'($floor(x + 0.5));
      high = low;
      if ($abs(x - $floor(x) - 0.5) < 0.01) begin
        low  = int'($floor(x));
        high = low + 1;
      end
      low  = low < 0 ? 0 : (low > 63 ? 63 : low);
      high = high < 0 ? 0 : (high > 63 ? 63 : high);
      check(code_of(n) >= low && code_of(n) <= high,
            $sformatf("%s: comparator %0d code %0d, expected %0d..%0d", run, n, code_of(n), low, high));
    end
  endtask

  task automatic check_held_input(input string run);
    int wrong;
    wrong = 0;
    for (int i = 0; i < 8; i++) begin
      if (d !== 6'(ideal_code(HELD)))
        wrong++;
      @(posedge clkd);
      #0.1;
    end
    check(wrong == 0, $sformatf("%s: %0d of the first 8 codes after cal_done were not %0d",
                                run, wrong, ideal_code(HELD)));
  endtask

  task automatic check_conversions();
    int worst;
    worst = 0;
    for (int i = 0; i < 40; i++) begin
      int expected;
      int error;
      @(negedge clkd);
      vin_normal = -420.0 + 840.0 * ($urandom_range(10000) / 10000.0);
      @(posedge clkd);
      @(posedge clkd);
      #0.1;
      expected = ideal_code(vin_normal);
      error    = int'(d) - expected;
      if (error < 0)
        error = -error;
      if (error > worst)
        worst = error;
    end
    check(worst <= 1, $sformatf("conversion after the search off by %0d codes", worst));
  endtask

  task automatic check_encoder(input logic [7:1] c, input logic [7:1] f, input int expected);
    @(negedge clkd);
    forcing       = 1'b1;
    coarse_forced = c;
    fine_forced   = f;
    @(posedge clkd);
    #0.1;
    check(d === 6'(expected),
          $sformatf("encoder coarse %b fine %b gave %0d, expected %0d", c, f, d, expected));
  endtask

  // sequence
  initial begin
    int cycles;
    int unknown_count;

    set_offsets(1.0);
    #1 rst_n = 1'b0;
    reset_seen = 1'b1;
    #0.1 check_reset_values("at power-up reset");
    #(20.0 - $realtime) rst_n = 1'b1;

    // power-up search
    wait_done(cycles);
    $display("cal_cycles = %0d", cycles);
    check(cal_done === 1'b1 && cycles <= LIMIT,
          $sformatf("cal_done after %0d cycles, limit %0d", cycles, LIMIT));
    check_held_input("power-up search");
    check_codes("power-up search");
    check_conversions();

    // encoder map, clamps included
    check_encoder(7'b0000000, 7'b0000000, 0);
    check_encoder(7'b1111111, 7'b1111111, 63);
    check_encoder(7'b0001111, 7'b0000111, 35);
    check_encoder(7'b1111111, 7'b0000000, 56);
    check_encoder(7'b0000000, 7'b1111111, 7);
    check_encoder(7'b0000111, 7'b0011111, 29);
    check_encoder(7'b1011111, 7'b0000011, 50);
    @(negedge clkd) forcing = 1'b0;

    // reset in the middle of a cycle, then again in the middle of a search
    repeat (3) @(posedge clkd);
    #1.3 rst_n = 1'b0;
    #0.1 check_reset_values("after a reset during conversion");
    set_offsets(-1.0);
    #7.0 rst_n = 1'b1;
    repeat (97) @(posedge clkd);
    #3.1 rst_n = 1'b0;
    #0.1 check_reset_values("after a reset during the search");
    vin_normal = HELD;
    #4.4 rst_n = 1'b1;
    wait_done(cycles);
    check(cal_done === 1'b1 && cycles <= LIMIT,
          $sformatf("second search: cal_done after %0d cycles, limit %0d", cycles, LIMIT));
    check_held_input("search after reset");
    check_codes("search after reset");
    check_conversions();
    repeat (5) @(posedge clkd);

    // monitors
    unknown_count = 0;
    for (int i = 0; i < 97; i++)
      unknown_count += unknown_seen[i];
    $display("unknown_outputs = %0d", unknown_count);
    check(unknown_count == 0, $sformatf("%0d output bits were unknown after reset", unknown_count));
    check(schedule_errors == 0, $sformatf("%0d code or mux changes without skip", schedule_errors));
    check(park_errors == 0, $sformatf("%0d early changes of parked codes", park_errors));
    check(hold_errors == 0, $sformatf("%0d changes of final codes", hold_errors));
    check(skip_timing_errors == 0, $sformatf("%0d moves of skip off the falling edge", skip_timing_errors));
    check(cal_errors == 0, $sformatf("%0d faults of cal or skip around cal_done", cal_errors));
    check(code_checks > 100 && code_errors == 0,
          $sformatf("%0d of %0d codes with cal_done high were not codes of the input", code_errors, code_checks));
    check(gated_edges == 0, $sformatf("%0d edges of the search's clock after cal_done", gated_edges));

    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "logic bench failed");
    $display("PASS");
    $finish;
  end

  initial begin
    #20000;
    $display("ERROR: timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "logic bench timed out");
  end

endmodule
