// Reset hold power-up test

`timescale 1ns / 1ps

module reset_hold_reset_tb;
  localparam realtime PERIOD = 100.0;
  localparam int HOLD_CLOCKS = 64;
  localparam int SYNC_STAGES = 2;
  localparam int REPORTED = 20;

  // every input and register starts unknown
  logic clk;
  logic por_n;
  logic below;
  logic above;
  logic bias_ok;
  logic [1:0] notch_sel;
  wire reset_n, hold, ov_n, hold_ov, slow, fast;

  reset_hold dut (
      .clk(clk),
      .por_n(por_n),
      .below(below),
      .above(above),
      .bias_ok(bias_ok),
      .notch_sel(notch_sel),
      .reset_n(reset_n),
      .hold(hold),
      .ov_n(ov_n),
      .hold_ov(hold_ov),
      .slow(slow),
      .fast(fast)
  );

  string phase = "start";
  bit counting = 1'b0;
  bit clock_running = 1'b0;
  int samples = 0;
  int unknown = 0;
  int failures = 0;
  int releases = 0;
  int releases_ov = 0;

  // Report one failed expectation
  task automatic fail(input string message);
    failures++;
    $display("FAIL t=%0t phase=%s %s", $realtime, phase, message);
  endtask

  // Count an unknown output, naming the first few
  task automatic sample(input string where);
    samples++;
    if ($isunknown(reset_n) || $isunknown(hold) || $isunknown(ov_n) || $isunknown(hold_ov) ||
        $isunknown(slow) || $isunknown(fast)) begin
      unknown++;
      if (unknown <= REPORTED)
        $display("UNKNOWN t=%0t phase=%s %s: reset_n=%b hold=%b ov_n=%b hold_ov=%b slow=%b fast=%b",
                 $realtime, phase, where, reset_n, hold, ov_n, hold_ov, slow, fast);
    end
  endtask

  // Expect the mode captured at the last power-up
  task automatic expect_mode(input logic expected_slow, input logic expected_fast,
                             input string what);
    if (slow !== expected_slow || fast !== expected_fast)
      fail($sformatf("%s: slow=%b fast=%b, expected slow=%b fast=%b", what, slow, fast,
                     expected_slow, expected_fast));
  endtask

  // Run the clock only while enabled
  always begin
    wait (clock_running);
    #(PERIOD / 2) clk = 1'b0;
    #(PERIOD / 2) clk = 1'b1;
  end

  // Start counting at the first assertion of por_n. The clear has no delay in
  // the RTL, so every sample is taken 1 ps after its instant to let it settle.
  initial begin
    @(negedge por_n);
    counting = 1'b1;
    #0.001;
    forever begin
      sample("on the 1 ns grid");
      #1;
    end
  end

  always @(reset_n or hold or ov_n or hold_ov or slow or fast) begin
    if (counting) #0.001 sample("after an output change");
  end

  always @(posedge reset_n) begin
    if (counting) releases++;
  end

  always @(posedge ov_n) begin
    if (counting) releases_ov++;
  end

  // Expect both channels asserted while por_n is low
  always @(negedge por_n) begin
    #0.001;
    if (reset_n !== 1'b0 || hold !== 1'b1)
      fail($sformatf("por_n low but reset_n=%b hold=%b", reset_n, hold));
    if (ov_n !== 1'b0 || hold_ov !== 1'b1)
      fail($sformatf("por_n low but ov_n=%b hold_ov=%b", ov_n, hold_ov));
  end

  // Expect both channels asserted at once when bias_ok falls
  always @(negedge bias_ok) begin
    #0.001;
    if (reset_n !== 1'b0 || hold !== 1'b1 || ov_n !== 1'b0 || hold_ov !== 1'b1)
      fail($sformatf("bias_ok fell but reset_n=%b hold=%b ov_n=%b hold_ov=%b", reset_n, hold,
                     ov_n, hold_ov));
  end

  task automatic wait_edges(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // Expect each channel released at exactly its given edge after the inputs
  // turned clean
  task automatic expect_release_at(input int under_edge, input int over_edge, input string what);
    int last_edge;
    last_edge = under_edge > over_edge ? under_edge : over_edge;
    for (int edge_index = 1; edge_index <= last_edge; edge_index++) begin
      wait_edges(1);
      if (reset_n !== (edge_index >= under_edge))
        fail($sformatf("%s: reset_n=%b at edge %0d, due at %0d", what, reset_n, edge_index,
                       under_edge));
      if (ov_n !== (edge_index >= over_edge))
        fail($sformatf("%s: ov_n=%b at edge %0d, due at %0d", what, ov_n, edge_index, over_edge));
    end
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 14);

    // Supply ramp: the clock runs before por_n asserts, inputs unknown
    phase = "clock_first";
    #30 clock_running = 1'b1;
    #217 por_n = 1'b0;
    notch_sel = 2'b10;
    repeat (5) @(posedge clk);
    #30 notch_sel = 2'b01;
    #20 below = 1'b1;
    repeat (3) @(posedge clk);
    #30 bias_ok = 1'b0;
    @(posedge clk);

    // por_n rises with both comparators still unknown and the bias off
    phase = "unknown_below";
    #25 por_n = 1'b1;
    #1 expect_mode(1'b1, 1'b0, "first power-up, notch_sel 01");
    repeat (4) @(posedge clk);
    @(negedge clk) below = 1'b1;
    repeat (6) @(posedge clk);
    @(negedge clk) above = 1'b1;
    repeat (24) @(posedge clk);
    @(negedge clk) bias_ok = 1'b1;
    repeat (3) @(posedge clk);

    // above clears ten edges ahead of below, so ov_n leaves first
    @(negedge clk) above = 1'b0;
    repeat (10) @(posedge clk);
    @(negedge clk) below = 1'b0;
    expect_release_at(HOLD_CLOCKS, HOLD_CLOCKS - 10, "release after the first power-up");

    // notch_sel floats while the monitor runs
    phase = "notch_floating";
    #20 notch_sel = 2'bzx;
    wait_edges(5);
    expect_mode(1'b1, 1'b0, "notch_sel floating after the first power-up");

    // Second por_n with the clock stopped unknown and the inputs unknown
    phase = "clock_unknown";
    @(negedge clk);
    #13 por_n = 1'b0;
    notch_sel = 2'b11;
    clock_running = 1'b0;
    #5 clk = 1'bx;
    below = 1'bx;
    above = 1'bx;
    bias_ok = 1'bx;
    #(10 * PERIOD) clk = 1'b1;
    clock_running = 1'b1;
    repeat (6) @(posedge clk);
    @(negedge clk) bias_ok = 1'b0;
    #5 notch_sel = 2'b10;
    #5 below = 1'b1;
    above = 1'b1;
    #10 por_n = 1'b1;
    #1 expect_mode(1'b0, 1'b1, "second power-up, notch_sel 10");
    #1 notch_sel = 2'bxz;
    repeat (20) @(posedge clk);
    @(negedge clk) bias_ok = 1'b1;
    below = 1'b0;
    above = 1'b0;
    expect_release_at(SYNC_STAGES + HOLD_CLOCKS, SYNC_STAGES + HOLD_CLOCKS,
                      "release after the second power-up");
    expect_mode(1'b0, 1'b1, "notch_sel floating after the second power-up");

    // Third por_n with the bias up and the rail high throughout
    phase = "bias_up";
    @(posedge clk);
    #30 por_n = 1'b0;
    notch_sel = 2'b00;
    repeat (3) @(posedge clk);
    #40 por_n = 1'b1;
    #1 notch_sel = 2'b01;
    expect_release_at(SYNC_STAGES + HOLD_CLOCKS, SYNC_STAGES + HOLD_CLOCKS,
                      "release after the third power-up");
    expect_mode(1'b0, 1'b0, "third power-up, notch_sel 00");
    wait_edges(10);

    // bias_ok drops out while the overvoltage comparator is tripped
    phase = "bias_drop";
    @(negedge clk) above = 1'b1;
    wait_edges(2);
    if (reset_n !== 1'b1 || ov_n !== 1'b0)
      fail($sformatf("above high: reset_n=%b ov_n=%b, expected 1 and 0", reset_n, ov_n));
    @(negedge clk);
    #10 bias_ok = 1'b0;
    repeat (5) @(posedge clk);
    @(negedge clk) bias_ok = 1'b1;
    above = 1'b0;
    expect_release_at(SYNC_STAGES + HOLD_CLOCKS, SYNC_STAGES + HOLD_CLOCKS,
                      "release after the bias dropout");
    expect_mode(1'b0, 1'b0, "bias dropout, notch_sel 00");
    wait_edges(10);

    if (samples == 0) fail("no sample taken");
    if (releases != 4) fail($sformatf("%0d reset_n releases, expected 4", releases));
    if (releases_ov != 4) fail($sformatf("%0d ov_n releases, expected 4", releases_ov));
    $display("SUMMARY samples=%0d unknown=%0d failures=%0d", samples, unknown, failures);
    $finish;
  end
endmodule
