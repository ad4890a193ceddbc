// ------------------------------------------------------------------------------
// bhiclk_cosim.sv   bhiclk_ctrl with one input and one output vector
// ------------------------------------------------------------------------------
//
// The loop decks connect d_cosim bridges by index, and node k of each d_cosim
// list drives or reads bit k of the vector below (the shim in cosim_shim.cpp
// keeps that order, so the lists are written LSB first).
//
//   in      signal            out     signal
//   ------  ----------------  ------  ----------------
//   0       ref_clk           7:0     dac[7:0]
//   1       fb_clk            8       dith
//   2       div4_clk          11:9    band[2:0]
//   3       div8_clk          12      tdc_trim
//   4       rst_n             13      pfd_en
//   20:5    tdc_t[15:0]       14      bias_en
//   21      tdc_early         15      lock
//   22      tdc_late          16      lol
//   26:23   reg_addr[3:0]     17      cal_done
//   42:27   reg_wdata[15:0]   18      cal_fail
//   43      reg_we            34:19   reg_rdata[15:0]

module bhiclk_cosim (
  input  logic [43:0] in,
  output logic [34:0] out
);

  bhiclk_ctrl ctrl (
    .ref_clk   (in[0]),
    .fb_clk    (in[1]),
    .div4_clk  (in[2]),
    .div8_clk  (in[3]),
    .rst_n     (in[4]),
    .tdc_t     (in[20:5]),
    .tdc_early (in[21]),
    .tdc_late  (in[22]),
    .reg_addr  (in[26:23]),
    .reg_wdata (in[42:27]),
    .reg_we    (in[43]),
    .dac       (out[7:0]),
    .dith      (out[8]),
    .band      (out[11:9]),
    .tdc_trim  (out[12]),
    .pfd_en    (out[13]),
    .bias_en   (out[14]),
    .lock      (out[15]),
    .lol       (out[16]),
    .cal_done  (out[17]),
    .cal_fail  (out[18]),
    .reg_rdata (out[34:19])
  );

endmodule
