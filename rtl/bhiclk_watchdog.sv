// ------------------------------------------------------------------------------
// bhiclk_watchdog.sv   Reference watchdog on fb_clk
// ------------------------------------------------------------------------------

module bhiclk_watchdog (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic clear,

  input  logic fb_clk,
  input  logic fb_rst_n,

  output logic ref_lost
);

  localparam int MISSING = 4;

  logic [1:0]      ref_gray;
  logic            clear_toggle;
  logic [2:0][1:0] ref_sync;
  logic [2:0]      clear_sync;
  logic [2:0]      missing_count;
  logic            ref_seen;
  logic            clear_seen;

  // ----------------------------------------------------------------------------
  // Reference side
  // ----------------------------------------------------------------------------
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ref_gray     <= 2'b00;
      clear_toggle <= 1'b0;
    end else begin
      ref_gray <= {ref_gray[0], !ref_gray[1]};
      if (clear) clear_toggle <= !clear_toggle;
    end
  end

  // ----------------------------------------------------------------------------
  // Feedback side
  // ----------------------------------------------------------------------------
  // Each ref edge steps a two-bit Gray count, and any change seen through the
  // synchronizer restarts the count. Two ref edges inside one fb cycle still
  // show as a change, which a single toggle would hide. The fourth fb cycle without one sets ref_lost, which
  // stays set until a clear arrives, because the ref domain that would
  // otherwise report it has stopped.
  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      ref_sync   <= '0;
      clear_sync <= '0;
    end else begin
      ref_sync   <= {ref_sync[1:0], ref_gray};
      clear_sync <= {clear_sync[1:0], clear_toggle};
    end
  end

  assign ref_seen   = ref_sync[2] != ref_sync[1];
  assign clear_seen = clear_sync[2] ^ clear_sync[1];

  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      missing_count <= '0;
      ref_lost      <= 1'b0;
    end else begin
      if (ref_seen)                            missing_count <= '0;
      else if (missing_count < 3'(MISSING))    missing_count <= missing_count + 3'd1;

      if (clear_seen)                                            ref_lost <= 1'b0;
      else if (!ref_seen && missing_count == 3'(MISSING - 1))    ref_lost <= 1'b1;
    end
  end

endmodule
