* ------------------------------------------------------------------------------
* loop_settle.sp   Behavioural ring, divider and buffer for the settling run
* ------------------------------------------------------------------------------
* Fitted at the corner by loop.sh, which sets the parameters: ictl_volts (the
* ring's control node at the operating point of the preset code), fit_i0 to
* fit_i2 and fit_f0 to fit_f2 (three points of frequency against the DAC and
* V2I current in the preset band) and start_time (0, as the preloaded code
* drives the DAC from the start). The deck sets the ring phase at t = 0 on
* node osc.

* ------------------------------------------------------------------------------
* Ring: phase integrator, one volt a ring cycle on osc
* ------------------------------------------------------------------------------
.subckt ring ictl vbr b0 b1 b2 osc oscb vdd vss
vhold  hold  vss {ictl_volts}
vsense hold  ictl 0
* Lagrange parabola through the three fit points, in MHz
bfreq  vss osc i = 1e-9 * 1e6 * (u(time - start_time)) * (
+   fit_f0 * (i(vsense) - fit_i1) * (i(vsense) - fit_i2) / ((fit_i0 - fit_i1) * (fit_i0 - fit_i2))
+ + fit_f1 * (i(vsense) - fit_i0) * (i(vsense) - fit_i2) / ((fit_i1 - fit_i0) * (fit_i1 - fit_i2))
+ + fit_f2 * (i(vsense) - fit_i0) * (i(vsense) - fit_i1) / ((fit_i2 - fit_i0) * (fit_i2 - fit_i1)))
cphase osc vss 1n
rphase osc vss 1e12
boscb  oscb vss v = 0
.ends ring

* ------------------------------------------------------------------------------
* Divider: fb, div8 and div4 from the ring phase, rising at whole periods
* ------------------------------------------------------------------------------
.subckt divider16 clk div4 div8 fb vdd vss
bdiv4 div4 vss v = v(vdd) * (0.5 + 0.5 * tanh(30 * sin(6.283185307 * v(clk) / 4)))
bdiv8 div8 vss v = v(vdd) * (0.5 + 0.5 * tanh(30 * sin(6.283185307 * v(clk) / 8)))
bfb   fb   vss v = v(vdd) * (0.5 + 0.5 * tanh(30 * sin(6.283185307 * v(clk) / 16)))
.ends divider16

* ------------------------------------------------------------------------------
* Output buffer: no output clock in the settling run
* ------------------------------------------------------------------------------
.subckt outbuf in out vdd vss
rout out vss 1k
.ends outbuf
