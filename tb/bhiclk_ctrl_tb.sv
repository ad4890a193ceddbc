// ------------------------------------------------------------------------------
// bhiclk_ctrl_tb.sv   Self-checking testbench of the control logic
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module bhiclk_ctrl_tb;

  // ----------------------------------------------------------------------------
  // Stimulus and DUT
  // ----------------------------------------------------------------------------
  localparam logic [3:0] CTRL    = 4'd0;
  localparam logic [3:0] PRESET  = 4'd1;
  localparam logic [3:0] PRELOAD = 4'd2;
  localparam logic [3:0] STATUS  = 4'd3;
  localparam logic [3:0] TRIM    = 4'd4;
  localparam logic [3:0] SLEW    = 4'd5;
  localparam logic [3:0] LOCKWIN = 4'd6;
  localparam logic [3:0] HOPK    = 4'd7;
  localparam logic [3:0] HOPWIN  = 4'd8;
  localparam logic [3:0] RSEL    = 4'd9;
  localparam logic [3:0] RATIO   = 4'd10;
  localparam logic [3:0] NOMUP   = 4'd11;
  localparam logic [3:0] NOMDOWN = 4'd12;
  localparam logic [3:0] BANDS   = 4'd13;
  localparam logic [3:0] COUNT   = 4'd14;
  localparam logic [3:0] HOPTC   = 4'd15;

  localparam logic [1:0] BYPASS = 2'd0;
  localparam logic [1:0] TRACK  = 2'd1;
  localparam logic [1:0] HOLD   = 2'd2;
  localparam logic [1:0] RELOCK = 2'd3;

  logic        ref_clk   = 1'b0;
  logic        fb_clk    = 1'b0;
  logic        div4_clk  = 1'b0;
  logic        div8_clk  = 1'b0;
  logic        rst_n     = 1'b1;
  logic [15:0] tdc_t     = 16'h00FF;
  logic        tdc_early = 1'b0;
  logic        tdc_late  = 1'b0;
  logic [3:0]  reg_addr  = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we    = 1'b0;

  logic [7:0]  dac;
  logic        dith;
  logic [2:0]  band;
  logic        tdc_trim;
  logic        pfd_en;
  logic        bias_en;
  logic        lock;
  logic        lol;
  logic        cal_done;
  logic        cal_fail;
  logic [15:0] reg_rdata;

  bhiclk_ctrl dut (.*);

  // Divider alone, for known quotients
  logic        divide_start = 1'b0;
  logic [24:0] divide_numerator = '0;
  logic [24:0] divide_denominator = '0;
  logic        divide_busy;
  logic [13:0] divide_quotient;

  bhiclk_divide divider (
    .clk         (ref_clk),
    .rst_n       (rst_n),
    .start       (divide_start),
    .numerator   (divide_numerator),
    .denominator (divide_denominator),
    .busy        (divide_busy),
    .quotient    (divide_quotient)
  );

  // ref 50 MHz and stoppable, div4 slightly off 4x ref so the capture phase drifts
  real div4_half = 2.45;
  bit  ref_run   = 1'b1;

  initial forever begin
    #10.0;
    if (ref_run) ref_clk = ~ref_clk;
  end
  initial begin
    #0.2;
    forever #10.0 fb_clk = ~fb_clk;
  end
  initial begin
    #1.3;
    forever #(div4_half) div4_clk = ~div4_clk;
  end
  // div8 follows div4, or runs alone at a frequency set by band (a ring of
  // 590 + 60 * band MHz), or stops
  localparam int DIV8_FROM_DIV4 = 0;
  localparam int DIV8_BY_BAND   = 1;
  localparam int DIV8_STOPPED   = 2;

  int div8_mode = DIV8_FROM_DIV4;

  always @(posedge div4_clk) if (div8_mode == DIV8_FROM_DIV4) div8_clk <= ~div8_clk;

  initial forever begin
    if (div8_mode == DIV8_BY_BAND) #(4000.0 / (590.0 + 60.0 * band)) div8_clk = ~div8_clk;
    else #1.0;
  end

  // ----------------------------------------------------------------------------
  // Checking
  // ----------------------------------------------------------------------------
  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input bit condition);
    if (condition) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s (t = %0t)", name, $time);
    end
  endtask

  wire [34:0] outputs = {dac, dith, band, tdc_trim, pfd_en, bias_en, lock, lol,
                         cal_done, cal_fail, reg_rdata};

  // Unknown outputs are counted at every clock edge once reset has been applied
  bit watch_unknown = 1'b0;
  int unknown_events = 0;

  always @(posedge ref_clk or negedge ref_clk or posedge div4_clk)
    if (watch_unknown && $isunknown(outputs)) unknown_events++;

  realtime last_ref_fall = 0.0;

  always @(negedge ref_clk) last_ref_fall = $realtime;

  // ----------------------------------------------------------------------------
  // DAC sum against its div4 target
  // ----------------------------------------------------------------------------
  // The target is the accumulator as the div4 strobe samples it, and it
  // reaches the outputs three div4 edges later. The sum of dac and dith must
  // stay within one LSB of it, and dac and band may move only on that edge.
  logic [21:0] dac_target = '0;
  logic [21:0] sampled_target = '0;
  logic [21:0] held_target = '0;
  logic [21:0] used_target = '0;
  logic [7:0]  last_dac = '0;
  logic [2:0]  last_band = '0;
  bit          strobe_before = 1'b0;
  bit          hold_edge = 1'b0;
  bit          use_edge = 1'b0;
  bit          update_edge = 1'b0;
  int          off_run = 0;
  int          off_run_max = 0;
  int          off_strobe_changes = 0;

  always @(posedge div4_clk) begin
    update_edge   = use_edge;
    use_edge      = hold_edge;
    hold_edge     = strobe_before;
    strobe_before = dut.drive.strobe;
    if (update_edge) dac_target = used_target;
    if (use_edge) used_target = held_target;
    if (hold_edge) held_target = sampled_target;
    if (strobe_before) sampled_target = dut.integrator.accumulator;
    #0.5;
    if (!update_edge && (dac != last_dac || band != last_band)) off_strobe_changes++;
    last_dac  = dac;
    last_band = band;
    if ((23'(dac) + 23'(dith)) * 16384 >= 23'(dac_target) + 23'd16384 ||
        (23'(dac) + 23'(dith)) * 16384 + 23'd16384 <= 23'(dac_target)) begin
      off_run++;
      if (off_run > off_run_max) off_run_max = off_run;
    end else begin
      off_run = 0;
    end
  end

  // ----------------------------------------------------------------------------
  // Register and TDC tasks
  // ----------------------------------------------------------------------------
  function automatic logic [15:0] ctrl_word(input logic [1:0] mode, input int ki,
                                            input bit gear, input bit trim, input bit dsm,
                                            input bit lol_clear = 1'b0, input bit start = 1'b0,
                                            input bit hops = 1'b0);
    return {hops, lol_clear, start, dsm, trim, gear, 4'b0000, 4'(ki), mode};
  endfunction

  // (K + c) * r - K +- tc * r * (c - c_ref) in accumulator units, r in Q2.12,
  // tc in 1/1024 and c_ref in sixteenths of an LSB, as the logic rounds it
  function automatic longint landing(input longint k, input longint value, input longint ratio,
                                     input longint tc, input longint reference, input bit down);
    longint drift;
    longint result;
    drift  = down ? (reference << 10) - value : value - (reference << 10);
    drift  = (drift * tc) >>> 10;
    result = (((k << 14) + value) * ratio >> 12) - (k << 14) + ((drift * ratio) >>> 12);
    return (result < 0) ? 0 : (result > 64'h3FFFFF) ? 64'h3FFFFF : result;
  endfunction

  function automatic longint ratio_of(input longint k, input longint to, input longint from);
    longint quotient;
    quotient = (((k << 14) + to) << 12) / ((k << 14) + from);
    return (quotient > 16383) ? 16383 : quotient;
  endfunction

  task automatic divide(input int numerator, input int denominator, output int quotient);
    @(posedge ref_clk);
    divide_numerator   = 25'(numerator);
    divide_denominator = 25'(denominator);
    divide_start       = 1'b1;
    @(posedge ref_clk);
    divide_start = 1'b0;
    @(negedge ref_clk);
    #1;
    while (divide_busy) begin
      @(negedge ref_clk);
      #1;
    end
    quotient = int'(divide_quotient);
  endtask

  task automatic write_ratio(input int pair, input bit down, input int value);
    write_reg(RSEL, 16'(pair) | (down ? 16'h8 : 16'h0));
    write_reg(RATIO, 16'(value));
  endtask

  task automatic read_ratio(input int pair, input bit down, output logic [15:0] value);
    write_reg(RSEL, 16'(pair) | (down ? 16'h8 : 16'h0));
    read_reg(RATIO, value);
  endtask

  task automatic write_reg(input logic [3:0] addr, input logic [15:0] data);
    @(negedge ref_clk);
    #1;
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(posedge ref_clk);
    #1;
    reg_we    = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] addr, output logic [15:0] data);
    @(negedge ref_clk);
    #1;
    reg_addr = addr;
    @(posedge ref_clk);
    #1;
    data = reg_rdata;
  endtask

  // Thermometer of count ones, changed after the rising edge like the held TDC
  task automatic set_tdc(input int code, input bit early, input bit late);
    tdc_t     = 16'((32'd1 << (code + 8)) - 1);
    tdc_early = early;
    tdc_late  = late;
  endtask

  // Returns once the logic has registered the code, so the next falling edge
  // integrates it
  task automatic set_tdc_after_edge(input int code, input bit early, input bit late);
    @(posedge ref_clk);
    #2 set_tdc(code, early, late);
    next_cycle();
  endtask

  task automatic next_cycle();
    @(negedge ref_clk);
    #1;
  endtask

  function automatic logic [21:0] accumulator();
    return dut.integrator.accumulator;
  endfunction

  // Ones of dith over count div4 cycles
  task automatic count_dith(input int count, output int ones);
    ones = 0;
    repeat (count) begin
      @(posedge div4_clk);
      #0.5;
      ones += int'(dith);
    end
  endtask

  // Bypass at a preset, then the given mode
  task automatic start_loop(input logic [1:0] mode, input int code, input int fraction,
                            input int ki, input bit gear);
    write_reg(CTRL, ctrl_word(BYPASS, ki, gear, 0, 1));
    write_reg(PRESET, 16'(code) | 16'h0400);
    write_reg(PRELOAD, 16'(fraction));
    write_reg(CTRL, ctrl_word(mode, ki, gear, 0, 1));
  endtask

  // ----------------------------------------------------------------------------
  // Tests
  // ----------------------------------------------------------------------------
  real         div4_halves[2] = '{3.125, 2.083};
  int          fraction_cases[4] = '{'h2A4, 'h000, 'h3FF, 'h005};
  logic [15:0] data;
  logic [21:0] previous;
  int          ones;
  int          cycles;
  bit          ok;
  realtime     stop_time;
  realtime     lol_time;

  initial begin
    // Reset without clocks must already define every output
    #1 rst_n = 1'b0;
    #1;
    check("reset defines every output without a clock", !$isunknown(outputs));
    watch_unknown = 1'b1;
    repeat (4) @(posedge ref_clk);
    #3 rst_n = 1'b1;
    repeat (4) next_cycle();

    // Reset values
    check("reset dac 128",    dac == 8'd128);
    check("reset band 4",     band == 3'd4);
    check("reset pfd_en low", pfd_en == 1'b0 && dith == 1'b0 && tdc_trim == 1'b0);
    check("bias_en high out of reset", bias_en == 1'b1);
    check("status outputs low", {lock, lol, cal_done, cal_fail} == 4'b0000);
    read_reg(CTRL, data);
    check("CTRL reads 0x1424",    data == 16'h1424);
    read_reg(PRESET, data);
    check("PRESET reads 0x0480",  data == 16'h0480);
    read_reg(PRELOAD, data);
    check("PRELOAD reads 0x0200", data == 16'h0200);
    read_reg(SLEW, data);
    check("SLEW reads 123",       data == 16'd123);
    read_reg(LOCKWIN, data);
    check("LOCKWIN reads 64",     data == 16'd64);

    // Bypass takes dac and band from PRESET
    write_reg(PRESET, 16'h0625);
    repeat (4) next_cycle();
    check("bypass dac from PRESET",  dac == 8'd37);
    check("bypass band from PRESET", band == 3'd6);
    ok = 1'b1;
    repeat (40) begin
      @(posedge div4_clk);
      #0.5;
      ok &= (dith == 1'b0) && (pfd_en == 1'b0);
    end
    check("bypass holds dith and pfd_en low", ok);
    write_reg(CTRL, ctrl_word(BYPASS, 9, 1, 1, 1));
    next_cycle();
    check("tdc_trim follows CTRL", tdc_trim == 1'b1);
    read_reg(STATUS, data);
    check("STATUS reads code and band", data == {5'b00000, 3'd6, 8'd37});
    read_reg(HOPTC, data);
    check("HOPTC resets to 36", data == 16'd36);
    write_reg(HOPTC, 16'h00C8);
    read_reg(HOPTC, data);
    check("HOPTC reads back a write", data == 16'd200);
    write_reg(HOPTC, 16'd36);

    // Range flags ignored during the offset trim
    set_tdc(2, 0, 1);
    next_cycle();
    check("trim ignores a late flag", dut.code == 5'sd2 && !dut.range_flag);
    set_tdc(-1, 1, 0);
    next_cycle();
    check("trim ignores an early flag", dut.code == -5'sd1 && !dut.range_flag);
    set_tdc(0, 0, 0);
    write_reg(CTRL, ctrl_word(BYPASS, 9, 1, 0, 1));
    next_cycle();
    check("tdc_trim clears with CTRL", tdc_trim == 1'b0);

    // Decode, bubble and range flags, from the code registered on the
    // falling edge
    tdc_t = 16'b0000_0010_1111_1111;
    #1 check("code waits for the falling edge", dut.code == 5'sd0);
    next_cycle();
    check("bubble counts ones (+1)", dut.code == 5'sd1);
    set_tdc(-8, 0, 0);
    next_cycle();
    check("empty thermometer gives -8", dut.code == -5'sd8);
    set_tdc(3, 1, 0);
    next_cycle();
    check("early forces -8", dut.code == -5'sd8 && dut.range_flag);
    set_tdc(-3, 0, 1);
    next_cycle();
    check("late forces +8", dut.code == 5'sd8 && dut.range_flag);

    // KI = 9, no gear: code +4 moves one LSB in 128 cycles
    set_tdc(4, 0, 0);
    start_loop(BYPASS, 100, 0, 9, 0);
    next_cycle();
    check("bypass loads {PRESET, PRELOAD}", accumulator() == {8'd100, 14'd0});
    write_reg(CTRL, ctrl_word(TRACK, 9, 0, 0, 1));
    repeat (128) next_cycle();
    check("KI 9 after 127 cycles", accumulator() == 22'(100 * 16384 + 127 * 128));
    check("pfd_en high in track", pfd_en == 1'b1);
    next_cycle();
    check("KI 9 one LSB after 128 cycles", accumulator() == 22'(101 * 16384));
    set_tdc_after_edge(-3, 0, 0);
    previous = accumulator();
    next_cycle();
    check("KI 9 code -3 steps -96", accumulator() == previous - 22'd96);

    // KI = 3, no gear, flag: full-scale code moves one LSB a cycle
    start_loop(TRACK, 100, 0, 3, 0);
    set_tdc(0, 0, 1);
    next_cycle();
    previous = accumulator();
    repeat (10) next_cycle();
    check("KI 3 flagged code +8 gives 10 LSB in 10 cycles", accumulator() == previous + 22'(10 * 16384));

    // Hold freezes the accumulator and lowers pfd_en
    write_reg(CTRL, ctrl_word(HOLD, 3, 0, 0, 1));
    next_cycle();
    previous = accumulator();
    repeat (10) next_cycle();
    check("hold freezes the accumulator", accumulator() == previous && pfd_en == 1'b0);
    write_reg(CTRL, ctrl_word(TRACK, 3, 0, 0, 1));
    repeat (2) next_cycle();
    check("track continues from the held value", accumulator() == previous + 22'd16384);

    // Saturation at both ends
    set_tdc(0, 0, 1);
    start_loop(TRACK, 253, 'h3F0, 3, 0);
    repeat (6) next_cycle();
    check("saturates at 255 and all-ones fraction", accumulator() == 22'h3FFFFF);
    set_tdc(0, 1, 0);
    start_loop(TRACK, 2, 'h010, 3, 0);
    repeat (6) next_cycle();
    check("saturates at 0", accumulator() == 22'h000000);

    // ------------------------------------------------------------------------
    // Slew gear
    // ------------------------------------------------------------------------
    // Flag held: SLEW (1/1024 LSB) a cycle with the flag's sign
    write_reg(SLEW, 16'd200);
    set_tdc(0, 0, 1);
    start_loop(TRACK, 80, 0, 9, 1);
    ok = 1'b1;
    next_cycle();
    repeat (20) begin
      previous = accumulator();
      next_cycle();
      ok &= (accumulator() == previous + 22'(200 * 16)) && dut.geared;
    end
    check("late flag held: +SLEW a cycle, geared", ok);
    set_tdc_after_edge(0, 1, 0);
    previous = accumulator();
    next_cycle();
    check("early flag: -SLEW", accumulator() == previous - 22'(200 * 16));

    // In range while geared: tracking KI
    set_tdc_after_edge(6, 0, 0);
    previous = accumulator();
    next_cycle();
    check("geared in range: KI 9 code +6 steps 192", accumulator() == previous + 22'd192 && dut.geared);

    // The gear ends at lock: 32 cycles within the window
    set_tdc_after_edge(3, 0, 0);
    cycles = 0;
    while (!lock && cycles < 40) begin
      next_cycle();
      cycles++;
    end
    check("lock after 32 cycles within +-4 steps", lock && cycles == 32);
    next_cycle();
    check("gear released on the first update after lock", !dut.geared);
    set_tdc_after_edge(0, 0, 1);
    previous = accumulator();
    next_cycle();
    check("flag after lock: full-scale code at KI 9", accumulator() == previous + 22'd256);
    write_reg(SLEW, 16'd123);

    // A code outside the window restarts the lock count
    start_loop(TRACK, 128, 0, 9, 1);
    set_tdc(2, 0, 0);
    repeat (20) next_cycle();
    set_tdc_after_edge(5, 0, 0);
    set_tdc_after_edge(-4, 0, 0);
    repeat (30) next_cycle();
    check("code 5 restarts the lock count", !lock);
    repeat (2) next_cycle();
    check("lock 32 cycles after the last code outside", lock);
    write_reg(LOCKWIN, 16'd80);
    set_tdc_after_edge(5, 0, 0);
    repeat (2) next_cycle();
    check("wider window holds lock at code 5", lock);
    write_reg(LOCKWIN, 16'd64);

    // ------------------------------------------------------------------------
    // Loss of lock
    // ------------------------------------------------------------------------
    // Not armed before the first lock
    set_tdc(0, 0, 1);
    start_loop(TRACK, 20, 0, 9, 1);
    repeat (100) next_cycle();
    check("100 flagged cycles before the first lock: no lol", !lol && !lock);

    // Armed after lock: 63 flagged cycles pass, the 64th sets lol
    set_tdc_after_edge(1, 0, 0);
    repeat (33) next_cycle();
    check("locked before the flag run", lock && dut.lol_armed);
    set_tdc_after_edge(0, 1, 0);
    repeat (63) next_cycle();
    check("63 flagged cycles: no lol", !lol);
    set_tdc_after_edge(0, 0, 1);
    next_cycle();
    check("64 flagged cycles: lol, and lock drops", lol && !lock);
    set_tdc_after_edge(0, 0, 0);
    repeat (40) next_cycle();
    check("lol held after the flags stop", lol);
    read_reg(STATUS, data);
    check("STATUS shows lol", data[13] == 1'b1);
    write_reg(CTRL, ctrl_word(TRACK, 9, 1, 0, 1, 1));
    repeat (2) next_cycle();
    check("lol cleared through CTRL", !lol);

    // Reference stopped for 2 us while locked
    start_loop(TRACK, 128, 0, 9, 0);
    set_tdc(0, 0, 0);
    repeat (40) next_cycle();
    check("locked before the reference stops", lock && pfd_en);
    @(posedge ref_clk);
    #5;
    ref_run   = 1'b0;
    stop_time = $realtime;
    lol_time  = 0.0;
    fork
      begin
        wait (lol);
        lol_time = $realtime;
      end
      #2000;
    join_any
    disable fork;
    check("lol within 200 ns of the last ref edge", lol && lol_time - stop_time < 195.0);
    $display("     lol %0.1f ns after the last ref edge", lol_time - stop_time + 5.0);
    check("pfd_en low and lock low with ref stopped", !pfd_en && !lock);
    #(2000.0 - (lol_time - stop_time));
    ref_run = 1'b1;
    repeat (10) next_cycle();
    check("lol and pfd_en low held after ref returns", lol && !pfd_en);
    write_reg(CTRL, ctrl_word(TRACK, 9, 0, 0, 1, 1));
    repeat (6) next_cycle();
    check("watchdog cleared through CTRL", !lol && pfd_en);

    // ------------------------------------------------------------------------
    // Relock after hold
    // ------------------------------------------------------------------------
    write_reg(CTRL, ctrl_word(HOLD, 9, 0, 0, 1));
    previous = accumulator();
    repeat (5) next_cycle();
    check("hold: lock low, pfd_en low, accumulator frozen", !lock && !pfd_en && accumulator() == previous);
    set_tdc(0, 0, 1);
    write_reg(CTRL, ctrl_word(RELOCK, 9, 0, 0, 1));
    repeat (2) next_cycle();
    check("relock enters geared with gear off in CTRL", dut.geared);
    previous = accumulator();
    next_cycle();
    check("relock slews while flagged", accumulator() == previous + 22'(123 * 16));
    set_tdc_after_edge(0, 0, 0);
    repeat (33) next_cycle();
    check("relock locks and leaves the gear", lock && !dut.geared && pfd_en);

    // ------------------------------------------------------------------------
    // Carry and borrow: no extra LSB for more than one div4 cycle
    // ------------------------------------------------------------------------
    set_tdc(1, 0, 0);
    start_loop(BYPASS, 100, 'h3F8, 9, 0);
    repeat (2) next_cycle();
    off_run_max = 0;
    off_strobe_changes = 0;
    write_reg(CTRL, ctrl_word(TRACK, 9, 0, 0, 1));
    repeat (40) next_cycle();
    check("carry reaches code 101", dac == 8'd101);
    set_tdc_after_edge(-1, 0, 0);
    repeat (100) next_cycle();
    check("borrow returns to code 100", dac == 8'd100);
    check("dac sum within one LSB of its target across carry and borrow", off_run_max <= 1);
    $display("     longest run one LSB off: %0d div4 cycles", off_run_max);
    check("dac, dith and band change only on the div4 strobe", off_strobe_changes == 0);

    // ------------------------------------------------------------------------
    // Offset trim
    // ------------------------------------------------------------------------
    // 8 codes of +2 and 8 of +3 average to 2.5 (40 sixteenths), flags ignored
    start_loop(BYPASS, 128, 0, 9, 0);
    set_tdc_after_edge(2, 1, 0);
    write_reg(CTRL, ctrl_word(TRACK, 9, 0, 1, 1));
    previous = accumulator();
    for (int cycle = 0; cycle < 24; cycle++)
      set_tdc_after_edge((cycle % 2 == 0) ? 3 : 2, cycle % 3 == 0, cycle % 5 == 0);
    next_cycle();
    read_reg(TRIM, data);
    check("trim average of 2 and 3 with flags set is 40/16", data == {1'b1, 6'd0, 9'sd40});
    check("accumulator frozen and pfd_en low while trimming", accumulator() == previous && !pfd_en);
    set_tdc(3, 0, 0);
    write_reg(CTRL, ctrl_word(TRACK, 9, 0, 0, 1));
    next_cycle();
    @(posedge ref_clk);
    previous = accumulator();
    next_cycle();
    check("trimmed code +3 steps (48 - 40) << 1", accumulator() == previous + 22'd16);
    set_tdc_after_edge(0, 0, 1);
    previous = accumulator();
    next_cycle();
    check("flagged code keeps full scale", accumulator() == previous + 22'd256);

    // Negative average and a port write
    write_reg(CTRL, ctrl_word(HOLD, 9, 0, 0, 1));
    set_tdc(-5, 0, 0);
    write_reg(CTRL, ctrl_word(HOLD, 9, 0, 1, 1));
    repeat (20) next_cycle();
    read_reg(TRIM, data);
    check("trim average of -5 is -80/16", data == {1'b1, 6'd0, 9'h1B0});
    write_reg(CTRL, ctrl_word(HOLD, 9, 0, 0, 1));
    write_reg(TRIM, 16'h0123);
    read_reg(TRIM, data);
    check("TRIM reads back a write", data == 16'h0123);
    write_reg(TRIM, 16'h0000);

    // ------------------------------------------------------------------------
    // Delta-sigma
    // ------------------------------------------------------------------------
    // The count starts once the carries of the new fraction have passed
    // through all eight bits of the modulator
    foreach (fraction_cases[i]) begin
      set_tdc(0, 0, 0);
      start_loop(TRACK, 128, fraction_cases[i], 9, 0);
      repeat (4) next_cycle();
      count_dith(512, ones);
      check($sformatf("dither mean of fraction 0x%03h is %0d/256", 10'(fraction_cases[i]),
                      fraction_cases[i] >> 2),
            ones == 2 * (fraction_cases[i] >> 2));
    end

    write_reg(CTRL, ctrl_word(TRACK, 9, 0, 0, 0));
    repeat (2) next_cycle();
    count_dith(256, ones);
    check("dsm enable clear holds dith low", ones == 0);

    // The bus is taken well clear of its update at the extremes of div4
    foreach (div4_halves[i]) begin
      div4_half = div4_halves[i];
      set_tdc(8, 0, 0);
      start_loop(TRACK, 128, 0, 9, 0);
      ok = 1'b1;
      repeat (400) begin
        @(posedge div4_clk);
        if (dut.drive.strobe) ok &= ($realtime - last_ref_fall > 1.0) && ($realtime - last_ref_fall < 19.0);
      end
      check($sformatf("div4 strobe at %0.0f MHz is 1 ns clear of the ref update",
                      500.0 / div4_halves[i]), ok);
    end


    // ------------------------------------------------------------------------
    // Divider
    // ------------------------------------------------------------------------
    divide(300 * 16384, 308 * 16384, ones);
    check("300 / 308 gives 3989/4096", ones == 3989);
    divide(308 * 16384, 300 * 16384, ones);
    check("308 / 300 gives 4205/4096", ones == 4205);
    divide(4587, 4096, ones);
    check("4587 / 4096 gives 4587/4096", ones == 4587);
    divide(1300, 300, ones);
    check("1300 / 300 saturates at 16383", ones == 16383);
    divide(5, 0, ones);
    check("division by zero saturates", ones == 16383);
    divide(0, 300, ones);
    check("0 / 300 gives 0", ones == 0);

    // ------------------------------------------------------------------------
    // Calibration registers
    // ------------------------------------------------------------------------
    read_reg(HOPK, data);
    check("HOPK reads 180", data == 16'd180);
    read_reg(HOPWIN, data);
    check("HOPWIN reads 161 and 98", data == {8'd161, 8'd98});
    read_reg(NOMUP, data);
    check("NOMUP reads 1/1.178 (3476)", data == 16'd3476);
    read_reg(NOMDOWN, data);
    check("NOMDOWN reads 1.178 (4827)", data == 16'd4827);
    read_ratio(2, 0, data);
    check("ratio up of pair 2 resets to 1/1.178", data == 16'd3476);
    write_ratio(5, 1, 'h1234);
    read_ratio(5, 1, data);
    check("ratio down of pair 5 reads back a write", data == 16'h1234);
    read_ratio(5, 0, data);
    check("ratio up of pair 5 kept", data == 16'd3476);
    read_ratio(7, 0, data);
    check("pair 7 reads 0", data == 16'd0);
    write_reg(BANDS, 16'h00A5);
    read_reg(BANDS, data);
    check("BANDS reads back the usable bands", data[7:0] == 8'hA5 && data[11:8] == 4'd0);

    // ------------------------------------------------------------------------
    // Hops from both window edges
    // ------------------------------------------------------------------------
    write_reg(BANDS, 16'h00FF);
    write_ratio(2, 1, 4588);
    write_ratio(3, 0, 3657);
    set_tdc(0, 0, 0);
    write_reg(CTRL, ctrl_word(BYPASS, 9, 0, 0, 1));
    write_reg(PRESET, 16'h0361);
    write_reg(PRELOAD, 16'h0000);
    write_reg(CTRL, ctrl_word(TRACK, 9, 0, 0, 1, 0, 0, 1));
    repeat (3) next_cycle();
    check("no hop before the landing is computed", dut.loop_band == 3'd3);
    repeat (15) next_cycle();
    check("hop down from code 97 in band 3 lands in band 2",
          dut.loop_band == 3'd2 && accumulator() == 22'(landing(180, 97 * 16384, 4588, 36, 98 * 16, 1)));
    $display("     landed at %0.3f (code 97 * 1.12 about K = 180 gives %0.3f, one code below the edge %0.3f more)",
             real'(accumulator()) / 16384.0, (180.0 + 97.0) * 4588.0 / 4096.0 - 180.0,
             36.0 / 1024.0 * 4588.0 / 4096.0);
    repeat (4) next_cycle();
    previous = accumulator();
    check("band and code reach the DAC together", band == 3'd2 && dac == previous[21:14]);

    write_reg(CTRL, ctrl_word(BYPASS, 9, 0, 0, 1));
    repeat (16) next_cycle();
    write_reg(PRESET, 16'h03A2);
    write_reg(CTRL, ctrl_word(TRACK, 9, 0, 0, 1, 0, 0, 1));
    repeat (18) next_cycle();
    check("hop up from code 162 in band 3 lands in band 4",
          dut.loop_band == 3'd4 && accumulator() == 22'(landing(180, 162 * 16384, 3657, 36, 162 * 16, 0)));

    // Refinement: the code moves after the hop, and 128 cycles later the
    // ratio of the pair becomes (K + c) / (K + c before the hop)
    write_reg(CTRL, ctrl_word(BYPASS, 9, 0, 0, 1));
    repeat (16) next_cycle();
    write_reg(PRESET, 16'h0361);
    set_tdc(4, 0, 0);
    write_reg(CTRL, ctrl_word(TRACK, 9, 0, 0, 1, 0, 0, 1));
    repeat (200) next_cycle();
    read_ratio(2, 1, data);
    check("ratio down of pair 2 refined after the hop",
          data > 16'd4588 && data < 16'd4700 &&
          data == 16'(ratio_of(0, dut.band_cal.divide_numerator, dut.band_cal.divide_denominator)));
    $display("     refined ratio %0d/4096", data);
    read_ratio(2, 0, data);
    check("ratio up of pair 2 untouched by a down hop", data == 16'd3476);

    // End bands and unusable neighbours saturate instead of hopping
    set_tdc(0, 0, 0);
    write_reg(CTRL, ctrl_word(BYPASS, 9, 0, 0, 1));
    write_reg(PRESET, 16'h0050);
    write_reg(CTRL, ctrl_word(TRACK, 3, 0, 0, 1, 0, 0, 1));
    repeat (4) next_cycle();
    check("band 0 below the window stays", dut.loop_band == 3'd0 && accumulator() >> 14 == 80);
    set_tdc(0, 1, 0);
    repeat (100) next_cycle();
    check("band 0 saturates at code 0", dut.loop_band == 3'd0 && accumulator() == 0);
    set_tdc(0, 0, 0);
    write_reg(CTRL, ctrl_word(BYPASS, 9, 0, 0, 1));
    write_reg(PRESET, 16'h07B0);
    write_reg(CTRL, ctrl_word(TRACK, 9, 0, 0, 1, 0, 0, 1));
    repeat (4) next_cycle();
    check("band 7 above the window stays", dut.loop_band == 3'd7);
    write_reg(BANDS, 16'h00FD);
    write_reg(CTRL, ctrl_word(BYPASS, 9, 0, 0, 1));
    write_reg(PRESET, 16'h0261);
    write_reg(CTRL, ctrl_word(TRACK, 9, 0, 0, 1, 0, 0, 1));
    repeat (4) next_cycle();
    check("no hop into an unusable band", dut.loop_band == 3'd2);
    write_reg(CTRL, ctrl_word(TRACK, 9, 0, 0, 1, 0, 0, 0));
    write_reg(PRESET, 16'h0461);
    write_reg(BANDS, 16'h00FF);
    write_reg(CTRL, ctrl_word(BYPASS, 9, 0, 0, 1));
    write_reg(CTRL, ctrl_word(TRACK, 9, 0, 0, 1, 0, 0, 0));
    repeat (4) next_cycle();
    check("no hop with hops off", dut.loop_band == 3'd4);

    // ------------------------------------------------------------------------
    // Start-up sequence with div8 set by band and the TDC at zero
    // ------------------------------------------------------------------------
    // A ring of 590 + 60 * band MHz is below 847 MHz (800 MHz times the
    // square root of 1.12) up to band 4, so the search ends at band 4. The
    // TDC reads one, so every band locks.
    write_reg(CTRL, ctrl_word(BYPASS, 9, 1, 0, 1));
    div8_mode = DIV8_BY_BAND;
    set_tdc(1, 0, 0);
    write_reg(CTRL, ctrl_word(BYPASS, 9, 1, 0, 1, 0, 1, 0));
    cycles = 0;
    while (!cal_done && !cal_fail && cycles < 3000) begin
      next_cycle();
      cycles++;
      if (dut.band_cal.state == 4'd5 && dut.band_cal.phase == 2'd0 && dut.band_cal.timer == 11'd2)
        check("search ends at band 4", dut.band_cal.target_band == 3'd4);
    end
    check("calibration done, no cal_fail", cal_done && !cal_fail);
    $display("     calibration took %0d reference cycles", cycles);
    read_reg(BANDS, data);
    check("every band usable", data[7:0] == 8'hFF);
    read_reg(CTRL, data);
    check("calibration leaves track with hops on", data[1:0] == TRACK && data[15]);
    check("calibration returns to band 4, locked", dut.loop_band == 3'd4 && lock);
    read_reg(COUNT, data);
    check("last count, of band 5, is 71 or 72 (890 MHz)", data == 16'd71 || data == 16'd72);
    read_ratio(4, 0, data);
    check("ratio up of pair 4 measured near 1 / 1.178", data >= 16'd3469 && data <= 16'd3483);
    read_ratio(3, 1, data);
    check("ratio down of pair 3 measured near 1.178", data >= 16'd4819 && data <= 16'd4835);

    // Dead ring: the count is zero, the search ends at band 7, and band 7
    // never reaches 800 MHz
    div8_mode = DIV8_STOPPED;
    set_tdc(0, 0, 1);
    write_reg(CTRL, ctrl_word(BYPASS, 9, 1, 0, 1, 0, 1, 0));
    repeat (2) next_cycle();
    cycles = 2;
    while (!cal_done && !cal_fail && cycles < 3000) begin
      next_cycle();
      cycles++;
    end
    check("dead ring raises cal_fail", cal_fail && !cal_done);
    $display("     cal_fail after %0d reference cycles", cycles);
    next_cycle();
    check("cal_fail leaves the loop open", !pfd_en);
    div8_mode = DIV8_FROM_DIV4;
    write_reg(CTRL, ctrl_word(BYPASS, 9, 0, 0, 1));

    check("no unknown output after reset", unknown_events == 0);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "bhiclk_ctrl_tb failed");
    $finish;
  end

endmodule
