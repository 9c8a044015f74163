// Reset hold state machine

`timescale 1ns / 1ps

module reset_hold (
    input  logic clk,
    input  logic por_n,
    input  logic below,
    input  logic bias_ok,
    output logic reset_n,
    output logic hold
);

  localparam int unsigned HOLD_CLOCKS = 64;

  logic [6:0] count;

  // Assert on any edge that sees the rail low or the bias not ready; release
  // on the 64th consecutive edge that samples below low with the bias up.
  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      hold  <= 1'b1;
      count <= '0;
    end else if (below || !bias_ok) begin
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

endmodule
