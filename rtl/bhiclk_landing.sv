// ------------------------------------------------------------------------------
// bhiclk_landing.sv   Sequential hop landing, two bits a cycle
// ------------------------------------------------------------------------------

module bhiclk_landing (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        start,
  input  logic [9:0]  k,
  input  logic [21:0] value,
  input  logic [13:0] ratio,
  input  logic [7:0]  tc,
  input  logic [11:0] reference,
  input  logic        down,

  output logic        busy,
  output logic [21:0] landed
);

  localparam logic [21:0] FULL_SCALE = '1;

  // ----------------------------------------------------------------------------
  // (K + c) * r - K +- tc * r * (c - c_ref)
  // ----------------------------------------------------------------------------
  // The products are built MSB first from 2-bit digits of tc and r, so each
  // cycle adds one short multiple to a shifted sum and the result is exact.
  // The four tc digits come first, because the drift term needs
  // tc * (c - c_ref) before it is scaled by r. A zero tc skips them.
  localparam int DIGIT        = 2;
  localparam int RATIO_DIGITS = 7;
  localparam int TC_DIGITS    = 4;

  function automatic logic [26:0] base_times(input logic [24:0] x, input logic [DIGIT-1:0] digit);
    base_times = '0;
    for (int i = 0; i < DIGIT; i++)
      if (digit[i]) base_times = base_times + (27'(x) << i);
  endfunction

  function automatic logic signed [33:0] signed_times(input logic signed [31:0] x,
                                                      input logic [DIGIT-1:0] digit);
    signed_times = '0;
    for (int i = 0; i < DIGIT; i++)
      if (digit[i]) signed_times = signed_times + (34'(x) <<< i);
  endfunction

  logic [24:0]        base;
  logic [13:0]        ratio_held;
  logic [7:0]         tc_held;
  logic [9:0]         k_held;
  logic signed [31:0] drift;
  logic [38:0]        product;
  logic signed [31:0] drift_tc;
  logic signed [46:0] follow;
  logic [3:0]         step;
  logic [DIGIT-1:0]   tc_digit;
  logic [DIGIT-1:0]   ratio_digit;
  logic signed [31:0] drift_tc_next;
  logic signed [29:0] result;

  // ----------------------------------------------------------------------------
  // Digits
  // ----------------------------------------------------------------------------
  // Steps 11 to 8 take tc[7:6] to tc[1:0], steps 7 to 1 take r[13:12] to
  // r[1:0], and step 0 rounds and clamps
  assign tc_digit      = DIGIT'(tc_held >> (DIGIT * (int'(step) - RATIO_DIGITS - 1)));
  assign ratio_digit   = DIGIT'(ratio_held >> (DIGIT * (int'(step) - 1)));
  assign drift_tc_next = 32'((34'(drift_tc) <<< DIGIT) + signed_times(drift, tc_digit));

  assign result = $signed({3'b000, product[38:12]}) - $signed({6'b000000, k_held, 14'd0}) +
                  30'(follow >>> 12);

  // ----------------------------------------------------------------------------
  // Steps, on the falling edge of ref with the sequencer
  // ----------------------------------------------------------------------------
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy       <= 1'b0;
      step       <= '0;
      base       <= '0;
      ratio_held <= '0;
      tc_held    <= '0;
      k_held     <= '0;
      drift      <= '0;
      product    <= '0;
      drift_tc   <= '0;
      follow     <= '0;
      landed     <= '0;
    end else if (start) begin
      busy       <= 1'b1;
      step       <= (tc == 8'd0) ? 4'(RATIO_DIGITS) : 4'(RATIO_DIGITS + TC_DIGITS);
      base       <= {1'b0, k, 14'd0} + {3'b000, value};
      ratio_held <= ratio;
      tc_held    <= tc;
      k_held     <= k;
      drift      <= down ? 32'(signed'({1'b0, reference, 10'd0})) - 32'(signed'({1'b0, value})) :
                           32'(signed'({1'b0, value})) - 32'(signed'({1'b0, reference, 10'd0}));
      product    <= '0;
      drift_tc   <= '0;
      follow     <= '0;
    end else if (busy) begin
      step <= step - 4'd1;
      if (step > 4'(RATIO_DIGITS + 1)) begin
        drift_tc <= drift_tc_next;
      end else if (step == 4'(RATIO_DIGITS + 1)) begin
        drift_tc <= drift_tc_next >>> 10;
      end else if (step != '0) begin
        product <= (product << DIGIT) + 39'(base_times(base, ratio_digit));
        follow  <= (follow <<< DIGIT) + 47'(signed_times(drift_tc, ratio_digit));
      end else begin
        busy <= 1'b0;
        if (result < 0)                                 landed <= '0;
        else if (result > $signed({8'd0, FULL_SCALE}))  landed <= FULL_SCALE;
        else                                            landed <= result[21:0];
      end
    end
  end

endmodule
