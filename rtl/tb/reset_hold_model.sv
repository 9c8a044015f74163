// Reset hold reference model

// Counts each channel's clean rising edges since the synchroniser let go,
// without bound: an edge is clean for reset_n when below is low and for ov_n
// when above is low. por_n or bias_ok low clears both counts at once. The first
// two edges that see both high only pass the release through the synchroniser;
// each output is released from its 64th clean edge after them on. The buck
// rate follows notch_sel while por_n is low and keeps its last value while
// por_n is high.
class reset_hold_model;
  int unsigned hold_clocks;
  int unsigned sync_stages;
  int unsigned sync_edges;
  longint clean_edges;
  longint clean_edges_ov;
  int rate_khz = -1;

  function new(int unsigned hold_clocks = 64, int unsigned sync_stages = 2);
    this.hold_clocks = hold_clocks;
    this.sync_stages = sync_stages;
    clear();
  endfunction

  // por_n or bias_ok low
  function void clear();
    sync_edges = 0;
    clean_edges = 0;
    clean_edges_ov = 0;
  endfunction

  // one rising clk edge, with the inputs as they stand at it
  function void clock(logic por_n, logic bias_ok, logic below, logic above);
    if (por_n !== 1'b1 || bias_ok !== 1'b1) begin
      clear();
    end else if (sync_edges < sync_stages) begin
      sync_edges = sync_edges + 1;
    end else begin
      clean_edges = below === 1'b0 ? clean_edges + 1 : 0;
      clean_edges_ov = above === 1'b0 ? clean_edges_ov + 1 : 0;
    end
  endfunction

  function logic reset_n();
    return sync_edges >= sync_stages && clean_edges >= hold_clocks;
  endfunction

  function logic ov_n();
    return sync_edges >= sync_stages && clean_edges_ov >= hold_clocks;
  endfunction

  // Take notch_sel while por_n is low, an unknown code as an unknown rate
  function void capture(logic [1:0] notch_sel);
    case (notch_sel)
      2'b01: rate_khz = 500;
      2'b10: rate_khz = 2000;
      2'b00, 2'b11: rate_khz = 1000;
      default: rate_khz = -1;
    endcase
  endfunction

  function logic slow();
    return rate_khz < 0 ? 1'bx : rate_khz < 1000;
  endfunction

  function logic fast();
    return rate_khz < 0 ? 1'bx : rate_khz > 1000;
  endfunction
endclass
