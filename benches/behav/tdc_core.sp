* ------------------------------------------------------------------------------
* tdc_core.sp   Behavioural TDC, 10 ps step, held until next start
* ------------------------------------------------------------------------------
* A tristate detector charges chold by the start-to-stop interval. The charge
* is cleared 12 to 18 ns after start, after the logic has sampled it.
.subckt tdc_core start stop t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ t15 vdd vss
.model core_in  adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model core_ff  d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model core_and d_and rise_delay=20p fall_delay=20p
.model core_inv d_inverter rise_delay=1p fall_delay=1p
.model core_d2  d_buffer rise_delay=2n fall_delay=2n
.model core_d8  d_buffer rise_delay=8n fall_delay=8n
.model core_one d_pullup
.model core_zero d_pulldown
.model core_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=5p t_fall=5p
ain [start stop] [dstart dstop] core_in
aone one_high core_one
azero zero_low core_zero
arst [dup ddn] rst core_and
aup one_high dstart zero_low rst dup dupb core_ff
adn one_high dstop  zero_low rst ddn ddnb core_ff
anot dstart nstart core_inv
adl2 nstart nstartd core_d2
adl8 dstart startd core_d8
aclr [nstartd startd] clr core_and
aout [dup ddn clr] [up dn clear] core_out
bcharge vss hold i = 1e-3 * (v(up) - v(dn)) - 1e-2 * v(hold) * v(clear)
chold hold vss 0.1p
rhold hold vss 1g
* 10 ps gives 0.1 V on hold
.param vstep=0.1
bt0  t0  vss v = v(hold) > -7.5*vstep ? v(vdd) : 0
bt1  t1  vss v = v(hold) > -6.5*vstep ? v(vdd) : 0
bt2  t2  vss v = v(hold) > -5.5*vstep ? v(vdd) : 0
bt3  t3  vss v = v(hold) > -4.5*vstep ? v(vdd) : 0
bt4  t4  vss v = v(hold) > -3.5*vstep ? v(vdd) : 0
bt5  t5  vss v = v(hold) > -2.5*vstep ? v(vdd) : 0
bt6  t6  vss v = v(hold) > -1.5*vstep ? v(vdd) : 0
bt7  t7  vss v = v(hold) > -0.5*vstep ? v(vdd) : 0
bt8  t8  vss v = v(hold) >  0.5*vstep ? v(vdd) : 0
bt9  t9  vss v = v(hold) >  1.5*vstep ? v(vdd) : 0
bt10 t10 vss v = v(hold) >  2.5*vstep ? v(vdd) : 0
bt11 t11 vss v = v(hold) >  3.5*vstep ? v(vdd) : 0
bt12 t12 vss v = v(hold) >  4.5*vstep ? v(vdd) : 0
bt13 t13 vss v = v(hold) >  5.5*vstep ? v(vdd) : 0
bt14 t14 vss v = v(hold) >  6.5*vstep ? v(vdd) : 0
bt15 t15 vss v = v(hold) >  7.5*vstep ? v(vdd) : 0
.ends tdc_core
