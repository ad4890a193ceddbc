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

  localparam logic [1:0] MODE_TRACK = 2'd1;
  localparam logic [1:0] MODE_HOLD  = 2'd2;
  localparam int         DSM_BITS   = 8;

  logic              ref_rst_n;
  logic              div4_rst_n;

  logic [1:0]        mode;
  logic [3:0]        ki_track;
  logic [3:0]        ki_acq;
  logic              acq_gear;
  logic              dsm_enable;
  logic [7:0]        preset_code;
  logic [2:0]        preset_band;
  logic [9:0]        preload;

  logic signed [4:0] code;
  logic              range_flag;
  logic signed [9:0] code16;
  logic              trim_load;
  logic signed [8:0] trim_average;
  logic signed [8:0] trim_offset;
  logic              trim_done;
  logic              track;
  logic              hold;
  logic [21:0]       accumulator;
  logic [2:0]        loop_band;
  logic              geared;
  logic              dsm_run;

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
    .ki_track         (ki_track),
    .ki_acq           (ki_acq),
    .acq_gear         (acq_gear),
    .trim             (tdc_trim),
    .dsm_enable       (dsm_enable),
    .preset_code      (preset_code),
    .preset_band      (preset_band),
    .preload          (preload),
    .trim_load        (trim_load),
    .trim_average     (trim_average),
    .trim_offset      (trim_offset),
    .status_code      (accumulator[21:14]),
    .status_band      (loop_band),
    .status_geared    (geared),
    .status_lock      (lock),
    .status_lol       (lol),
    .status_cal_done  (cal_done),
    .status_cal_fail  (cal_fail),
    .status_trim_done (trim_done)
  );

  // The accumulator stands still while the offset is trimmed
  assign track = (mode == MODE_TRACK) && !tdc_trim;
  assign hold  = (mode == MODE_HOLD) || ((mode == MODE_TRACK) && tdc_trim);

  // ----------------------------------------------------------------------------
  // Integral path
  // ----------------------------------------------------------------------------
  bhiclk_tdc_decode decode (
    .thermometer (tdc_t),
    .early       (tdc_early),
    .late        (tdc_late),
    .trim        (tdc_trim),
    .code        (code),
    .range_flag  (range_flag)
  );

  bhiclk_trim offset_trim (
    .clk        (ref_clk),
    .rst_n      (ref_rst_n),
    .trim       (tdc_trim),
    .code       (code),
    .range_flag (range_flag),
    .offset     (trim_offset),
    .load       (trim_load),
    .average    (trim_average),
    .done       (trim_done),
    .code16     (code16)
  );

  bhiclk_integrator integrator (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .track         (track),
    .hold          (hold),
    .code16        (code16),
    .range_flag    (range_flag),
    .ki_track      (ki_track),
    .ki_acq        (ki_acq),
    .acq_gear      (acq_gear),
    .load_code     (preset_code),
    .load_fraction (preload),
    .load_band     (preset_band),
    .accumulator   (accumulator),
    .band          (loop_band),
    .geared        (geared)
  );

  // Loop enables, on the same falling edge as the accumulator
  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      pfd_en  <= 1'b0;
      dsm_run <= 1'b0;
    end else begin
      pfd_en  <= track;
      dsm_run <= (track || hold) && dsm_enable;
    end
  end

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

  // Tied low, as sequencer, calibration, lock detection and watchdog are not implemented
  assign lock     = 1'b0;
  assign lol      = 1'b0;
  assign cal_done = 1'b0;
  assign cal_fail = 1'b0;

endmodule
