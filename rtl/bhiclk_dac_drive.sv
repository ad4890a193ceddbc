// ------------------------------------------------------------------------------
// bhiclk_dac_drive.sv   Code, dither and band retimed into div4
// ------------------------------------------------------------------------------

module bhiclk_dac_drive #(
  parameter int BITS = 8
) (
  input  logic            clk,
  input  logic            rst_n,

  // From the ref domain, changing only on the falling edge of ref
  input  logic            ref_clk,
  input  logic [7:0]      code,
  input  logic [BITS-1:0] fraction,
  input  logic [2:0]      band_in,
  input  logic            run,

  output logic [7:0]      dac,
  output logic            dith,
  output logic [2:0]      band
);

  logic [2:0]      ref_sync;
  logic            strobe;
  logic [BITS-1:0] fraction_held;
  logic            run_held;
  logic [BITS-1:0] fraction_now;
  logic            run_now;
  logic [BITS-1:0] phase;
  logic [BITS:0]   sum;

  // ----------------------------------------------------------------------------
  // Strobe
  // ----------------------------------------------------------------------------
  // The ref-domain bus changes on the falling edge of ref. That fall is seen
  // here through two flops and the bus is taken on the third div4 edge after
  // it, 2 to 3 div4 periods later. This stays inside the 20 ns between
  // updates, 1.25 ns clear, down to div4 at 160 MHz (ring at 640 MHz).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) ref_sync <= '0;
    else        ref_sync <= {ref_sync[1:0], ref_clk};
  end

  assign strobe = ref_sync[2] && !ref_sync[1];

  // ----------------------------------------------------------------------------
  // Capture
  // ----------------------------------------------------------------------------
  // Code, band and the dither of the new fraction all change on the strobe
  // edge. A dither bit left over from the old fraction would add one LSB to
  // a carry (or take one from a borrow) until the modulator caught up.
  assign fraction_now = strobe ? fraction : fraction_held;
  assign run_now      = strobe ? run      : run_held;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dac           <= 8'd128;
      band          <= 3'd4;
      fraction_held <= '0;
      run_held      <= 1'b0;
    end else if (strobe) begin
      dac           <= code;
      band          <= band_in;
      fraction_held <= fraction;
      run_held      <= run;
    end
  end

  // ----------------------------------------------------------------------------
  // First-order modulator
  // ----------------------------------------------------------------------------
  assign sum = {1'b0, phase} + {1'b0, fraction_now};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= '0;
      dith  <= 1'b0;
    end else if (run_now) begin
      phase <= sum[BITS-1:0];
      dith  <= sum[BITS];
    end else begin
      phase <= '0;
      dith  <= 1'b0;
    end
  end

endmodule
