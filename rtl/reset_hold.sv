// Reset hold state machine

`timescale 1ns / 1ps

module reset_hold (
    input  logic       clk,
    input  logic       por_n,
    input  logic       below,
    input  logic       bias_ok,
    input  logic [1:0] notch_sel,
    output logic       reset_n,
    output logic       hold,
    output logic       slow,
    output logic       fast
);

  localparam int unsigned HOLD_CLOCKS = 64;

  logic       clear_n;
  logic [1:0] sync;
  logic       run_n;
  logic [6:0] count;
  logic [1:0] notch;

  // por_n and bias_ok have no relation to clk. Either one low clears the
  // synchroniser at once, and its release reaches the counter through two
  // flip-flops, so a release near a rising edge cannot split the count.
  assign clear_n = por_n & bias_ok;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};
  end

  assign run_n = sync[1];

  // Assert on any edge that sees the rail low; release on the 64th
  // consecutive edge that samples below low once the synchroniser is out.
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      hold  <= 1'b1;
      count <= '0;
    end else if (below) begin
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

  assign reset_n = ~hold;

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
