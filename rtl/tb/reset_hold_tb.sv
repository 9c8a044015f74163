// Reset hold testbench

`timescale 1ns / 1ps

module reset_hold_tb;
  localparam realtime PERIOD = 100.0;
  localparam int HOLD_CLOCKS = 64;
  localparam int RANDOM_CYCLES = 50000;
  localparam realtime TIME_LIMIT = 1.0e7;

  logic clk = 1'b0;
  logic por_n = 1'b1;
  logic below = 1'b1;
  logic bias_ok = 1'b0;
  wire reset_n, hold;

  reset_hold dut (
      .clk(clk),
      .por_n(por_n),
      .below(below),
      .bias_ok(bias_ok),
      .reset_n(reset_n),
      .hold(hold)
  );

  reset_hold_model model;
  string phase = "start";
  int checks = 0;
  int failures = 0;
  int seed = 4217;
  bit finished = 1'b0;

  always #(PERIOD / 2) clk = ~clk;

  // Report one failed expectation
  task automatic fail(input string message);
    failures++;
    $display("FAIL t=%0t phase=%s %s", $realtime, phase, message);
  endtask

  // Compare both outputs with the model
  task automatic compare(input string where);
    logic expected;
    expected = por_n === 1'b1 && model.reset_n();
    checks++;
    if (reset_n !== expected || hold !== !expected)
      fail($sformatf("mismatch %s: reset_n=%b hold=%b, model reset_n=%b after %0d clean edges",
                     where, reset_n, hold, expected, model.clean_edges));
  endtask

  // Check one directed expectation
  task automatic expect_reset_n(input logic expected, input string what);
    checks++;
    if (reset_n !== expected || hold !== !expected)
      fail($sformatf("%s: reset_n=%b hold=%b, expected reset_n=%b", what, reset_n, hold, expected));
  endtask

  // Step the model at every rising edge
  always @(posedge clk) begin
    if (por_n !== 1'b1) model.clear();
    else model.clock(below, bias_ok);
  end

  // Clear the model as soon as por_n falls
  always @(negedge por_n) begin
    model.clear();
    #1 compare("1 ns after por_n fell");
  end

  // Compare just after each rising edge and just before the inputs move
  always @(posedge clk) begin
    #1 compare("1 ns after the rising edge");
    #(PERIOD / 2 - 2) compare("1 ns before the falling edge");
  end

  // Move the inputs at the falling edge
  task automatic drive(input logic below_level, input logic bias_level);
    @(negedge clk);
    below = below_level;
    bias_ok = bias_level;
  endtask

  task automatic wait_edges(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // Power up with the rail low and the bias off
  task automatic power_up();
    @(negedge clk);
    #20 por_n = 1'b0;
    below = 1'b1;
    bias_ok = 1'b0;
    repeat (3) @(posedge clk);
    #20 por_n = 1'b1;
  endtask

  // Expect release at exactly the given edge after the inputs turned clean
  task automatic expect_release_at(input int edge_count, input string what);
    for (int edge_index = 1; edge_index <= edge_count + 1; edge_index++) begin
      wait_edges(1);
      if (edge_index < edge_count)
        expect_reset_n(1'b0, $sformatf("%s, edge %0d of %0d", what, edge_index, edge_count));
      else
        expect_reset_n(1'b1, $sformatf("%s, edge %0d of %0d", what, edge_index, edge_count));
    end
  endtask

  // Release at exactly 64 clocks
  task automatic release_case();
    phase = "release";
    power_up();
    drive(1'b0, 1'b1);
    expect_release_at(HOLD_CLOCKS, "release after power-up");
  endtask

  // A below pulse sampled at edge 63 restarts the count
  task automatic below_at_63_case();
    phase = "below_at_63";
    power_up();
    drive(1'b0, 1'b1);
    wait_edges(HOLD_CLOCKS - 2);
    drive(1'b1, 1'b1);
    wait_edges(1);
    expect_reset_n(1'b0, "below sampled at edge 63");
    drive(1'b0, 1'b1);
    expect_release_at(HOLD_CLOCKS, "release after the below pulse");
  endtask

  // Loss of bias or a low rail after release asserts reset at the next edge
  task automatic after_release_case();
    phase = "bias_fall";
    drive(1'b0, 1'b0);
    #(PERIOD / 2 - 1) expect_reset_n(1'b1, "bias_ok low, before the edge");
    wait_edges(1);
    expect_reset_n(1'b0, "bias_ok low, after the edge");
    drive(1'b0, 1'b1);
    expect_release_at(HOLD_CLOCKS, "release after bias_ok returned");

    phase = "below_after_release";
    drive(1'b1, 1'b1);
    wait_edges(1);
    expect_reset_n(1'b0, "below high after release");
    drive(1'b0, 1'b1);
    expect_release_at(HOLD_CLOCKS, "release after below fell");
  endtask

  // por_n low during a count, and a short por_n pulse after release
  task automatic por_case();
    phase = "por_during_count";
    power_up();
    drive(1'b0, 1'b1);
    wait_edges(30);
    #20 por_n = 1'b0;
    #1 expect_reset_n(1'b0, "por_n low during the count");
    #(1.5 * PERIOD) por_n = 1'b1;
    expect_release_at(HOLD_CLOCKS, "release after por_n rose");

    phase = "por_after_release";
    @(negedge clk);
    #10 por_n = 1'b0;
    #1 expect_reset_n(1'b0, "por_n low, before any clk edge");
    #10 por_n = 1'b1;
    #1 expect_reset_n(1'b0, "por_n high again, before any clk edge");
    expect_release_at(HOLD_CLOCKS, "release after the short por_n pulse");
  endtask

  // bias_ok stays low for tens of clocks after por_n rises
  task automatic late_bias_case();
    phase = "late_bias";
    @(negedge clk);
    #20 por_n = 1'b0;
    below = 1'b0;
    bias_ok = 1'b0;
    repeat (2) @(posedge clk);
    #20 por_n = 1'b1;
    for (int edge_index = 1; edge_index <= 40; edge_index++) begin
      wait_edges(1);
      expect_reset_n(1'b0, $sformatf("bias_ok low, edge %0d after por_n", edge_index));
    end
    drive(1'b0, 1'b1);
    expect_release_at(HOLD_CLOCKS, "release after bias_ok rose");
  endtask

  // Pulse por_n low from within a cycle, away from the rising edges
  task automatic por_pulse(input int start_ns, input int width_ns);
    int stop_ns;
    stop_ns = start_ns + width_ns;
    if ((stop_ns % 100) >= 47 && (stop_ns % 100) <= 53) stop_ns += 10;
    #(start_ns) por_n = 1'b0;
    #(stop_ns - start_ns) por_n = 1'b1;
  endtask

  // Seeded random stimulus, compared cycle by cycle
  task automatic random_case();
    int releases = 0;
    int por_pulses = 0;
    int late_restarts = 0;
    int below_left = 0;
    int bias_left = 0;
    int draw;
    logic last_reset_n;

    phase = "random";
    power_up();
    last_reset_n = reset_n;
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      @(negedge clk);

      if (reset_n === 1'b1 && last_reset_n === 1'b0) releases++;
      last_reset_n = reset_n;

      // rail and bias
      draw = $unsigned($random(seed)) % 1000;
      if (below_left > 0) below_left--;
      else if (draw < 6) below_left = 1 + $unsigned($random(seed)) % 4;
      draw = $unsigned($random(seed)) % 1000;
      if (bias_left > 0) bias_left--;
      else if (draw < 2) bias_left = 1 + $unsigned($random(seed)) % 50;
      below = below_left > 0;
      bias_ok = bias_left == 0;
      if ((below || !bias_ok) && model.clean_edges >= HOLD_CLOCKS - 4 &&
          model.clean_edges < HOLD_CLOCKS)
        late_restarts++;

      // por_n pulses start anywhere in the cycle except near the rising edge
      draw = $unsigned($random(seed)) % 1000;
      if (draw < 1 && por_n === 1'b1) begin
        int start_ns;
        int width_ns;
        start_ns = 2 + $unsigned($random(seed)) % 96;
        if (start_ns >= 47 && start_ns <= 53) start_ns += 10;
        width_ns = 1 + $unsigned($random(seed)) % 300;
        por_pulses++;
        fork
          por_pulse(start_ns, width_ns);
        join_none
      end
    end

    // a random run that never released or restarted proves little
    $display("INFO random: %0d releases, %0d por_n pulses, %0d restarts within 4 edges of release",
             releases, por_pulses, late_restarts);
    if (releases < 10) fail($sformatf("only %0d releases in the random run", releases));
    if (por_pulses < 5) fail($sformatf("only %0d por_n pulses in the random run", por_pulses));
    if (late_restarts < 3) fail($sformatf("only %0d late restarts in the random run", late_restarts));
  endtask

  // Run every case
  initial begin
    $timeformat(-9, 1, " ns", 12);
    model = new(HOLD_CLOCKS);
    release_case();
    below_at_63_case();
    after_release_case();
    por_case();
    late_bias_case();
    random_case();
    wait_edges(2);
    finished = 1'b1;
    if (checks == 0) fail("no check ran");
    $display("SUMMARY checks=%0d failures=%0d", checks, failures);
    $finish;
  end

  // Stop a run that hangs
  initial begin
    #(TIME_LIMIT);
    if (!finished) begin
      fail("time-out before the last case");
      $display("SUMMARY checks=%0d failures=%0d", checks, failures);
      $finish;
    end
  end
endmodule
