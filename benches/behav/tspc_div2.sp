* ------------------------------------------------------------------------------
* tspc_div2.sp   Behavioural divide by two
* ------------------------------------------------------------------------------
.subckt tspc_div2 clk q qb vdd vss
.model div_in  adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model div_ff  d_tff clk_delay=30p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model div_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=40p t_fall=40p
.model div_zero d_pulldown
.model div_one d_pullup
ain [clk] [dclk] div_in
aone one_high div_one
azero zero_low div_zero
aff one_high dclk zero_low zero_low dq dqb div_ff
aout [dq dqb] [q qb] div_out
.ends tspc_div2
