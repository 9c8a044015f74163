// Reset hold testbench

`timescale 1ns / 1ps

module reset_hold_tb;
  localparam realtime PERIOD = 100.0;
  localparam int HOLD_CLOCKS = 64;
  localparam int SYNC_STAGES = 2;
  localparam int RANDOM_CYCLES = 50000;
  localparam realtime TIME_LIMIT = 1.0e7;

  logic clk = 1'b0;
  logic por_n = 1'b1;
  logic below = 1'b1;
  logic above = 1'b1;
  logic bias_ok = 1'b0;
  logic [1:0] notch_sel = 2'b00;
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

  reset_hold_model model;
  string phase = "start";
  int checks = 0;
  int failures = 0;
  int seed = 4217;
  int seed_ov = 7351;
  int notch_held = 0;
  int notch_taken = 0;
  bit finished = 1'b0;
  realtime offsets[6] = '{-5.0, -1.0, -0.1, 0.1, 1.0, 5.0};

  always #(PERIOD / 2) clk = ~clk;

  // Report one failed expectation
  task automatic fail(input string message);
    failures++;
    $display("FAIL t=%0t phase=%s %s", $realtime, phase, message);
  endtask

  // Compare every output with the model
  task automatic compare(input string where);
    logic expected;
    logic expected_ov;
    expected = por_n === 1'b1 && bias_ok === 1'b1 && model.reset_n();
    checks++;
    if (reset_n !== expected || hold !== !expected)
      fail($sformatf("mismatch %s: reset_n=%b hold=%b, model reset_n=%b after %0d clean edges",
                     where, reset_n, hold, expected, model.clean_edges));
    expected_ov = por_n === 1'b1 && bias_ok === 1'b1 && model.ov_n();
    checks++;
    if (ov_n !== expected_ov || hold_ov !== !expected_ov)
      fail($sformatf("mismatch %s: ov_n=%b hold_ov=%b, model ov_n=%b after %0d clean edges",
                     where, ov_n, hold_ov, expected_ov, model.clean_edges_ov));
    checks++;
    if (slow !== model.slow() || fast !== model.fast())
      fail($sformatf("mismatch %s: slow=%b fast=%b, model slow=%b fast=%b at %0d kHz",
                     where, slow, fast, model.slow(), model.fast(), model.rate_khz));
  endtask

  // Give slow and fast of each notch_sel code
  function automatic logic [1:0] slow_fast(input logic [1:0] code);
    case (code)
      2'b01: return 2'b10;
      2'b10: return 2'b01;
      default: return 2'b00;
    endcase
  endfunction

  // Check one directed expectation
  task automatic expect_reset_n(input logic expected, input string what);
    checks++;
    if (reset_n !== expected || hold !== !expected)
      fail($sformatf("%s: reset_n=%b hold=%b, expected reset_n=%b", what, reset_n, hold, expected));
  endtask

  task automatic expect_ov_n(input logic expected, input string what);
    checks++;
    if (ov_n !== expected || hold_ov !== !expected)
      fail($sformatf("%s: ov_n=%b hold_ov=%b, expected ov_n=%b", what, ov_n, hold_ov, expected));
  endtask

  // Check the undervoltage or the overvoltage channel
  task automatic expect_channel(input bit over, input logic expected, input string what);
    if (over) expect_ov_n(expected, what);
    else expect_reset_n(expected, what);
  endtask

  task automatic expect_outputs(input logic reset_expected, input logic ov_expected,
                                input string what);
    expect_reset_n(reset_expected, what);
    expect_ov_n(ov_expected, what);
  endtask

  // Check slow and fast against the code that should be in the latch
  task automatic expect_mode(input logic [1:0] code, input string what);
    logic [1:0] expected;
    expected = slow_fast(code);
    checks++;
    if ({slow, fast} !== expected)
      fail($sformatf("%s: slow=%b fast=%b, expected slow=%b fast=%b for notch_sel=%b", what, slow,
                     fast, expected[1], expected[0], code));
  endtask

  // Step the model at every rising edge
  always @(posedge clk) model.clock(por_n, bias_ok, below, above);

  // Let the model follow notch_sel while por_n is low
  always @(por_n or notch_sel) begin
    if (por_n === 1'b0) model.capture(notch_sel);
  end

  // Clear the model as soon as por_n or bias_ok falls
  always @(negedge por_n or negedge bias_ok) begin
    model.clear();
    #1 compare("1 ns after por_n or bias_ok fell");
  end

  // Compare just after each rising edge and just before the inputs move
  always @(posedge clk) begin
    #1 compare("1 ns after the rising edge");
    #(PERIOD / 2 - 2) compare("1 ns before the falling edge");
  end

  // Move the inputs at the falling edge
  task automatic drive(input logic below_level, input logic above_level, input logic bias_level);
    @(negedge clk);
    below = below_level;
    above = above_level;
    bias_ok = bias_level;
  endtask

  // Fault one channel and leave the other clean
  task automatic drive_fault(input bit over);
    drive(!over, over, 1'b1);
  endtask

  task automatic wait_edges(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // Power up with both comparators tripped and the bias off
  task automatic power_up();
    @(negedge clk);
    #20 por_n = 1'b0;
    below = 1'b1;
    above = 1'b1;
    bias_ok = 1'b0;
    repeat (3) @(posedge clk);
    #20 por_n = 1'b1;
  endtask

  // Expect each channel released at exactly its given edge after the inputs
  // turned clean. Edge 0 stands for a channel that is out already and must stay out.
  task automatic expect_release_at(input int under_edge, input int over_edge, input string what);
    int last_edge;
    last_edge = under_edge > over_edge ? under_edge : over_edge;
    for (int edge_index = 1; edge_index <= last_edge + 1; edge_index++) begin
      wait_edges(1);
      expect_reset_n(edge_index >= under_edge,
                     $sformatf("%s, edge %0d, reset_n due at %0d", what, edge_index, under_edge));
      expect_ov_n(edge_index >= over_edge,
                  $sformatf("%s, edge %0d, ov_n due at %0d", what, edge_index, over_edge));
    end
  endtask

  // Expect one channel released at the given edge with the other out already
  task automatic expect_channel_release_at(input bit over, input int edge_count,
                                           input string what);
    if (over) expect_release_at(0, edge_count, what);
    else expect_release_at(edge_count, 0, what);
  endtask

  // Release at exactly 64 clocks
  task automatic release_case();
    phase = "release";
    power_up();
    drive(1'b0, 1'b0, 1'b1);
    expect_release_at(SYNC_STAGES + HOLD_CLOCKS, SYNC_STAGES + HOLD_CLOCKS,
                      "release after power-up");
  endtask

  // One comparator stays tripped for 20 edges after power-up
  task automatic late_clear_case(input bit over);
    phase = over ? "above_late" : "below_late";
    power_up();
    drive_fault(over);
    wait_edges(20);
    expect_outputs(1'b0, 1'b0, "20 edges after power-up, one comparator tripped");
    drive(1'b0, 1'b0, 1'b1);
    if (over)
      expect_release_at(SYNC_STAGES + HOLD_CLOCKS - 20, HOLD_CLOCKS, "release after above fell");
    else
      expect_release_at(HOLD_CLOCKS, SYNC_STAGES + HOLD_CLOCKS - 20, "release after below fell");
  endtask

  // A pulse sampled at edge 63 restarts its own count only
  task automatic fault_at_63_case(input bit over);
    string name;
    name = over ? "above" : "below";
    phase = {name, "_at_63"};
    power_up();
    drive(1'b0, 1'b0, 1'b1);
    wait_edges(SYNC_STAGES + HOLD_CLOCKS - 2);
    drive_fault(over);
    wait_edges(1);
    expect_channel(over, 1'b0, {name, " sampled at edge 63"});
    expect_channel(!over, 1'b0, {"other channel at edge 63 with ", name, " sampled"});
    drive(1'b0, 1'b0, 1'b1);
    expect_channel_release_at(over, HOLD_CLOCKS, {"release after the ", name, " pulse"});
  endtask

  // Loss of bias asserts both outputs at once, a tripped comparator its own at the next edge
  task automatic after_release_case();
    phase = "bias_fall";
    drive(1'b0, 1'b0, 1'b0);
    #1 expect_outputs(1'b0, 1'b0, "bias_ok low, 1 ns later");
    wait_edges(1);
    expect_outputs(1'b0, 1'b0, "bias_ok low, after the edge");
    drive(1'b0, 1'b0, 1'b1);
    expect_release_at(SYNC_STAGES + HOLD_CLOCKS, SYNC_STAGES + HOLD_CLOCKS,
                      "release after bias_ok returned");

    phase = "bias_glitch";
    @(negedge clk);
    #20 bias_ok = 1'b0;
    #1 expect_outputs(1'b0, 1'b0, "bias_ok glitch, 1 ns in");
    #19 bias_ok = 1'b1;
    #1 expect_outputs(1'b0, 1'b0, "bias_ok back after a 20 ns glitch");
    expect_release_at(SYNC_STAGES + HOLD_CLOCKS, SYNC_STAGES + HOLD_CLOCKS,
                      "release after the bias_ok glitch");

    phase = "below_after_release";
    drive(1'b1, 1'b0, 1'b1);
    wait_edges(1);
    expect_outputs(1'b0, 1'b1, "below high after release");
    drive(1'b0, 1'b0, 1'b1);
    expect_release_at(HOLD_CLOCKS, 0, "release after below fell");

    phase = "above_after_release";
    drive(1'b0, 1'b1, 1'b1);
    wait_edges(1);
    expect_outputs(1'b1, 1'b0, "above high after release");
    drive(1'b0, 1'b0, 1'b1);
    expect_release_at(0, HOLD_CLOCKS, "release after above fell");

    phase = "both_after_release";
    drive(1'b1, 1'b1, 1'b1);
    wait_edges(1);
    expect_outputs(1'b0, 1'b0, "below and above high after release");
    drive(1'b0, 1'b0, 1'b1);
    expect_release_at(HOLD_CLOCKS, HOLD_CLOCKS, "release after both fell at one edge");

    // below for two edges, above from the second for 21 edges
    phase = "overlapping_faults";
    drive(1'b1, 1'b0, 1'b1);
    wait_edges(1);
    expect_outputs(1'b0, 1'b1, "below high, above still low");
    drive(1'b1, 1'b1, 1'b1);
    wait_edges(1);
    expect_outputs(1'b0, 1'b0, "below and above high");
    drive(1'b0, 1'b1, 1'b1);
    wait_edges(20);
    expect_outputs(1'b0, 1'b0, "below low for 20 edges, above high");
    drive(1'b0, 1'b0, 1'b1);
    expect_release_at(HOLD_CLOCKS - 20, HOLD_CLOCKS, "release after overlapping faults");
  endtask

  // A one-edge fault after every count from 1 to 63 restarts that channel
  // only, and an edge seeing the fault after release asserts it again.
  task automatic restart_sweep_case(input bit over);
    string name;
    name = over ? "above" : "below";
    phase = {name, "_restart_sweep"};
    for (int count = 1; count < HOLD_CLOCKS; count++) begin
      drive_fault(over);
      wait_edges(1);
      expect_channel(over, 1'b0, $sformatf("%s high, sweep step %0d", name, count));
      drive(1'b0, 1'b0, 1'b1);
      wait_edges(count);
      drive_fault(over);
      wait_edges(1);
      expect_channel(over, 1'b0, $sformatf("%s high after %0d clean edges", name, count));
      expect_channel(!over, 1'b1, $sformatf("other channel with %s high after %0d clean edges",
                                           name, count));
      drive(1'b0, 1'b0, 1'b1);
      expect_channel_release_at(over, HOLD_CLOCKS,
                                $sformatf("release after a restart at count %0d", count));
    end
  endtask

  // por_n low during a count, and a short por_n pulse after release
  task automatic por_case();
    phase = "por_during_count";
    power_up();
    drive(1'b0, 1'b0, 1'b1);
    wait_edges(30);
    #20 por_n = 1'b0;
    #1 expect_outputs(1'b0, 1'b0, "por_n low during the count");
    #(1.5 * PERIOD) por_n = 1'b1;
    expect_release_at(SYNC_STAGES + HOLD_CLOCKS, SYNC_STAGES + HOLD_CLOCKS,
                      "release after por_n rose");

    phase = "por_after_release";
    @(negedge clk);
    #10 por_n = 1'b0;
    #1 expect_outputs(1'b0, 1'b0, "por_n low, before any clk edge");
    #10 por_n = 1'b1;
    #1 expect_outputs(1'b0, 1'b0, "por_n high again, before any clk edge");
    expect_release_at(SYNC_STAGES + HOLD_CLOCKS, SYNC_STAGES + HOLD_CLOCKS,
                      "release after the short por_n pulse");
  endtask

  // por_n or bias_ok low while one channel holds for its comparator and the
  // other is out: the clear takes the released one at once too
  task automatic clear_one_held_case(input bit flag, input bit over);
    phase = $sformatf("%s low with %s high", flag ? "bias_ok" : "por_n", over ? "above" : "below");
    drive_fault(over);
    wait_edges(3);
    expect_channel(over, 1'b0, "comparator tripped for three edges");
    expect_channel(!over, 1'b1, "other channel out");
    @(negedge clk);
    #10;
    if (flag) bias_ok = 1'b0;
    else por_n = 1'b0;
    #1 expect_outputs(1'b0, 1'b0, "1 ns into the clear");
    #(1.5 * PERIOD);
    if (flag) bias_ok = 1'b1;
    else por_n = 1'b1;
    #1 expect_outputs(1'b0, 1'b0, "1 ns after the clear, before any clk edge");
    drive(1'b0, 1'b0, 1'b1);
    expect_release_at(SYNC_STAGES + HOLD_CLOCKS, SYNC_STAGES + HOLD_CLOCKS,
                      "release after the clear");
  endtask

  // bias_ok stays low for tens of clocks after por_n rises
  task automatic late_bias_case();
    phase = "late_bias";
    @(negedge clk);
    #20 por_n = 1'b0;
    below = 1'b0;
    above = 1'b0;
    bias_ok = 1'b0;
    repeat (2) @(posedge clk);
    #20 por_n = 1'b1;
    for (int edge_index = 1; edge_index <= 40; edge_index++) begin
      wait_edges(1);
      expect_outputs(1'b0, 1'b0, $sformatf("bias_ok low, edge %0d after por_n", edge_index));
    end
    drive(1'b0, 1'b0, 1'b1);
    expect_release_at(SYNC_STAGES + HOLD_CLOCKS, SYNC_STAGES + HOLD_CLOCKS,
                      "release after bias_ok rose");
  endtask

  // Release por_n or bias_ok close to a rising edge
  // The release is timed from a falling edge, so the next rising edge comes
  // half a period later; a negative offset lands just before it.
  task automatic release_offset_case(input bit flag, input realtime offset);
    phase = $sformatf("%s release at %0.2f ns from an edge", flag ? "bias_ok" : "por_n", offset);
    @(negedge clk);
    below = 1'b0;
    above = 1'b0;
    if (flag) bias_ok = 1'b0;
    else por_n = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk);
    #(PERIOD / 2 + offset);
    if (flag) bias_ok = 1'b1;
    else por_n = 1'b1;
    #0.01 expect_outputs(1'b0, 1'b0, "just after the release");
    expect_release_at(SYNC_STAGES + HOLD_CLOCKS, SYNC_STAGES + HOLD_CLOCKS,
                      "release after an edge-near release");
  endtask

  // Capture one code while por_n is low, then hold it against every other one
  task automatic notch_case(input logic [1:0] code);
    phase = $sformatf("notch_sel %b capture", code);
    @(negedge clk);
    #20 por_n = 1'b0;
    below = 1'b1;
    above = 1'b1;
    bias_ok = 1'b1;
    for (int step = 1; step <= 4; step++) begin
      #7 notch_sel = code + 2'(step);
      #1 expect_mode(notch_sel, "por_n low, 1 ns after notch_sel moved");
    end

    // the code set 1 ns before por_n rises is the one kept
    repeat (2) @(posedge clk);
    #20 notch_sel = code + 2'd1;
    #9 notch_sel = code;
    #1 por_n = 1'b1;
    #1 notch_sel = code + 2'd2;
    #1 expect_mode(code, "notch_sel moved 1 ns after por_n rose");

    phase = $sformatf("notch_sel %b held", code);
    drive(1'b0, 1'b0, 1'b1);
    for (int step = 1; step <= 3; step++) begin
      #10 notch_sel = code + 2'(step);
      #1 expect_mode(code, $sformatf("notch_sel=%b with por_n high", notch_sel));
      wait_edges(2);
      expect_mode(code, $sformatf("notch_sel=%b with por_n high, two edges on", notch_sel));
    end

    // bias_ok low clears the counter but must not open the latch
    phase = $sformatf("notch_sel %b across bias_ok", code);
    drive(1'b0, 1'b0, 1'b0);
    #1 expect_mode(code, "bias_ok fell");
    #10 notch_sel = code + 2'd1;
    #1 expect_mode(code, "notch_sel moved with bias_ok low");
    wait_edges(3);
    expect_mode(code, "bias_ok low, three edges on");
    drive(1'b0, 1'b0, 1'b1);
    #10 notch_sel = code + 2'd3;
    #1 expect_mode(code, "notch_sel moved as bias_ok rose");
    expect_release_at(SYNC_STAGES + HOLD_CLOCKS, SYNC_STAGES + HOLD_CLOCKS,
                      "release after bias_ok rose");
    expect_mode(code, "after the release");
  endtask

  // Move notch_sel after a delay, counting moves that would change the mode
  task automatic notch_move(input realtime delay, input logic [1:0] code);
    #(delay);
    if (slow_fast(code) !== {model.slow(), model.fast()}) begin
      if (por_n === 1'b1) notch_held++;
      else notch_taken++;
    end
    notch_sel = code;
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
    int releases_ov = 0;
    int late_restarts_ov = 0;
    int both_faults = 0;
    int crossed_faults = 0;
    int below_left = 0;
    int above_left = 0;
    int bias_left = 0;
    int draw;
    logic last_reset_n;
    logic last_ov_n;

    phase = "random";
    power_up();
    last_reset_n = reset_n;
    last_ov_n = ov_n;
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      @(negedge clk);

      if (reset_n === 1'b1 && last_reset_n === 1'b0) releases++;
      if (ov_n === 1'b1 && last_ov_n === 1'b0) releases_ov++;
      last_reset_n = reset_n;
      last_ov_n = ov_n;

      // rail and bias
      draw = $unsigned($random(seed)) % 1000;
      if (below_left > 0) below_left--;
      else if (draw < 6) below_left = 1 + $unsigned($random(seed)) % 4;
      draw = $unsigned($random(seed)) % 1000;
      if (bias_left > 0) bias_left--;
      else if (draw < 2) bias_left = 1 + $unsigned($random(seed)) % 50;
      // overvoltage comparator, on a seed of its own
      draw = $unsigned($random(seed_ov)) % 1000;
      if (above_left > 0) above_left--;
      else if (draw < 6) above_left = 1 + $unsigned($random(seed_ov)) % 4;

      // now and then both comparators trip at one edge
      draw = $unsigned($random(seed_ov)) % 1000;
      if (draw < 2 && below_left == 0 && above_left == 0) begin
        below_left = 1 + $unsigned($random(seed_ov)) % 4;
        above_left = 1 + $unsigned($random(seed_ov)) % 4;
      end

      below = below_left > 0;
      above = above_left > 0;
      bias_ok = bias_left == 0;
      if ((below || !bias_ok) && model.clean_edges >= HOLD_CLOCKS - 4 &&
          model.clean_edges < HOLD_CLOCKS)
        late_restarts++;
      if ((above || !bias_ok) && model.clean_edges_ov >= HOLD_CLOCKS - 4 &&
          model.clean_edges_ov < HOLD_CLOCKS)
        late_restarts_ov++;
      if (bias_ok && below && above) both_faults++;
      if (bias_ok && (below && !above && model.clean_edges_ov > 0 ||
                      above && !below && model.clean_edges > 0))
        crossed_faults++;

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

        // most pulses carry a new notch_sel, set half a ns off their edges
        draw = $unsigned($random(seed)) % 1000;
        if (draw < 700) begin
          realtime delay;
          logic [1:0] code;
          delay = start_ns + 0.5 + $unsigned($random(seed)) % width_ns;
          code = 2'($random(seed));
          fork
            notch_move(delay, code);
          join_none
        end
      end

      // notch_sel also moves while the monitor runs, never on a por_n edge
      draw = $unsigned($random(seed)) % 1000;
      if (draw < 10) begin
        logic [1:0] code;
        code = 2'($random(seed));
        fork
          notch_move(30.5, code);
        join_none
      end
    end

    // a random run that never released or restarted proves little
    $display("INFO random: %0d releases, %0d por_n pulses, %0d restarts within 4 edges of release",
             releases, por_pulses, late_restarts);
    if (releases < 10) fail($sformatf("only %0d releases in the random run", releases));
    if (por_pulses < 5) fail($sformatf("only %0d por_n pulses in the random run", por_pulses));
    if (late_restarts < 3) fail($sformatf("only %0d late restarts in the random run", late_restarts));
    $display("INFO random: %0d ov_n releases, %0d ov_n restarts within 4 edges of release",
             releases_ov, late_restarts_ov);
    $display("INFO random: %0d edges with both comparators tripped, %0d with one %s",
             both_faults, crossed_faults, "while the other channel counted");
    if (releases_ov < 10) fail($sformatf("only %0d ov_n releases in the random run", releases_ov));
    if (late_restarts_ov < 3)
      fail($sformatf("only %0d late ov_n restarts in the random run", late_restarts_ov));
    if (both_faults < 20)
      fail($sformatf("only %0d edges with both comparators tripped", both_faults));
    if (crossed_faults < 100)
      fail($sformatf("only %0d edges with one comparator tripped while the other channel counted",
                     crossed_faults));
    $display("INFO random: %0d notch_sel moves held off, %0d taken while por_n was low", notch_held,
             notch_taken);
    if (notch_held < 100) fail($sformatf("only %0d notch_sel moves held off", notch_held));
    if (notch_taken < 10) fail($sformatf("only %0d notch_sel moves taken", notch_taken));
  endtask

  // Run every case
  initial begin
    $timeformat(-9, 1, " ns", 12);
    model = new(HOLD_CLOCKS, SYNC_STAGES);
    release_case();
    late_clear_case(1'b0);
    late_clear_case(1'b1);
    fault_at_63_case(1'b0);
    fault_at_63_case(1'b1);
    after_release_case();
    restart_sweep_case(1'b0);
    restart_sweep_case(1'b1);
    por_case();
    for (int flag = 0; flag < 2; flag++) begin
      clear_one_held_case(flag[0], 1'b0);
      clear_one_held_case(flag[0], 1'b1);
    end
    late_bias_case();
    foreach (offsets[index]) begin
      release_offset_case(1'b0, offsets[index]);
      release_offset_case(1'b1, offsets[index]);
    end
    for (int code = 0; code < 4; code++) notch_case(2'(code));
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
