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
  output logic              cal_start,
  output logic              hop_enable,
  input  logic              cal_finished,

  // PRESET, PRELOAD, SLEW, LOCKWIN
  output logic [7:0]        preset_code,
  output logic [2:0]        preset_band,
  output logic [9:0]        preload,
  output logic [9:0]        slew,
  output logic [8:0]        lock_window,

  // Band calibration values, ratio table and usable bands
  output logic [9:0]        hop_k,
  output logic [7:0]        hop_low,
  output logic [7:0]        hop_high,
  output logic [13:0]       nominal_up,
  output logic [13:0]       nominal_down,
  output logic [7:0]        hop_tc,
  output logic [3:0]        ratio_select,
  output logic              ratio_write,
  output logic              bands_write,
  output logic [15:0]       write_data,
  input  logic [13:0]       ratio_read,
  input  logic [7:0]        usable,
  input  logic [3:0]        cal_state,
  input  logic [11:0]       cal_count,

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
  localparam logic [3:0] ADDR_HOPK    = 4'd7;
  localparam logic [3:0] ADDR_HOPWIN  = 4'd8;
  localparam logic [3:0] ADDR_RSEL    = 4'd9;
  localparam logic [3:0] ADDR_RATIO   = 4'd10;
  localparam logic [3:0] ADDR_NOMUP   = 4'd11;
  localparam logic [3:0] ADDR_NOMDOWN = 4'd12;
  localparam logic [3:0] ADDR_BANDS   = 4'd13;
  localparam logic [3:0] ADDR_COUNT   = 4'd14;
  localparam logic [3:0] ADDR_HOPTC   = 4'd15;

  // ----------------------------------------------------------------------------
  // Port
  // ----------------------------------------------------------------------------
  // The port is taken on the rising edge of ref and its writes land on the
  // falling edge, with the logic that reads the registers. A register read
  // on the falling edge would otherwise leave that logic half a cycle.
  logic [3:0]  port_addr;
  logic [15:0] port_wdata;
  logic        port_we;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      port_addr  <= '0;
      port_wdata <= '0;
      port_we    <= 1'b0;
    end else begin
      port_addr  <= addr;
      port_wdata <= wdata;
      port_we    <= we;
    end
  end

  // The ratio table and the usable bands live in the sequencer, which takes
  // these writes straight from the port stage
  assign ratio_write = port_we && (port_addr == ADDR_RATIO);
  assign bands_write = port_we && (port_addr == ADDR_BANDS);
  assign write_data  = port_wdata;

  // ----------------------------------------------------------------------------
  // Writes
  // ----------------------------------------------------------------------------
  // SLEW resets to 0.12 LSB a cycle (0.24 MHz at a 2.0 MHz LSB), LOCKWIN to
  // 4 TDC steps in sixteenths (40 ps at 10 ps a step), K to 180, the window
  // to codes 98 to 161 (1.15 in frequency at a ring sensitivity of 0.69 about
  // code 128) and the nominal current ratios to 1 / 1.178 up (towards the
  // faster band) and 1.178 down in Q2.12, which is a band step of 1.12 in
  // frequency at the same sensitivity. HOPTC resets to 36/1024 (0.035), in
  // the middle of d ln r / d ln Ictl along the 800 MHz codes of the ring
  // bench at tt, ss and ff (median 0.032 over pairs and temperatures, 0.015
  // to 0.045 from the 10th to the 90th percentile).
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode         <= 2'd0;
      ki           <= 4'd9;
      acq_gear     <= 1'b1;
      trim         <= 1'b0;
      dsm_enable   <= 1'b1;
      lol_clear    <= 1'b0;
      cal_start    <= 1'b0;
      hop_enable   <= 1'b0;
      preset_code  <= 8'd128;
      preset_band  <= 3'd4;
      preload      <= 10'd512;
      slew         <= 10'd123;
      lock_window  <= 9'd64;
      hop_k        <= 10'd180;
      hop_low      <= 8'd98;
      hop_high     <= 8'd161;
      nominal_up   <= 14'd3476;
      nominal_down <= 14'd4827;
      hop_tc       <= 8'd36;
      ratio_select <= 4'd0;
    end else begin
      lol_clear    <= 1'b0;
      cal_start    <= 1'b0;

      // A finished calibration hands the loop to track with hops on
      if (cal_finished) begin
        mode       <= 2'd1;
        hop_enable <= 1'b1;
      end

      if (port_we) begin
        case (port_addr)
          ADDR_CTRL: begin
            mode       <= port_wdata[1:0];
            ki         <= port_wdata[5:2];
            acq_gear   <= port_wdata[10];
            trim       <= port_wdata[11];
            dsm_enable <= port_wdata[12];
            cal_start  <= port_wdata[13];
            lol_clear  <= port_wdata[14];
            hop_enable <= port_wdata[15];
          end
          ADDR_PRESET: begin
            preset_code <= port_wdata[7:0];
            preset_band <= port_wdata[10:8];
          end
          ADDR_PRELOAD: preload     <= port_wdata[9:0];
          ADDR_SLEW:    slew        <= port_wdata[9:0];
          ADDR_LOCKWIN: lock_window <= port_wdata[8:0];
          ADDR_HOPK:    hop_k       <= port_wdata[9:0];
          ADDR_HOPWIN: begin
            hop_low  <= port_wdata[7:0];
            hop_high <= port_wdata[15:8];
          end
          ADDR_RSEL:    ratio_select <= port_wdata[3:0];
          ADDR_NOMUP:   nominal_up   <= port_wdata[13:0];
          ADDR_NOMDOWN: nominal_down <= port_wdata[13:0];
          ADDR_HOPTC:   hop_tc       <= port_wdata[7:0];
          default:      ;
        endcase
      end
    end
  end

  // The average lands one cycle after the sixteenth code, and a port write
  // in that same cycle loses to it.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)                                 trim_offset <= '0;
    else if (trim_load)                         trim_offset <= trim_average;
    else if (port_we && port_addr == ADDR_TRIM) trim_offset <= port_wdata[8:0];
  end

  // ----------------------------------------------------------------------------
  // Reads
  // ----------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata        <= '0;
    end else begin
      case (addr)
        ADDR_CTRL:    rdata <= {hop_enable, 2'b00, dsm_enable, trim, acq_gear, 4'b0000, ki, mode};
        ADDR_PRESET:  rdata <= {5'b00000, preset_band, preset_code};
        ADDR_PRELOAD: rdata <= {6'b000000, preload};
        ADDR_STATUS:  rdata <= {status_cal_fail, status_cal_done, status_lol, status_lock,
                                status_geared, status_band, status_code};
        ADDR_TRIM:    rdata <= {status_trim_done, 6'b000000, trim_offset};
        ADDR_SLEW:    rdata <= {6'b000000, slew};
        ADDR_LOCKWIN: rdata <= {7'b0000000, lock_window};
        ADDR_HOPK:    rdata <= {6'b000000, hop_k};
        ADDR_HOPWIN:  rdata <= {hop_high, hop_low};
        ADDR_RSEL:    rdata <= {12'd0, ratio_select};
        ADDR_RATIO:   rdata <= {2'b00, ratio_read};
        ADDR_NOMUP:   rdata <= {2'b00, nominal_up};
        ADDR_NOMDOWN: rdata <= {2'b00, nominal_down};
        ADDR_BANDS:   rdata <= {4'b0000, cal_state, usable};
        ADDR_COUNT:   rdata <= {4'b0000, cal_count};
        ADDR_HOPTC:   rdata <= {8'd0, hop_tc};
      endcase
    end
  end

endmodule
