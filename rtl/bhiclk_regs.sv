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

  // CTRL
  output logic [1:0]        mode,
  output logic [3:0]        ki,
  output logic              acq_gear,
  output logic              trim,
  output logic              dsm_enable,
  output logic              lol_clear,

  // PRESET, PRELOAD, SLEW, LOCKWIN
  output logic [7:0]        preset_code,
  output logic [2:0]        preset_band,
  output logic [9:0]        preload,
  output logic [9:0]        slew,
  output logic [8:0]        lock_window,

  // TRIM, written by the offset average too
  input  logic              trim_load,
  input  logic signed [8:0] trim_average,
  output logic signed [8:0] trim_offset,

  // STATUS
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
  localparam logic [3:0] ADDR_SLEW    = 4'd5;
  localparam logic [3:0] ADDR_LOCKWIN = 4'd6;

  // ----------------------------------------------------------------------------
  // Writes
  // ----------------------------------------------------------------------------
  // SLEW resets to 0.12 LSB a cycle (0.24 MHz at a 2.0 MHz LSB) and LOCKWIN
  // to 4 TDC steps in sixteenths (40 ps at 10 ps a step).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode        <= 2'd0;
      ki          <= 4'd9;
      acq_gear    <= 1'b1;
      trim        <= 1'b0;
      dsm_enable  <= 1'b1;
      lol_clear   <= 1'b0;
      preset_code <= 8'd128;
      preset_band <= 3'd4;
      preload     <= 10'd512;
      slew        <= 10'd123;
      lock_window <= 9'd64;
    end else begin
      lol_clear <= 1'b0;
      if (we) begin
        case (addr)
          ADDR_CTRL: begin
            mode       <= wdata[1:0];
            ki         <= wdata[5:2];
            acq_gear   <= wdata[10];
            trim       <= wdata[11];
            dsm_enable <= wdata[12];
            lol_clear  <= wdata[14];
          end
          ADDR_PRESET: begin
            preset_code <= wdata[7:0];
            preset_band <= wdata[10:8];
          end
          ADDR_PRELOAD: preload     <= wdata[9:0];
          ADDR_SLEW:    slew        <= wdata[9:0];
          ADDR_LOCKWIN: lock_window <= wdata[8:0];
          default:      ;
        endcase
      end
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
        ADDR_CTRL:    rdata <= {3'b000, dsm_enable, trim, acq_gear, 4'b0000, ki, mode};
        ADDR_PRESET:  rdata <= {5'b00000, preset_band, preset_code};
        ADDR_PRELOAD: rdata <= {6'b000000, preload};
        ADDR_STATUS:  rdata <= {status_cal_fail, status_cal_done, status_lol, status_lock,
                                status_geared, status_band, status_code};
        ADDR_TRIM:    rdata <= {status_trim_done, 6'b000000, trim_offset};
        ADDR_SLEW:    rdata <= {6'b000000, slew};
        ADDR_LOCKWIN: rdata <= {7'b0000000, lock_window};
        default:      rdata <= '0;
      endcase
    end
  end

endmodule
