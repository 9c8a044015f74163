// Reset hold state machine of both channels

`timescale 1ns / 1ps

// One channel's hold counter: assert on any edge that sees its fault; release on
// the 64th consecutive edge without it once the shared synchroniser is out.
module hold_count #(
    parameter int unsigned HOLD_CLOCKS = 64
) (
    input  logic clk,
    input  logic run_n,
    input  logic fault,
    output logic hold
);

  logic [6:0] count;

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      hold  <= 1'b1;
      count <= '0;
    end else if (fault) begin
      hold  <= 1'b1;
      count <= '0;
    end else if (hold) begin
      if (count == 7'(HOLD_CLOCKS - 1)) begin
        hold  <= 1'b0;
        count <= '0;
      end else begin
        count <= count + 7'd1;
      end
    end
  end

endmodule

module reset_hold (
    input  logic       clk,
    input  logic       por_n,
    input  logic       below,
    input  logic       above,
    input  logic       bias_ok,
    input  logic [1:0] notch_sel,
    output logic       reset_n,
    output logic       hold,
    output logic       ov_n,
    output logic       hold_ov,
    output logic       slow,
    output logic       fast
);

  logic       clear_n;
  logic [1:0] sync;
  logic       run_n;
  logic [1:0] notch;

  // por_n and bias_ok have no relation to clk. Either one low clears the
  // synchroniser at once, and its release reaches both counters through two
  // flip-flops, so a release near a rising edge cannot split a count.
  assign clear_n = por_n & bias_ok;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};
  end

  assign run_n = sync[1];

  // undervoltage channel: below is the rail under its trip (or release) point
  hold_count u_under (
      .clk  (clk),
      .run_n(run_n),
      .fault(below),
      .hold (hold)
  );

  // overvoltage channel: above is the rail over its trip (or release) point
  hold_count u_over (
      .clk  (clk),
      .run_n(run_n),
      .fault(above),
      .hold (hold_ov)
  );

  assign reset_n = ~hold;
  assign ov_n    = ~hold_ov;

  // The notch code is captured by a latch open while por_n is low, so it
  // needs no clock at power-up and a later change waits for the next por_n.
  // bias_ok is left out on purpose: a bias dropout must keep the buck rate.
  always_latch begin
    if (!por_n) notch <= notch_sel;
  end

  // Decode the buck rate, 00 and 11 both 1 MHz
  assign slow = notch == 2'b01;
  assign fast = notch == 2'b10;

endmodule
