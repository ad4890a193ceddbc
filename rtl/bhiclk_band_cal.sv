// ------------------------------------------------------------------------------
// bhiclk_band_cal.sv   Start-up sequencer, band calibration and hops
// ------------------------------------------------------------------------------

module bhiclk_band_cal (
  input  logic              clk,
  input  logic              rst_n,

  // Commands
  input  logic              start,
  input  logic              hop_enable,
  input  logic              tracking,

  // Loop state
  input  logic [21:0]       accumulator,
  input  logic [2:0]        band,
  input  logic              lock,
  input  logic              range_flag,
  input  logic signed [9:0] code16,
  input  logic              trim_done,
  input  logic [11:0]       count,

  // Calibration values
  input  logic [9:0]        k,
  input  logic [7:0]        hop_low,
  input  logic [7:0]        hop_high,
  input  logic [13:0]       nominal_up,
  input  logic [13:0]       nominal_down,
  input  logic [7:0]        hop_tc,

  // Ratio table and usable bands
  input  logic              ratio_write,
  input  logic [3:0]        ratio_select,
  input  logic              bands_write,
  input  logic [15:0]       write_data,
  output logic [13:0]       ratio_read,
  output logic [7:0]        usable,

  // Loop control
  output logic              active,
  output logic              trim,
  output logic              track,
  output logic              load,
  output logic [21:0]       load_value,
  output logic [2:0]        load_band,
  output logic              load_gear,
  output logic              hop_gear,
  output logic              done,
  output logic              cal_done,
  output logic              cal_fail,
  output logic [3:0]        state,
  output logic [11:0]       last_count
);

  // ----------------------------------------------------------------------------
  // Constants
  // ----------------------------------------------------------------------------
  localparam logic [3:0] IDLE         = 4'd0;
  localparam logic [3:0] BIAS         = 4'd1;
  localparam logic [3:0] TRIM         = 4'd2;
  localparam logic [3:0] SEARCH       = 4'd3;
  localparam logic [3:0] COUNT        = 4'd4;
  localparam logic [3:0] ACQUIRE      = 4'd5;
  localparam logic [3:0] RATIO        = 4'd6;
  localparam logic [3:0] RATIO_BACK   = 4'd7;
  localparam logic [3:0] MEASURE      = 4'd8;
  localparam logic [3:0] RETURN       = 4'd9;
  localparam logic [3:0] DONE         = 4'd10;
  localparam logic [3:0] FAIL         = 4'd11;
  localparam logic [3:0] LAND         = 4'd12;

  localparam logic [1:0] PHASE_FIRST   = 2'd0;
  localparam logic [1:0] PHASE_MEASURE = 2'd1;
  localparam logic [1:0] PHASE_RETURN  = 2'd2;

  // Bias settling 1.3 us, band settling before a count, count window, and
  // the div8 count over that window at 800 MHz times the square root of the
  // largest band step (1.12), so that the band found puts 800 MHz nearest
  // the window centre
  localparam int          BIAS_CYCLES    = 64;
  localparam int          SETTLE_CYCLES  = 4;
  localparam int          COUNT_CYCLES   = 32;
  localparam logic [11:0] COUNT_TARGET   = 12'd68;
  localparam int          ACQUIRE_LIMIT  = 1023;
  localparam int          STUCK_CYCLES   = 32;
  localparam int          HOLDOFF_CYCLES = 16;
  localparam int          REFINE_CYCLES  = 128;

  localparam logic [13:0] RATIO_UP_RESET   = 14'd3476;
  localparam logic [13:0] RATIO_DOWN_RESET = 14'd4827;
  localparam logic [11:0] REFERENCE_RESET  = {8'd129, 4'd0};

  // ----------------------------------------------------------------------------
  // Ratio table
  // ----------------------------------------------------------------------------
  // Pair p joins band p and band p + 1, the faster one. ratio_up[p] takes a
  // code from band p to band p + 1 and ratio_down[p] takes it back.
  // reference_up[p] is the band p code at which ratio_up[p] was measured, and
  // reference_down[p] the band p + 1 code of ratio_down[p].
  logic [6:0][13:0] ratio_up;
  logic [6:0][13:0] ratio_down;
  logic [6:0][11:0] reference_up;
  logic [6:0][11:0] reference_down;

  logic [2:0] select_pair;

  assign select_pair = ratio_select[2:0];
  assign ratio_read  = (select_pair == 3'd7) ? '0 :
                       ratio_select[3]       ? ratio_down[select_pair] :
                                               ratio_up[select_pair];

  // ----------------------------------------------------------------------------
  // Divider
  // ----------------------------------------------------------------------------
  logic        divide_start;
  logic [24:0] divide_numerator;
  logic [24:0] divide_denominator;
  logic        divide_busy;
  logic [13:0] quotient;

  bhiclk_divide divide (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (divide_start),
    .numerator   (divide_numerator),
    .denominator (divide_denominator),
    .busy        (divide_busy),
    .quotient    (quotient)
  );

  // ----------------------------------------------------------------------------
  // Landing
  // ----------------------------------------------------------------------------
  // One unit serves the preload of a neighbour band in calibration and the
  // landing of a hop while tracking. The preload is taken at the calibration
  // temperature, so it has no temperature term.
  logic        landing_start;
  logic [21:0] landing_value;
  logic [13:0] landing_ratio;
  logic [11:0] landing_reference;
  logic [7:0]  landing_tc;
  logic        landing_down;
  logic        landing_busy;
  logic [21:0] landed;

  bhiclk_landing landing (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (landing_start),
    .k         (k),
    .value     (landing_value),
    .ratio     (landing_ratio),
    .tc        (landing_tc),
    .reference (landing_reference),
    .down      (landing_down),
    .busy      (landing_busy),
    .landed    (landed)
  );

  // ----------------------------------------------------------------------------
  // Sequencer state
  // ----------------------------------------------------------------------------
  logic [1:0]  phase;
  logic [10:0] timer;
  logic [5:0]  stuck_count;
  logic [2:0]  search_bit;
  logic [2:0]  search_result;
  logic [11:0] count_start;
  logic [2:0]  base_band;
  logic [21:0] base_value;
  logic [2:0]  previous_band;
  logic [21:0] previous_value;
  logic [2:0]  target_band;
  logic [21:0] target_value;
  logic        going_down;
  logic        moved_up;
  logic        moved_down;

  // Hops while tracking
  logic [4:0]  holdoff;
  logic [7:0]  refine_timer;
  logic        refining;
  logic [2:0]  hop_pair;
  logic        hop_down;
  logic [21:0] hop_from;
  logic        hop_pending;

  logic [7:0]  code;
  logic [7:0]  centre;
  logic [11:0] counted;
  logic        stuck_high;
  logic        stuck_low;

  assign code       = accumulator[21:14];
  assign centre     = 8'((9'(hop_low) + 9'(hop_high)) >> 1);
  assign counted    = count - count_start;
  assign stuck_high = range_flag && (code == 8'd255) && (code16 > 0);
  assign stuck_low  = range_flag && (code == 8'd0)   && (code16 < 0);

  assign active = !(state == IDLE || state == DONE || state == FAIL);

  // The slew gear stays on until the ratio is refined, so a landing error
  // that leaves the TDC range is slewed out, not integrated at KI.
  assign hop_gear = (refine_timer != '0);

  logic [2:0]  band_below;
  logic [11:0] reference_low;
  logic [11:0] reference_high;

  assign band_below = band - 3'd1;

  // A ratio written through the port is taken as the ratio at the code where
  // its hop starts.
  assign reference_low  = {hop_low, 4'd0};
  assign reference_high = (hop_high == 8'hFF) ? 12'hFFF : {hop_high + 8'd1, 4'd0};

  // ----------------------------------------------------------------------------
  // Sequencer, on the falling edge of ref with the accumulator
  // ----------------------------------------------------------------------------
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state              <= IDLE;
      phase              <= PHASE_FIRST;
      timer              <= '0;
      stuck_count        <= '0;
      search_bit         <= '0;
      search_result      <= '0;
      count_start        <= '0;
      last_count         <= '0;
      base_band          <= '0;
      base_value         <= '0;
      previous_band      <= '0;
      previous_value     <= '0;
      target_band        <= '0;
      target_value       <= '0;
      going_down         <= 1'b0;
      moved_up           <= 1'b0;
      moved_down         <= 1'b0;
      holdoff            <= '0;
      refine_timer       <= '0;
      refining           <= 1'b0;
      hop_pair           <= '0;
      hop_down           <= 1'b0;
      hop_from           <= '0;
      hop_pending        <= 1'b0;
      landing_start      <= 1'b0;
      landing_value      <= '0;
      landing_ratio      <= '0;
      landing_reference  <= '0;
      landing_tc         <= '0;
      landing_down       <= 1'b0;
      usable             <= '0;
      ratio_up           <= {7{RATIO_UP_RESET}};
      ratio_down         <= {7{RATIO_DOWN_RESET}};
      reference_up       <= {7{REFERENCE_RESET}};
      reference_down     <= {7{REFERENCE_RESET}};
      divide_start       <= 1'b0;
      divide_numerator   <= '0;
      divide_denominator <= '0;
      trim               <= 1'b0;
      track              <= 1'b0;
      load               <= 1'b0;
      load_value         <= '0;
      load_band          <= '0;
      load_gear          <= 1'b0;
      done               <= 1'b0;
      cal_done           <= 1'b0;
      cal_fail           <= 1'b0;
    end else begin
      divide_start  <= 1'b0;
      landing_start <= 1'b0;
      load          <= 1'b0;
      done          <= 1'b0;

      // Register port
      if (ratio_write && ratio_select[2:0] != 3'd7) begin
        if (ratio_select[3]) begin
          ratio_down[ratio_select[2:0]]     <= write_data[13:0];
          reference_down[ratio_select[2:0]] <= reference_low;
        end else begin
          ratio_up[ratio_select[2:0]]       <= write_data[13:0];
          reference_up[ratio_select[2:0]]   <= reference_high;
        end
      end
      if (bands_write) usable <= write_data[7:0];

      case (state)
        // ------------------------------------------------------------------
        // Reset, bias settling and offset trim, loop open
        // ------------------------------------------------------------------
        IDLE, DONE, FAIL: begin
          track <= 1'b0;
          trim  <= 1'b0;
          if (start) begin
            state      <= BIAS;
            timer      <= '0;
            cal_done   <= 1'b0;
            cal_fail   <= 1'b0;
            usable     <= '0;
            ratio_up       <= {7{nominal_up}};
            ratio_down     <= {7{nominal_down}};
            reference_up   <= {7{REFERENCE_RESET}};
            reference_down <= {7{REFERENCE_RESET}};
            refining   <= 1'b0;
            hop_pending <= 1'b0;
          end
        end

        BIAS: begin
          load       <= 1'b1;
          load_band  <= 3'd4;
          load_value <= {centre, 14'd0};
          load_gear  <= 1'b0;
          timer      <= timer + 11'd1;
          if (timer == 11'(BIAS_CYCLES - 1)) begin
            state <= TRIM;
            trim  <= 1'b1;
          end
        end

        TRIM: begin
          load <= 1'b1;
          if (trim_done) begin
            trim          <= 1'b0;
            state         <= SEARCH;
            search_bit    <= 3'b100;
            search_result <= 3'b000;
            timer         <= '0;
          end
        end

        // ------------------------------------------------------------------
        // Binary search on band at the window centre
        // ------------------------------------------------------------------
        SEARCH: begin
          load       <= 1'b1;
          load_band  <= search_result | search_bit;
          load_value <= {centre, 14'd0};
          timer      <= timer + 11'd1;
          if (timer == 11'(SETTLE_CYCLES)) begin
            state       <= COUNT;
            timer       <= '0;
            count_start <= count;
          end
        end

        COUNT: begin
          load  <= 1'b1;
          timer <= timer + 11'd1;
          if (timer == 11'(COUNT_CYCLES - 1)) begin
            last_count <= counted;
            timer      <= '0;
            // A slow band keeps the bit, towards less capacitance, so the
            // search ends in the fastest band still below the target
            if (counted < COUNT_TARGET) search_result <= search_result | search_bit;
            if (search_bit == 3'b001) begin
              state       <= ACQUIRE;
              phase       <= PHASE_FIRST;
              moved_up    <= 1'b0;
              moved_down  <= 1'b0;
              stuck_count <= '0;
              target_band <= (counted < COUNT_TARGET) ? (search_result | search_bit) : search_result;
              load_band   <= (counted < COUNT_TARGET) ? (search_result | search_bit) : search_result;
              load_value  <= {centre, 14'd0};
              load_gear   <= 1'b1;
              track       <= 1'b1;
            end else begin
              state      <= SEARCH;
              search_bit <= search_bit >> 1;
            end
          end
        end

        // ------------------------------------------------------------------
        // Geared acquisition or relock in target_band
        // ------------------------------------------------------------------
        ACQUIRE: begin
          timer <= timer + 11'd1;
          if (stuck_high || stuck_low) stuck_count <= stuck_count + 6'd1;
          else                         stuck_count <= '0;

          if (lock && timer > 11'd1) begin
            timer <= '0;
            case (phase)
              PHASE_FIRST: begin
                usable[target_band] <= 1'b1;
                base_band           <= target_band;
                base_value          <= accumulator;
                previous_band       <= target_band;
                previous_value      <= accumulator;
                going_down          <= 1'b0;
                state               <= MEASURE;
              end
              PHASE_MEASURE: begin
                usable[target_band] <= 1'b1;
                target_value        <= accumulator;
                divide_start        <= 1'b1;
                divide_numerator    <= {1'b0, k, 14'd0} + {3'b000, accumulator};
                divide_denominator  <= {1'b0, k, 14'd0} + {3'b000, previous_value};
                state               <= RATIO;
              end
              default: begin
                state    <= DONE;
                track    <= 1'b0;
                cal_done <= 1'b1;
                done     <= 1'b1;
              end
            endcase
          end else if (stuck_count == 6'(STUCK_CYCLES) || timer == 11'(ACQUIRE_LIMIT)) begin
            timer       <= '0;
            stuck_count <= '0;
            case (phase)
              // Too slow at full code moves to the faster band above, too
              // fast at zero to the slower one below, never back the way
              // it came
              PHASE_FIRST: begin
                if (stuck_high && target_band != 3'd7 && !moved_down) begin
                  moved_up    <= 1'b1;
                  target_band <= target_band + 3'd1;
                  load        <= 1'b1;
                  load_band   <= target_band + 3'd1;
                  load_value  <= {centre, 14'd0};
                  load_gear   <= 1'b1;
                end else if (stuck_low && target_band != 3'd0 && !moved_up) begin
                  moved_down  <= 1'b1;
                  target_band <= target_band - 3'd1;
                  load        <= 1'b1;
                  load_band   <= target_band - 3'd1;
                  load_value  <= {centre, 14'd0};
                  load_gear   <= 1'b1;
                end else begin
                  state    <= FAIL;
                  track    <= 1'b0;
                  cal_fail <= 1'b1;
                end
              end
              PHASE_MEASURE: begin
                usable[target_band] <= 1'b0;
                if (!going_down) begin
                  going_down     <= 1'b1;
                  previous_band  <= base_band;
                  previous_value <= base_value;
                  state          <= MEASURE;
                end else begin
                  state <= RETURN;
                end
              end
              default: begin
                state    <= FAIL;
                track    <= 1'b0;
                cal_fail <= 1'b1;
              end
            endcase
          end
        end

        // ------------------------------------------------------------------
        // Ratio of the pair just measured, both ways
        // ------------------------------------------------------------------
        RATIO: begin
          if (!divide_start && !divide_busy) begin
            if (going_down) begin
              ratio_down[target_band]     <= quotient;
              reference_down[target_band] <= previous_value[21:10];
            end else begin
              ratio_up[previous_band]     <= quotient;
              reference_up[previous_band] <= previous_value[21:10];
            end
            divide_start       <= 1'b1;
            divide_numerator   <= {1'b0, k, 14'd0} + {3'b000, previous_value};
            divide_denominator <= {1'b0, k, 14'd0} + {3'b000, target_value};
            state              <= RATIO_BACK;
          end
        end

        RATIO_BACK: begin
          if (!divide_start && !divide_busy) begin
            if (going_down) begin
              ratio_up[target_band]         <= quotient;
              reference_up[target_band]     <= target_value[21:10];
            end else begin
              ratio_down[previous_band]     <= quotient;
              reference_down[previous_band] <= target_value[21:10];
            end
            previous_band  <= target_band;
            previous_value <= target_value;
            state          <= MEASURE;
          end
        end

        // ------------------------------------------------------------------
        // Next neighbour, preloaded from the nominal ratio
        // ------------------------------------------------------------------
        MEASURE: begin
          if (!going_down && previous_band == 3'd7) begin
            going_down     <= 1'b1;
            previous_band  <= base_band;
            previous_value <= base_value;
          end else if (going_down && previous_band == 3'd0) begin
            state <= RETURN;
          end else begin
            state             <= LAND;
            landing_start     <= 1'b1;
            landing_value     <= previous_value;
            landing_ratio     <= going_down ? nominal_down : nominal_up;
            landing_reference <= REFERENCE_RESET;
            landing_tc        <= 8'd0;
            landing_down      <= going_down;
          end
        end

        LAND: begin
          if (!landing_start && !landing_busy) begin
            state       <= ACQUIRE;
            phase       <= PHASE_MEASURE;
            timer       <= '0;
            stuck_count <= '0;
            target_band <= going_down ? previous_band - 3'd1 : previous_band + 3'd1;
            load        <= 1'b1;
            load_band   <= going_down ? previous_band - 3'd1 : previous_band + 3'd1;
            load_value  <= landed;
            load_gear   <= 1'b1;
          end
        end

        RETURN: begin
          state       <= ACQUIRE;
          phase       <= PHASE_RETURN;
          timer       <= '0;
          stuck_count <= '0;
          target_band <= base_band;
          load        <= 1'b1;
          load_band   <= base_band;
          load_value  <= base_value;
          load_gear   <= 1'b1;
        end

        default: state <= IDLE;
      endcase

      // ------------------------------------------------------------------
      // Hops and ratio refinement while tracking
      // ------------------------------------------------------------------
      if (!active && !start) begin
        if (holdoff != '0) holdoff <= holdoff - 5'd1;

        // Below the window the ring is too fast for its band, so the code
        // moves to the slower band below, and above the window to the band
        // above. An end band or an unusable neighbour keeps the band and
        // lets the code saturate. The landing takes a few cycles, and the
        // hop then applies it to the code as it was when the window was
        // left, dropping what the old band integrated meanwhile.
        if (hop_pending) begin
          if (!tracking) begin
            hop_pending <= 1'b0;
          end else if (!landing_start && !landing_busy) begin
            hop_pending  <= 1'b0;
            load         <= 1'b1;
            load_band    <= hop_down ? hop_pair : hop_pair + 3'd1;
            load_value   <= landed;
            load_gear    <= 1'b1;
            holdoff      <= 5'(HOLDOFF_CYCLES);
            refine_timer <= 8'(REFINE_CYCLES);
            refining     <= 1'b0;
          end
        end else if (tracking && hop_enable && holdoff == '0 && code < hop_low &&
                     band != 3'd0 && usable[band_below]) begin
          hop_pending       <= 1'b1;
          landing_start     <= 1'b1;
          landing_value     <= accumulator;
          landing_ratio     <= ratio_down[band_below];
          landing_reference <= reference_down[band_below];
          landing_tc        <= hop_tc;
          landing_down      <= 1'b1;
          hop_pair          <= band_below;
          hop_down          <= 1'b1;
          hop_from          <= accumulator;
        end else if (tracking && hop_enable && holdoff == '0 && code > hop_high &&
                     band != 3'd7 && usable[band + 3'd1]) begin
          hop_pending       <= 1'b1;
          landing_start     <= 1'b1;
          landing_value     <= accumulator;
          landing_ratio     <= ratio_up[band];
          landing_reference <= reference_up[band];
          landing_tc        <= hop_tc;
          landing_down      <= 1'b0;
          hop_pair          <= band;
          hop_down          <= 1'b0;
          hop_from          <= accumulator;
        end else if (!tracking) begin
          refine_timer <= '0;
          refining     <= 1'b0;
        end else if (refine_timer == 8'd1) begin
          refine_timer       <= '0;
          refining           <= 1'b1;
          divide_start       <= 1'b1;
          divide_numerator   <= {1'b0, k, 14'd0} + {3'b000, accumulator};
          divide_denominator <= {1'b0, k, 14'd0} + {3'b000, hop_from};
        end else if (refine_timer != '0) begin
          refine_timer <= refine_timer - 8'd1;
        end else if (refining && !divide_start && !divide_busy) begin
          refining <= 1'b0;
          if (hop_down) begin
            ratio_down[hop_pair]     <= quotient;
            reference_down[hop_pair] <= hop_from[21:10];
          end else begin
            ratio_up[hop_pair]       <= quotient;
            reference_up[hop_pair]   <= hop_from[21:10];
          end
        end
      end
    end
  end

endmodule
