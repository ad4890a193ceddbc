// ------------------------------------------------------------------------------
// bhiclk_tdc_decode.sv   Thermometer and range flags to signed code
// ------------------------------------------------------------------------------

module bhiclk_tdc_decode (
  input  logic [3:0][2:0]   nibble_ones,
  input  logic              early,
  input  logic              late,
  input  logic              trim,
  output logic signed [4:0] code,
  output logic              range_flag
);

  // Ones count, blind to bubbles, from the counts of the four nibbles
  logic [4:0] ones;

  assign ones = 5'(nibble_ones[0]) + 5'(nibble_ones[1]) + 5'(nibble_ones[2]) + 5'(nibble_ones[3]);

  // During the offset trim both TDC inputs see ref, while the range detector
  // still watches the real fb, so its flags are ignored. Both flags at once
  // cannot come from the range detector, and that cycle gives code 0.
  logic early_valid, late_valid;

  assign early_valid = early & ~trim;
  assign late_valid  = late & ~trim;

  always_comb begin
    case ({late_valid, early_valid})
      2'b01:   code = -5'sd8;
      2'b10:   code = 5'sd8;
      2'b11:   code = 5'sd0;
      default: code = $signed(ones - 5'd8);
    endcase
  end

  assign range_flag = early_valid | late_valid;

endmodule
