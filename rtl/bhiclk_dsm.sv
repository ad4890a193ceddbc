// ------------------------------------------------------------------------------
// bhiclk_dsm.sv   First-order delta-sigma for the dither cell
// ------------------------------------------------------------------------------

module bhiclk_dsm #(
  parameter int BITS = 8
) (
  input  logic            clk,
  input  logic            rst_n,

  // From the ref domain, changing only on the falling edge of ref
  input  logic            ref_clk,
  input  logic [BITS-1:0] fraction,
  input  logic            run,

  output logic            dith
);

  logic [2:0]      ref_sync;
  logic            sample;
  logic [BITS-1:0] fraction_held;
  logic            run_held;
  logic [BITS-1:0] phase;
  logic [BITS:0]   sum;

  // ----------------------------------------------------------------------------
  // Fraction capture
  // ----------------------------------------------------------------------------
  // fraction and run change only on the falling edge of ref. The fall is seen
  // here through two flops, and the bus is taken on the third div4 edge after
  // it, 2 to 3 div4 periods later. That stays inside the 20 ns between
  // updates, 1.25 ns clear, down to div4 at 160 MHz (ring at 640 MHz).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) ref_sync <= '0;
    else        ref_sync <= {ref_sync[1:0], ref_clk};
  end

  assign sample = ref_sync[2] && !ref_sync[1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fraction_held <= '0;
      run_held      <= 1'b0;
    end else if (sample) begin
      fraction_held <= fraction;
      run_held      <= run;
    end
  end

  // ----------------------------------------------------------------------------
  // Modulator
  // ----------------------------------------------------------------------------
  assign sum = {1'b0, phase} + {1'b0, fraction_held};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= '0;
      dith  <= 1'b0;
    end else if (run_held) begin
      phase <= sum[BITS-1:0];
      dith  <= sum[BITS];
    end else begin
      phase <= '0;
      dith  <= 1'b0;
    end
  end

endmodule
