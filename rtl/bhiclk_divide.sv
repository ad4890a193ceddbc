// ------------------------------------------------------------------------------
// bhiclk_divide.sv   Sequential ratio divider, Q2.12 quotient
// ------------------------------------------------------------------------------

module bhiclk_divide (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        start,
  input  logic [24:0] numerator,
  input  logic [24:0] denominator,

  output logic        busy,
  output logic [13:0] quotient
);

  logic [36:0] remainder;
  logic [38:0] divisor;
  logic [3:0]  bit_index;

  // ----------------------------------------------------------------------------
  // Restoring division of numerator * 4096 by denominator
  // ----------------------------------------------------------------------------
  // One quotient bit a cycle, MSB first, 14 cycles. A ratio of 4 or more
  // saturates at all ones.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      divisor   <= '0;
      bit_index <= '0;
      busy      <= 1'b0;
      quotient  <= '0;
    end else if (start) begin
      remainder <= {numerator, 12'd0};
      divisor   <= {1'b0, denominator, 13'd0};
      bit_index <= 4'd13;
      busy      <= ({2'b00, numerator} < {denominator, 2'b00});
      quotient  <= ({2'b00, numerator} < {denominator, 2'b00}) ? '0 : '1;
    end else if (busy) begin
      if ({2'b00, remainder} >= divisor) begin
        remainder           <= remainder - divisor[36:0];
        quotient[bit_index] <= 1'b1;
      end
      divisor <= divisor >> 1;
      if (bit_index == 4'd0) busy <= 1'b0;
      bit_index <= bit_index - 4'd1;
    end
  end

endmodule
