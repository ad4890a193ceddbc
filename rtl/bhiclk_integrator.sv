// ------------------------------------------------------------------------------
// bhiclk_integrator.sv   Integral accumulator with acquisition gear
// ------------------------------------------------------------------------------

module bhiclk_integrator (
  input  logic              clk,
  input  logic              rst_n,

  input  logic              track,
  input  logic              hold,
  input  logic signed [4:0] code,
  input  logic              range_flag,

  input  logic [3:0]        ki_track,
  input  logic [3:0]        ki_acq,
  input  logic              acq_gear,
  input  logic [7:0]        preset_code,
  input  logic [9:0]        preload,

  output logic [17:0]       accumulator,
  output logic              geared
);

  localparam int          CLEAN_CYCLES = 16;
  localparam logic [17:0] FULL_SCALE   = '1;

  logic [4:0]         clean_count;
  logic               was_tracking;
  logic               entering;
  logic               gear_now;
  logic [3:0]         ki;
  logic [3:0]         shift;
  logic signed [19:0] step;
  logic signed [19:0] sum;
  logic [17:0]        integrated;
  logic [4:0]         clean_next;

  // ----------------------------------------------------------------------------
  // Gain
  // ----------------------------------------------------------------------------
  assign entering = track && !was_tracking;
  assign gear_now = entering ? acq_gear : geared;
  assign ki       = gear_now ? ki_acq : ki_track;

  // KI above 10 would shift below the fraction LSB, so it is clamped to 10
  // rather than letting an arithmetic shift round every step towards -inf.
  assign shift = (ki > 4'd10) ? 4'd0 : 4'd10 - ki;
  assign step  = 20'(code) <<< shift;

  // ----------------------------------------------------------------------------
  // Saturating update
  // ----------------------------------------------------------------------------
  assign sum = $signed({2'b00, accumulator}) + step;

  assign integrated = sum[19] ? '0 :
                      sum[18] ? FULL_SCALE :
                                sum[17:0];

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
  // Bypass keeps loading {PRESET code, PRELOAD}, so the first tracking edge
  // integrates from the preset. A return from hold keeps the held value.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator  <= {8'd128, 10'd512};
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
        accumulator <= {preset_code, preload};
        geared      <= 1'b0;
        clean_count <= '0;
      end
    end
  end

endmodule
