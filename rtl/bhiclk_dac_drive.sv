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
  logic            strobe_delayed;
  logic            strobe_copy;
  logic [7:0]      code_sample;
  logic [2:0]      band_sample;
  logic [BITS-1:0] fraction_sample;
  logic            run_sample;
  logic [7:0]      code_held;
  logic [2:0]      band_held;
  logic [BITS-1:0] fraction_held;
  logic            run_held;
  logic [7:0]      code_in_use;
  logic [2:0]      band_in_use;
  logic [BITS-1:0] fraction_in_use;
  logic            run_in_use;
  logic [BITS-1:0] phase;
  logic [BITS-1:0] half_sum;
  logic [BITS-1:1] carry;
  logic [BITS-1:0] carry_up;
  logic [BITS-1:0] carry_in;

  // ----------------------------------------------------------------------------
  // Strobe
  // ----------------------------------------------------------------------------
  // The ref-domain bus changes on the falling edge of ref. That fall is seen
  // here through two flops, and the bus sampled on the third div4 edge after
  // it, 2 to 3 div4 periods later, is the one kept. This stays inside the
  // 20 ns between updates, 1.25 ns clear, down to div4 at 160 MHz (ring at
  // 640 MHz).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_sync       <= '0;
      strobe_delayed <= 1'b0;
    end else begin
      ref_sync       <= {ref_sync[1:0], ref_clk};
      strobe_delayed <= strobe;
    end
  end

  assign strobe = ref_sync[2] && !ref_sync[1];

  // ----------------------------------------------------------------------------
  // Sample, hold and update
  // ----------------------------------------------------------------------------
  // The bus is sampled on every div4 edge and the sample taken on the strobe
  // is held on the next edge, so the hold enable comes straight from a flop.
  // Its gate and fanout did not fit the div4 period at the slow corner.
  // A second copy of the delayed strobe, without a reset so that synthesis
  // keeps it apart, takes the fraction and run. An unknown enable holds in
  // simulation, and the copy is known from the first div4 edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_sample     <= 8'd128;
      band_sample     <= 3'd4;
      fraction_sample <= '0;
      run_sample      <= 1'b0;
    end else begin
      code_sample     <= code;
      band_sample     <= band_in;
      fraction_sample <= fraction;
      run_sample      <= run;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_held     <= 8'd128;
      band_held     <= 3'd4;
      fraction_held <= '0;
      run_held      <= 1'b0;
    end else begin
      if (strobe_delayed) begin
        code_held <= code_sample;
        band_held <= band_sample;
      end
      if (strobe_copy) begin
        fraction_held <= fraction_sample;
        run_held      <= run_sample;
      end
    end
  end

  always_ff @(posedge clk)
    strobe_copy <= strobe;

  // The held bus passes one more flop on its way out and reaches the outputs
  // two div4 edges after it is held, which is also the first edge on which
  // the modulator adds the new fraction. Code, band and dither therefore
  // change together, and no flop after the hold needs an enable. The output
  // flops reset to zero, because a set flop is 0.5 ns slower at the slow
  // corner, and take the held reset values within three div4 edges. The
  // bias is off while rst_n is low.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_in_use     <= 8'd128;
      band_in_use     <= 3'd4;
      fraction_in_use <= '0;
      run_in_use      <= 1'b0;
      dac             <= '0;
      band            <= '0;
    end else begin
      code_in_use     <= code_held;
      band_in_use     <= band_held;
      fraction_in_use <= fraction_held;
      run_in_use      <= run_held;
      dac             <= code_in_use;
      band            <= band_in_use;
    end
  end

  // ----------------------------------------------------------------------------
  // First-order modulator, carry-save
  // ----------------------------------------------------------------------------
  // Each bit keeps its carry into the next bit for one cycle, so no carry
  // ripples and div4 can reach 470 MHz at the slow corner. With a steady
  // fraction the carry out is the dither of a plain accumulator, seven cycles
  // late. A new fraction reaches the top bit at once, and the charge of the
  // old one still in the carries follows within seven cycles.
  //
  // Each carry is also kept as a half sum, the carry XOR the fraction bit of
  // the next update, so a phase bit needs one XOR a cycle and the longest
  // path is one majority gate and one XOR. A stopped modulator is not
  // cleared, because a gate in every bit would not fit the div4 period at
  // the slow corner. Only its carry out is gated, so dith is low at once,
  // and it restarts from the phase it had.
  assign carry_up = (phase & fraction_in_use) | (carry_in & (phase | fraction_in_use));
  assign carry_in = {carry, 1'b0};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase    <= '0;
      carry    <= '0;
      half_sum <= '0;
      dith     <= 1'b0;
    end else begin
      phase    <= phase ^ half_sum;
      carry    <= carry_up[BITS-2:0];
      half_sum <= fraction_held ^ {carry_up[BITS-2:0], 1'b0};
      dith     <= run_in_use & carry_up[BITS-1];
    end
  end

endmodule
