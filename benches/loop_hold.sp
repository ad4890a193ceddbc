* ------------------------------------------------------------------------------
* loop_hold.sp   Oscillator part with the logic preloaded in hold
* ------------------------------------------------------------------------------
* The driver sets ref_delay, hold_after and hold_stop and includes the
* operating point. Every node is written from hold_after on, for the
* snapshot that starts the whole loop. The divider delays after the ring
* edge, at the lock band and code, are echoed as "divider div4 div8 fb" for
* the model's tables.

.csparam hold_after = {hold_after}
.csparam hold_stop  = {hold_stop}
.csparam vhalf      = {vdd/2}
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
* A code model in the circuit makes ngspice lower trtol to 1 for every
* device. The loop runs keep the default of 7, which the fit and oscillator
* runs use, and take about 40 % less time.
set xtrtol=7
set filetype=ascii
option klu
tran 25p $&hold_stop $&hold_after 25p
write hold.raw

* Divider delays, from the ring edge before each output edge
let tdel = hold_stop - 24n
let to1 = -1
let to2 = -1
let t4 = -1
let t8 = -1
let t16 = -1
meas tran to1 when v(xana.osc)=$&vhalf rise=1 td=$&tdel
meas tran to2 when v(xana.osc)=$&vhalf rise=2 td=$&tdel
meas tran t4 when v(div4)=$&vhalf cross=1 td=$&to2
meas tran t8 when v(div8)=$&vhalf cross=1 td=$&to2
meas tran t16 when v(fb)=$&vhalf cross=1 td=$&to2
if to1 > 0 & to2 > 0 & t4 > 0 & t8 > 0 & t16 > 0
  let period = to2 - to1
  let d4 = t4 - to1 - period*floor((t4 - to1)/period)
  let d8 = t8 - to1 - period*floor((t8 - to1)/period)
  let d16 = t16 - to1 - period*floor((t16 - to1)/period)
  echo "divider $&d4 $&d8 $&d16"
end
.endc
