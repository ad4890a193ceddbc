# ------------------------------------------------------------------------------
# bhiclk_ctrl.sdc   Clocks, crossings and ports of bhiclk_ctrl
# ------------------------------------------------------------------------------

current_design bhiclk_ctrl

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# The divider taps are constrained at the top ring frequency of the fast
# corner, 1.88 GHz, which bounds the slower corners too. fb is the divider
# output, a sixteenth of the ring.
set ref_period  20.000
set div4_period  2.128
set div8_period  4.255
set fb_period    8.511

create_clock -name ref_clk  -period $ref_period  [get_ports ref_clk]
create_clock -name div4_clk -period $div4_period [get_ports div4_clk]
create_clock -name div8_clk -period $div8_period [get_ports div8_clk]
create_clock -name fb_clk   -period $fb_period   [get_ports fb_clk]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ------------------------------------------------------------------------------
# On-chip variation
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# TDC inputs
# ------------------------------------------------------------------------------
# The TDC converts on the rising edge of ref and holds its code until the next
# start edge. The logic samples it on the falling edge. The latency reaches
# 5.33 ns at ss, 1.71 V, -40 C, and start follows ref by at least 0.3 ns.
set tdc_inputs [get_ports {tdc_t[*] tdc_early tdc_late}]
set_input_delay -clock ref_clk -max 5.500 $tdc_inputs
set_input_delay -clock ref_clk -min 0.300 $tdc_inputs

# ------------------------------------------------------------------------------
# Register port
# ------------------------------------------------------------------------------
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay  -clock ref_clk -max 6.000 $register_inputs
set_input_delay  -clock ref_clk -min 1.000 $register_inputs
set_output_delay -clock ref_clk -max 6.000 [get_ports {reg_rdata[*]}]
set_output_delay -clock ref_clk -min 0.000 [get_ports {reg_rdata[*]}]

# ------------------------------------------------------------------------------
# Outputs to the analog blocks and status
# ------------------------------------------------------------------------------
# pfd_en, tdc_trim and the status leave on either edge of ref and must be
# settled 2 ns before the next rising edge reaches the PFD and TDC front.
set ref_outputs [get_ports {tdc_trim pfd_en lock lol cal_done cal_fail}]
set_output_delay -clock ref_clk -max 2.000 $ref_outputs
set_output_delay -clock ref_clk -min 0.000 $ref_outputs

# Code, dither and band change together on one div4 edge. Every bit must
# settle at the DAC and the band switches a quarter of the div4 period
# before the next edge. The DAC and the switches have no clock of their own,
# so the budget counts from the div4 edge at the output flops. Counted from
# div4_clk at the port, the clock tree's 0.7 ns and the flops' 0.8 ns at the
# slow corner already exceed it.
set div4_outputs   [get_ports {dac[*] dith band[*]}]
set div4_reference [get_pins {drive.dac[0]*/CLK}]
set_output_delay -clock div4_clk -reference_pin $div4_reference -max 0.500 $div4_outputs
set_output_delay -clock div4_clk -reference_pin $div4_reference -min 0.000 $div4_outputs

# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------
# rst_n is asynchronous. Its release reaches each domain through that
# domain's two-flop reset synchronizer (bhiclk_reset_sync), and bias_en
# follows it through a buffer.
set_input_delay  -clock ref_clk 0.000 [get_ports rst_n]
set_output_delay -clock ref_clk 0.000 [get_ports bias_en]
set_false_path -from [get_ports rst_n] -to [get_cells {*_reset.stages*}]
set_max_delay 2.000 -from [get_ports rst_n] -to [get_ports bias_en]
set_false_path -hold -from [get_ports rst_n] -to [get_ports bias_en]

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# Each crossing keeps a bound on its data path and drops its hold check.

# Strobe synchronizer of the DAC drive. ref itself is sampled by the first
# of three div4 flops.
set strobe_first [get_cells {drive.ref_sync[0]*}]
set_max_delay -ignore_clock_latency $div4_period -from [get_clocks ref_clk] -to $strobe_first
set_false_path -hold -from [get_clocks ref_clk] -to $strobe_first

# Code, fraction, band and run from the ref domain, sampled on every div4
# edge. Only the sample on the strobe, two to three div4 periods after they
# change, is kept.
set strobe_bus [get_cells {drive.code_sample* drive.band_sample* drive.fraction_sample* drive.run_sample*}]
set_max_delay -ignore_clock_latency $div4_period -from [get_clocks ref_clk] -to $strobe_bus
set_false_path -hold -from [get_clocks ref_clk] -to $strobe_bus

# Gray counter on div8 into the first stage of its two-flop synchronizer on
# the falling edge of ref. The bound keeps the bits' skew under one count.
set gray_first [get_cells {frequency.gray_meta*}]
set_max_delay -ignore_clock_latency $div8_period -from [get_clocks div8_clk] -to $gray_first
set_false_path -hold -from [get_clocks div8_clk] -to $gray_first

# Reference Gray count and clear toggle into the first stage of the
# watchdog's synchronizers on fb.
set watchdog_first [get_cells {watchdog.ref_sync[0]* watchdog.ref_sync[1]* watchdog.clear_sync[0]*}]
set_max_delay -ignore_clock_latency 5.000 -from [get_clocks ref_clk] -to $watchdog_first
set_false_path -hold -from [get_clocks ref_clk] -to $watchdog_first

# The watchdog flag on fb gates lock, lol and pfd_en directly, because ref
# may have stopped, and reaches STATUS through a two-flop synchronizer on ref.
set watchdog_flag [get_cells {watchdog.ref_lost*}]
set_max_delay -ignore_clock_latency 10.000 -from $watchdog_flag -to [get_clocks ref_clk]
set_false_path -hold -from $watchdog_flag -to [get_clocks ref_clk]
