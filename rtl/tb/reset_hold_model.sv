// Reset hold reference model

// Counts the clean rising edges since the last por_n, below or missing bias,
// without bound. Reset is released from the 64th clean edge on.
class reset_hold_model;
  int unsigned hold_clocks;
  longint clean_edges;

  function new(int unsigned hold_clocks = 64);
    this.hold_clocks = hold_clocks;
    clean_edges = 0;
  endfunction

  // por_n low
  function void clear();
    clean_edges = 0;
  endfunction

  // one rising clk edge
  function void clock(logic below, logic bias_ok);
    if (below === 1'b0 && bias_ok === 1'b1)
      clean_edges = clean_edges + 1;
    else
      clean_edges = 0;
  endfunction

  function logic reset_n();
    return clean_edges >= hold_clocks;
  endfunction
endclass
