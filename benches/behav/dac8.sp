* ------------------------------------------------------------------------------
* dac8.sp   Behavioural current DAC, 0.78 uA a code
* ------------------------------------------------------------------------------
.subckt dac8 d0 d1 d2 d3 d4 d5 d6 d7 dith vbr ictl vdd vss
.param ilsb=0.78125e-6
bsink ictl vss i = ilsb * (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4)
+ + 32*v(d5) + 64*v(d6) + 128*v(d7) + v(dith)) / vdd
.ends dac8
