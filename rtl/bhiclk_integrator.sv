// ------------------------------------------------------------------------------
// bhiclk_integrator.sv   Integral accumulator with acquisition gear
// ------------------------------------------------------------------------------

module bhiclk_integrator (
  input  logic              clk,
  input  logic              rst_n,

  input  logic              track,
  input  logic              hold,
  input  logic signed [9:0] code16,
  input  logic              range_flag,

  input  logic [3:0]        ki_track,
  input  logic [3:0]        ki_acq,
  input  logic              acq_gear,

  input  logic [7:0]        load_code,
  input  logic [9:0]        load_fraction,
  input  logic [2:0]        load_band,

  output logic [21:0]       accumulator,
  output logic [2:0]        band,
  output logic              geared
);

  localparam int          CLEAN_CYCLES = 16;
  localparam logic [21:0] FULL_SCALE   = '1;

  logic [4:0]         clean_count;
  logic               was_tracking;
  logic               entering;
  logic               gear_now;
  logic [3:0]         ki;
  logic [3:0]         shift;
  logic signed [23:0] step;
  logic signed [23:0] sum;
  logic [21:0]        integrated;
  logic [4:0]         clean_next;

  // ----------------------------------------------------------------------------
  // Gain
  // ----------------------------------------------------------------------------
  // The accumulator holds 8 code bits and 14 fraction bits, and code16 is in
  // sixteenths of a TDC step, so KI = 10 moves one TDC step by 1/1024 LSB.
  assign entering = track && !was_tracking;
  assign gear_now = entering ? acq_gear : geared;
  assign ki       = gear_now ? ki_acq : ki_track;

  // KI above 10 would shift below the fraction LSB, so it is clamped to 10
  // rather than letting an arithmetic shift round every step towards -inf.
  assign shift = (ki > 4'd10) ? 4'd0 : 4'd10 - ki;
  assign step  = 24'(code16) <<< shift;

  // ----------------------------------------------------------------------------
  // Saturating update
  // ----------------------------------------------------------------------------
  assign sum = $signed({2'b00, accumulator}) + step;

  assign integrated = sum[23] ? '0 :
                      sum[22] ? FULL_SCALE :
                                sum[21:0];

  // ----------------------------------------------------------------------------
  // Gear release after flag-free cycles
  // ----------------------------------------------------------------------------
  always_comb begin
    if (range_flag)                           clean_next = '0;
    else if (entering)                        clean_next = 5'd1;
    else if (clean_count < 5'(CLEAN_CYCLES))  clean_next = clean_count + 5'd1;
    else                                      clean_next = clean_count;
  end

  // ----------------------------------------------------------------------------
  // State, updated on the falling edge of ref
  // ----------------------------------------------------------------------------
  // Bypass keeps loading the preset, so the first tracking edge integrates
  // from it. A return from hold keeps the held value.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator  <= {8'd128, 14'd8192};
      band         <= 3'd4;
      geared       <= 1'b0;
      clean_count  <= '0;
      was_tracking <= 1'b0;
    end else begin
      was_tracking <= track;
      if (track) begin
        accumulator <= integrated;
        clean_count <= clean_next;
        geared      <= gear_now && (clean_next != 5'(CLEAN_CYCLES));
      end else if (!hold) begin
        accumulator <= {load_code, load_fraction, 4'd0};
        band        <= load_band;
        geared      <= 1'b0;
        clean_count <= '0;
      end
    end
  end

endmodule
