* ------------------------------------------------------------------------------
* loop_hold.sp   Oscillator part with the logic preloaded in hold
* ------------------------------------------------------------------------------
* The driver sets ref_delay, hold_after and hold_stop and includes the
* operating point. Every node is written from hold_after on, for the
* snapshot that starts the whole loop.

.csparam hold_after = {hold_after}
.csparam hold_stop  = {hold_stop}
.options method=trap

.include loop_io.sp

xana ref pfd_en bias_en d0 d1 d2 d3 d4 d5 d6 d7 dith b0 b1 b2 clk_out fb div4 div8
+ vdd 0 loop_oscpart
cload clk_out 0 100f

* no TDC in this run, its outputs rest low
rtdc0  t0  0 10k
rtdc1  t1  0 10k
rtdc2  t2  0 10k
rtdc3  t3  0 10k
rtdc4  t4  0 10k
rtdc5  t5  0 10k
rtdc6  t6  0 10k
rtdc7  t7  0 10k
rtdc8  t8  0 10k
rtdc9  t9  0 10k
rtdc10 t10 0 10k
rtdc11 t11 0 10k
rtdc12 t12 0 10k
rtdc13 t13 0 10k
rtdc14 t14 0 10k
rtdc15 t15 0 10k
rtdce  early 0 10k
rtdcl  late  0 10k

.ic v(xana.xring.n1)=0

.control
set num_threads=1
set filetype=ascii
tran 25p $&hold_stop $&hold_after 25p
write hold.raw
.endc
