# ------------------------------------------------------------------------------
# power_activity.tcl   Switching activity for the final power report
# ------------------------------------------------------------------------------

# Clocks run at their SDC frequencies. In lock a reference cycle changes a
# few low bits of the TDC code, the accumulator and the sequencer's counters,
# and the register port is idle, so data nets get 0.1 toggles a ref cycle.
set_power_activity -global -activity 0.1 -clock [get_clocks ref_clk]
set_power_activity -input -activity 0.1 -clock [get_clocks ref_clk]
set_power_activity -input_ports [get_ports {reg_addr[*] reg_wdata[*] reg_we}] -activity 0.0

# The modulator's bits change about every other div4 cycle
set modulator [get_cells {drive.phase* drive.carry*}]
set_power_activity -pins [get_pins -of_objects $modulator -filter "direction == output"] \
  -activity 0.5 -clock [get_clocks div4_clk]
