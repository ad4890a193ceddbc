// ------------------------------------------------------------------------------
// bhiclk_regs.sv   Control and status registers on ref_clk
// ------------------------------------------------------------------------------

module bhiclk_regs (
  input  logic              clk,
  input  logic              rst_n,

  // Register port
  input  logic [3:0]        addr,
  input  logic [15:0]       wdata,
  input  logic              we,
  output logic [15:0]       rdata,

  // CTRL fields
  output logic [1:0]        mode,
  output logic [3:0]        ki_track,
  output logic [3:0]        ki_acq,
  output logic              acq_gear,
  output logic              trim,
  output logic              dsm_enable,

  // PRESET and PRELOAD fields
  output logic [7:0]        preset_code,
  output logic [2:0]        preset_band,
  output logic [9:0]        preload,

  // TRIM, written by the offset average too
  input  logic              trim_load,
  input  logic signed [8:0] trim_average,
  output logic signed [8:0] trim_offset,

  // STATUS sources
  input  logic [7:0]        status_code,
  input  logic [2:0]        status_band,
  input  logic              status_geared,
  input  logic              status_lock,
  input  logic              status_lol,
  input  logic              status_cal_done,
  input  logic              status_cal_fail,
  input  logic              status_trim_done
);

  // ----------------------------------------------------------------------------
  // Map
  // ----------------------------------------------------------------------------
  localparam logic [3:0] ADDR_CTRL    = 4'd0;
  localparam logic [3:0] ADDR_PRESET  = 4'd1;
  localparam logic [3:0] ADDR_PRELOAD = 4'd2;
  localparam logic [3:0] ADDR_STATUS  = 4'd3;
  localparam logic [3:0] ADDR_TRIM    = 4'd4;

  // ----------------------------------------------------------------------------
  // Writes
  // ----------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode        <= 2'd0;
      ki_track    <= 4'd9;
      ki_acq      <= 4'd3;
      acq_gear    <= 1'b1;
      trim        <= 1'b0;
      dsm_enable  <= 1'b1;
      preset_code <= 8'd128;
      preset_band <= 3'd4;
      preload     <= 10'd512;
    end else if (we) begin
      case (addr)
        ADDR_CTRL: begin
          mode       <= wdata[1:0];
          ki_track   <= wdata[5:2];
          ki_acq     <= wdata[9:6];
          acq_gear   <= wdata[10];
          trim       <= wdata[11];
          dsm_enable <= wdata[12];
        end
        ADDR_PRESET: begin
          preset_code <= wdata[7:0];
          preset_band <= wdata[10:8];
        end
        ADDR_PRELOAD: preload <= wdata[9:0];
        default:      ;
      endcase
    end
  end

  // The average lands one cycle after the sixteenth code, and a port write
  // in that same cycle loses to it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                           trim_offset <= '0;
    else if (trim_load)                   trim_offset <= trim_average;
    else if (we && addr == ADDR_TRIM)     trim_offset <= wdata[8:0];
  end

  // ----------------------------------------------------------------------------
  // Reads
  // ----------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata <= '0;
    end else begin
      case (addr)
        ADDR_CTRL:    rdata <= {3'b000, dsm_enable, trim, acq_gear, ki_acq, ki_track, mode};
        ADDR_PRESET:  rdata <= {5'b00000, preset_band, preset_code};
        ADDR_PRELOAD: rdata <= {6'b000000, preload};
        ADDR_STATUS:  rdata <= {status_cal_fail, status_cal_done, status_lol, status_lock,
                                status_geared, status_band, status_code};
        ADDR_TRIM:    rdata <= {status_trim_done, 6'b000000, trim_offset};
        default:      rdata <= '0;
      endcase
    end
  end

endmodule
