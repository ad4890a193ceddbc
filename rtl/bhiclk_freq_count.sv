// ------------------------------------------------------------------------------
// bhiclk_freq_count.sv   Gray counter on div8, read from ref
// ------------------------------------------------------------------------------

module bhiclk_freq_count (
  input  logic        div8_clk,
  input  logic        div8_rst_n,

  input  logic        ref_clk,
  input  logic        ref_rst_n,

  output logic [11:0] count
);

  logic [11:0] binary;
  logic [11:0] binary_next;
  logic [11:0] gray;
  logic [11:0] gray_meta;
  logic [11:0] gray_sync;

  // ----------------------------------------------------------------------------
  // Counter on div8
  // ----------------------------------------------------------------------------
  // The Gray code is registered, so exactly one bit moves on each div8 edge
  // and the ref side reads either the old or the new count. It is taken from
  // the registered binary count, one edge behind it, to keep the increment
  // alone in the cycle.
  assign binary_next = binary + 12'd1;

  always_ff @(posedge div8_clk or negedge div8_rst_n) begin
    if (!div8_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary ^ (binary >> 1);
    end
  end

  // ----------------------------------------------------------------------------
  // Two-flop synchronizer on the falling edge of ref
  // ----------------------------------------------------------------------------
  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end
  end

  always_comb
    for (int i = 0; i < 12; i++) count[i] = ^(gray_sync >> i);

endmodule
