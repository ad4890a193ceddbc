// ------------------------------------------------------------------------------
// bhiclk_regs.sv   Control and status registers on ref_clk
// ------------------------------------------------------------------------------

module bhiclk_regs (
  input  logic        clk,
  input  logic        rst_n,

  // Register port
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,

  // CTRL fields
  output logic [1:0]  mode,
  output logic [3:0]  ki_track,
  output logic [3:0]  ki_acq,
  output logic        acq_gear,
  output logic        trim,
  output logic        dsm_enable,

  // PRESET and PRELOAD fields
  output logic [7:0]  preset_code,
  output logic [2:0]  preset_band,
  output logic [9:0]  preload,

  // STATUS sources
  input  logic [7:0]  status_code,
  input  logic [2:0]  status_band,
  input  logic        status_geared,
  input  logic        status_lock,
  input  logic        status_lol,
  input  logic        status_cal_done,
  input  logic        status_cal_fail
);

  // ----------------------------------------------------------------------------
  // Map
  // ----------------------------------------------------------------------------
  localparam logic [3:0]  ADDR_CTRL    = 4'd0;
  localparam logic [3:0]  ADDR_PRESET  = 4'd1;
  localparam logic [3:0]  ADDR_PRELOAD = 4'd2;
  localparam logic [3:0]  ADDR_STATUS  = 4'd3;

  localparam logic [12:0] CTRL_RESET    = 13'h14E4;
  localparam logic [10:0] PRESET_RESET  = 11'h480;
  localparam logic [9:0]  PRELOAD_RESET = 10'd512;

  logic [12:0] ctrl;
  logic [10:0] preset;

  // ----------------------------------------------------------------------------
  // Writes
  // ----------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl    <= CTRL_RESET;
      preset  <= PRESET_RESET;
      preload <= PRELOAD_RESET;
    end else if (we) begin
      case (addr)
        ADDR_CTRL:    ctrl    <= wdata[12:0];
        ADDR_PRESET:  preset  <= wdata[10:0];
        ADDR_PRELOAD: preload <= wdata[9:0];
        default:      ;
      endcase
    end
  end

  assign mode        = ctrl[1:0];
  assign ki_track    = ctrl[5:2];
  assign ki_acq      = ctrl[9:6];
  assign acq_gear    = ctrl[10];
  assign trim        = ctrl[11];
  assign dsm_enable  = ctrl[12];
  assign preset_code = preset[7:0];
  assign preset_band = preset[10:8];

  // ----------------------------------------------------------------------------
  // Reads
  // ----------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata <= '0;
    end else begin
      case (addr)
        ADDR_CTRL:    rdata <= {3'b000, ctrl};
        ADDR_PRESET:  rdata <= {5'b00000, preset};
        ADDR_PRELOAD: rdata <= {6'b000000, preload};
        ADDR_STATUS:  rdata <= {status_cal_fail, status_cal_done, status_lol, status_lock,
                                status_geared, status_band, status_code};
        default:      rdata <= '0;
      endcase
    end
  end

endmodule
