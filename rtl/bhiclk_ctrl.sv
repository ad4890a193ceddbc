// ------------------------------------------------------------------------------
// bhiclk_ctrl.sv   Control logic of the hybrid PLL
// ------------------------------------------------------------------------------

module bhiclk_ctrl (
  input  logic        ref_clk,
  input  logic        fb_clk,
  input  logic        div4_clk,
  input  logic        div8_clk,
  input  logic        rst_n,

  input  logic [15:0] tdc_t,
  input  logic        tdc_early,
  input  logic        tdc_late,

  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,

  output logic [7:0]  dac,
  output logic        dith,
  output logic [2:0]  band,
  output logic        tdc_trim,
  output logic        pfd_en,
  output logic        bias_en,

  output logic        lock,
  output logic        lol,
  output logic        cal_done,
  output logic        cal_fail,
  output logic [15:0] reg_rdata
);

  localparam logic [1:0] MODE_BYPASS = 2'd0;
  localparam logic [1:0] MODE_TRACK  = 2'd1;
  localparam logic [1:0] MODE_RELOCK = 2'd3;
  localparam int         DSM_BITS    = 8;

  logic              ref_rst_n;
  logic              div4_rst_n;
  logic              fb_rst_n;
  logic              div8_rst_n;

  logic [1:0]        mode;
  logic [3:0]        ki;
  logic              acq_gear;
  logic              dsm_enable;
  logic              lol_clear;
  logic              cal_start;
  logic              hop_enable;
  logic [7:0]        preset_code;
  logic [2:0]        preset_band;
  logic [9:0]        preload;
  logic [9:0]        slew;
  logic [8:0]        lock_window;
  logic [9:0]        hop_k;
  logic [7:0]        hop_low;
  logic [7:0]        hop_high;
  logic [13:0]       nominal_up;
  logic [13:0]       nominal_down;
  logic [7:0]        hop_tc;
  logic [3:0]        ratio_select;
  logic              ratio_write;
  logic              bands_write;
  logic [15:0]       write_data;

  logic [3:0][2:0]   tdc_nibble_ones;
  logic [3:0][2:0]   sampled_ones;
  logic              sampled_early;
  logic              sampled_late;
  logic              sampled_trim;
  logic signed [4:0] code;
  logic              range_flag;
  logic signed [9:0] code16;
  logic              trim_load;
  logic signed [8:0] trim_average;
  logic signed [8:0] trim_offset;
  logic              trim_done;
  logic              trim_request;
  logic              loop_mode;
  logic              loop_track;
  logic              track;
  logic              bypass;
  logic              load;
  logic [21:0]       load_value;
  logic [2:0]        load_band;
  logic              load_gear;
  logic [21:0]       accumulator;
  logic [2:0]        loop_band;
  logic              geared;
  logic              loop_lock;
  logic              lol_armed;
  logic              lol_flags;
  logic              ref_lost;
  logic [1:0]        ref_lost_sync;
  logic              status_lock;
  logic              status_lol;
  logic              pfd_enable;
  logic              dsm_run;

  logic [11:0]       frequency_count;
  logic [13:0]       ratio_read;
  logic [7:0]        usable;
  logic              cal_active;
  logic              cal_trim;
  logic              cal_track;
  logic              cal_load;
  logic [21:0]       cal_load_value;
  logic [2:0]        cal_load_band;
  logic              cal_load_gear;
  logic              hop_gear;
  logic              cal_finished;
  logic [3:0]        cal_state;
  logic [11:0]       cal_count;

  // ----------------------------------------------------------------------------
  // Resets
  // ----------------------------------------------------------------------------
  bhiclk_reset_sync ref_reset (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .sync_rst_n (ref_rst_n)
  );

  bhiclk_reset_sync div4_reset (
    .clk        (div4_clk),
    .rst_n      (rst_n),
    .sync_rst_n (div4_rst_n)
  );

  bhiclk_reset_sync fb_reset (
    .clk        (fb_clk),
    .rst_n      (rst_n),
    .sync_rst_n (fb_rst_n)
  );

  bhiclk_reset_sync div8_reset (
    .clk        (div8_clk),
    .rst_n      (rst_n),
    .sync_rst_n (div8_rst_n)
  );

  // ----------------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------------
  bhiclk_regs regs (
    .clk              (ref_clk),
    .rst_n            (ref_rst_n),
    .addr             (reg_addr),
    .wdata            (reg_wdata),
    .we               (reg_we),
    .rdata            (reg_rdata),
    .mode             (mode),
    .ki               (ki),
    .acq_gear         (acq_gear),
    .trim             (trim_request),
    .dsm_enable       (dsm_enable),
    .lol_clear        (lol_clear),
    .cal_start        (cal_start),
    .hop_enable       (hop_enable),
    .cal_finished     (cal_finished),
    .preset_code      (preset_code),
    .preset_band      (preset_band),
    .preload          (preload),
    .slew             (slew),
    .lock_window      (lock_window),
    .hop_k            (hop_k),
    .hop_low          (hop_low),
    .hop_high         (hop_high),
    .nominal_up       (nominal_up),
    .nominal_down     (nominal_down),
    .hop_tc           (hop_tc),
    .ratio_select     (ratio_select),
    .ratio_write      (ratio_write),
    .bands_write      (bands_write),
    .write_data       (write_data),
    .ratio_read       (ratio_read),
    .usable           (usable),
    .cal_state        (cal_state),
    .cal_count        (cal_count),
    .trim_load        (trim_load),
    .trim_average     (trim_average),
    .trim_offset      (trim_offset),
    .status_code      (accumulator[21:14]),
    .status_band      (loop_band),
    .status_geared    (geared),
    .status_lock      (status_lock),
    .status_lol       (status_lol),
    .status_cal_done  (cal_done),
    .status_cal_fail  (cal_fail),
    .status_trim_done (trim_done)
  );

  // ----------------------------------------------------------------------------
  // Loop control
  // ----------------------------------------------------------------------------
  // The sequencer owns the loop while it runs. Otherwise relock tracks like
  // track but always enters geared, and the accumulator stands still while
  // the offset is trimmed.
  // A finished calibration hands the loop to track on the edge where the
  // sequencer lets go, one cycle before CTRL shows it.
  assign tdc_trim   = trim_request || cal_trim;
  assign loop_mode  = cal_finished || (mode == MODE_TRACK) || (mode == MODE_RELOCK);
  assign loop_track = loop_mode && !tdc_trim;
  assign bypass     = !cal_finished && (mode == MODE_BYPASS);

  always_comb begin
    if (cal_active) begin
      track      = cal_track;
      load       = cal_load;
      load_value = cal_load_value;
      load_band  = cal_load_band;
      load_gear  = cal_load_gear;
    end else if (cal_load) begin
      track      = loop_track;
      load       = 1'b1;
      load_value = cal_load_value;
      load_band  = cal_load_band;
      load_gear  = cal_load_gear;
    end else begin
      track      = loop_track;
      load       = bypass;
      load_value = {preset_code, preload, 4'd0};
      load_band  = preset_band;
      load_gear  = 1'b0;
    end
  end

  // ----------------------------------------------------------------------------
  // Integral path
  // ----------------------------------------------------------------------------
  // The TDC code settles up to 5.3 ns after the rising edge of ref, which
  // leaves too little of the half cycle to decode and integrate it. It is
  // registered on the falling edge as it arrives, as the ones count of each
  // nibble, with the trim state of its conversion, and integrated one
  // reference cycle later. The nibble counts take a little of the decode
  // into the input's spare time, because the whole of it and the add did
  // not fit one cycle at the slow corner. The counts reset to zero, not to a
  // zero code, because a set flop is 0.7 ns slower there, and nothing
  // integrates them before the first sample.
  always_comb
    for (int n = 0; n < 4; n++)
      tdc_nibble_ones[n] = 3'(tdc_t[4 * n]) + 3'(tdc_t[4 * n + 1]) +
                           3'(tdc_t[4 * n + 2]) + 3'(tdc_t[4 * n + 3]);

  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      sampled_ones  <= '0;
      sampled_early <= 1'b0;
      sampled_late  <= 1'b0;
      sampled_trim  <= 1'b0;
    end else begin
      sampled_ones  <= tdc_nibble_ones;
      sampled_early <= tdc_early;
      sampled_late  <= tdc_late;
      sampled_trim  <= tdc_trim;
    end
  end

  bhiclk_tdc_decode decode (
    .nibble_ones (sampled_ones),
    .early       (sampled_early),
    .late        (sampled_late),
    .trim        (sampled_trim),
    .code        (code),
    .range_flag  (range_flag)
  );

  bhiclk_trim offset_trim (
    .clk        (ref_clk),
    .rst_n      (ref_rst_n),
    .trim       (sampled_trim),
    .code       (code),
    .range_flag (range_flag),
    .offset     (trim_offset),
    .load       (trim_load),
    .average    (trim_average),
    .done       (trim_done),
    .code16     (code16)
  );

  bhiclk_integrator integrator (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .track       (track),
    .gear_entry  (acq_gear || (mode == MODE_RELOCK)),
    .lock        (loop_lock),
    .gear_hold   (hop_gear),
    .code        (code),
    .range_flag  (range_flag),
    .offset      (trim_offset),
    .ki          (ki),
    .slew        (slew),
    .load        (load),
    .load_value  (load_value),
    .load_band   (load_band),
    .load_gear   (load_gear),
    .accumulator (accumulator),
    .band        (loop_band),
    .geared      (geared)
  );

  // ----------------------------------------------------------------------------
  // Lock, loss of lock and reference watchdog
  // ----------------------------------------------------------------------------
  bhiclk_lock lock_detect (
    .clk        (ref_clk),
    .rst_n      (ref_rst_n),
    .track      (track),
    .restart    (cal_active && cal_load),
    .arm_enable (!cal_active),
    .clear      (lol_clear),
    .code16     (code16),
    .range_flag (range_flag),
    .window     (lock_window),
    .lock       (loop_lock),
    .armed      (lol_armed),
    .lol        (lol_flags)
  );

  bhiclk_watchdog watchdog (
    .ref_clk   (ref_clk),
    .ref_rst_n (ref_rst_n),
    .clear     (lol_clear),
    .fb_clk    (fb_clk),
    .fb_rst_n  (fb_rst_n),
    .ref_lost  (ref_lost)
  );

  // Loop enables, on the same falling edge as the accumulator
  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      pfd_enable <= 1'b0;
      dsm_run    <= 1'b0;
    end else begin
      pfd_enable <= track;
      dsm_run    <= (cal_active ? cal_track : !bypass) && dsm_enable;
    end
  end

  // With ref stopped the ref-domain flops hold their last state, so the
  // watchdog gates lock and pfd_en directly. STATUS reads the flag through
  // its own synchronizer.
  assign pfd_en = pfd_enable && !ref_lost;
  assign lock   = loop_lock && !ref_lost;
  assign lol    = lol_flags || ref_lost;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) ref_lost_sync <= '0;
    else            ref_lost_sync <= {ref_lost_sync[0], ref_lost};
  end

  assign status_lock = loop_lock && !ref_lost_sync[1];
  assign status_lol  = lol_flags || ref_lost_sync[1];

  // ----------------------------------------------------------------------------
  // Code, dither and band into the div4 domain
  // ----------------------------------------------------------------------------
  bhiclk_dac_drive #(
    .BITS (DSM_BITS)
  ) drive (
    .clk      (div4_clk),
    .rst_n    (div4_rst_n),
    .ref_clk  (ref_clk),
    .code     (accumulator[21:14]),
    .fraction (accumulator[13 -: DSM_BITS]),
    .band_in  (loop_band),
    .run      (dsm_run),
    .dac      (dac),
    .dith     (dith),
    .band     (band)
  );

  assign bias_en = rst_n;

  // ----------------------------------------------------------------------------
  // Start-up sequencer, band calibration and hops
  // ----------------------------------------------------------------------------
  bhiclk_freq_count frequency (
    .div8_clk   (div8_clk),
    .div8_rst_n (div8_rst_n),
    .ref_clk    (ref_clk),
    .ref_rst_n  (ref_rst_n),
    .count      (frequency_count)
  );

  bhiclk_band_cal band_cal (
    .clk          (ref_clk),
    .rst_n        (ref_rst_n),
    .start        (cal_start),
    .hop_enable   (hop_enable || cal_finished),
    .tracking     (loop_track),
    .accumulator  (accumulator),
    .band         (loop_band),
    .lock         (loop_lock),
    .range_flag   (range_flag),
    .code16       (code16),
    .trim_done    (trim_done),
    .count        (frequency_count),
    .k            (hop_k),
    .hop_low      (hop_low),
    .hop_high     (hop_high),
    .nominal_up   (nominal_up),
    .nominal_down (nominal_down),
    .hop_tc       (hop_tc),
    .ratio_write  (ratio_write),
    .ratio_select (ratio_select),
    .bands_write  (bands_write),
    .write_data   (write_data),
    .ratio_read   (ratio_read),
    .usable       (usable),
    .active       (cal_active),
    .trim         (cal_trim),
    .track        (cal_track),
    .load         (cal_load),
    .load_value   (cal_load_value),
    .load_band    (cal_load_band),
    .load_gear    (cal_load_gear),
    .hop_gear     (hop_gear),
    .done         (cal_finished),
    .cal_done     (cal_done),
    .cal_fail     (cal_fail),
    .state        (cal_state),
    .last_count   (cal_count)
  );

endmodule
