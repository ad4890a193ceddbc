* ------------------------------------------------------------------------------
* pfd.sp   Behavioural tristate PFD with 120 ps reset
* ------------------------------------------------------------------------------
.subckt pfd ref fb pfd_en up upb dn dnb vdd vss
.model pfd_in  adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model pfd_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=30p t_fall=30p
.model pfd_ff  d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model pfd_nand d_nand rise_delay=120p fall_delay=120p
.model pfd_inv d_inverter rise_delay=1p fall_delay=1p
ain [ref fb pfd_en] [dref dfb den] pfd_in
aone one_high pfd_one
.model pfd_one d_pullup
aenb den denb pfd_inv
arst [dup ddn] rstb pfd_nand
.model pfd_or d_or rise_delay=1p fall_delay=1p
arstinv rstb rst pfd_inv
aclr [rst denb] clr pfd_or
aup one_high dref nul clr dup dupb pfd_ff
adn one_high dfb  nul clr ddn ddnb pfd_ff
anul nul pfd_zero
.model pfd_zero d_pulldown
aout [dup dupb ddn ddnb] [up upb dn dnb] pfd_out
.ends pfd
