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
  logic              track;
  logic              hold;
  logic [17:0]       accumulator;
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
    .clk             (ref_clk),
    .rst_n           (ref_rst_n),
    .addr            (reg_addr),
    .wdata           (reg_wdata),
    .we              (reg_we),
    .rdata           (reg_rdata),
    .mode            (mode),
    .ki_track        (ki_track),
    .ki_acq          (ki_acq),
    .acq_gear        (acq_gear),
    .trim            (tdc_trim),
    .dsm_enable      (dsm_enable),
    .preset_code     (preset_code),
    .preset_band     (preset_band),
    .preload         (preload),
    .status_code     (dac),
    .status_band     (band),
    .status_geared   (geared),
    .status_lock     (lock),
    .status_lol      (lol),
    .status_cal_done (cal_done),
    .status_cal_fail (cal_fail)
  );

  assign track = (mode == MODE_TRACK);
  assign hold  = (mode == MODE_HOLD);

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

  bhiclk_integrator integrator (
    .clk          (ref_clk),
    .rst_n        (ref_rst_n),
    .track        (track),
    .hold         (hold),
    .code         (code),
    .range_flag   (range_flag),
    .ki_track     (ki_track),
    .ki_acq       (ki_acq),
    .acq_gear     (acq_gear),
    .preset_code  (preset_code),
    .preload      (preload),
    .accumulator  (accumulator),
    .geared       (geared)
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
  // Dither
  // ----------------------------------------------------------------------------
  bhiclk_dsm #(
    .BITS (DSM_BITS)
  ) dsm (
    .clk      (div4_clk),
    .rst_n    (div4_rst_n),
    .ref_clk  (ref_clk),
    .fraction (accumulator[9 -: DSM_BITS]),
    .run      (dsm_run),
    .dith     (dith)
  );

  // ----------------------------------------------------------------------------
  // Outputs
  // ----------------------------------------------------------------------------
  assign dac     = accumulator[17:10];
  assign band    = preset_band;
  assign bias_en = rst_n;

  // Tied low, as sequencer, calibration, lock detection and watchdog are not implemented
  assign lock     = 1'b0;
  assign lol      = 1'b0;
  assign cal_done = 1'b0;
  assign cal_fail = 1'b0;

endmodule
