* ------------------------------------------------------------------------------
* loop_fit.sp   Ring frequency and current over bands and codes
* ------------------------------------------------------------------------------
* One transient steps through band 0 to 7 at codes 75, 107 and 139, one
* segment each, with the bias enabled and the PFD held off. Each segment
* echoes "fit band code period current" for bhiclk_meas preset. An
* operating point first echoes "fit_fixed current", the ring's own fixed
* current, for the model's ring table.

.param fit_start   = 40n
.param fit_segment = 16n
.csparam fit_start   = {fit_start}
.csparam fit_segment = {fit_segment}
.csparam vhalf       = {vdd/2}
.csparam fit_stop    = {fit_start + 24 * fit_segment}
.options method=trap

vana  vdd  0 {vdd}
vdig  vddd 0 {vdd}
vref  ref  0 0

* ------------------------------------------------------------------------------
* Codes: segment s holds band floor(s/3) at code 75 + 32 (s mod 3)
* ------------------------------------------------------------------------------
.func segment() {max(0, floor((time - fit_start) / fit_segment))}
.func fitband() {floor(segment() / 3)}
.func fitcode() {75 + 32 * (segment() - 3 * floor(segment() / 3))}
.func bitof(x, k) {floor(x / 2**k) - 2 * floor(x / 2**(k + 1))}

bsd0 sd0 0 v = {vdd} * bitof(fitcode(), 0)
bsd1 sd1 0 v = {vdd} * bitof(fitcode(), 1)
bsd2 sd2 0 v = {vdd} * bitof(fitcode(), 2)
bsd3 sd3 0 v = {vdd} * bitof(fitcode(), 3)
bsd4 sd4 0 v = {vdd} * bitof(fitcode(), 4)
bsd5 sd5 0 v = {vdd} * bitof(fitcode(), 5)
bsd6 sd6 0 v = {vdd} * bitof(fitcode(), 6)
bsd7 sd7 0 v = {vdd} * bitof(fitcode(), 7)
bsb0 sb0 0 v = {vdd} * bitof(fitband(), 0)
bsb1 sb1 0 v = {vdd} * bitof(fitband(), 1)
bsb2 sb2 0 v = {vdd} * bitof(fitband(), 2)

* 1 kohm and 20 fF give the buffers 20 ps edges from the stepped sources
.subckt fit_bit in out vddd
r1 in mid 1k
c1 mid 0 20f
xb mid 0 0 vddd vddd out sky130_fd_sc_hd__buf_2
.ends fit_bit

xq0 sd0 d0 vddd fit_bit
xq1 sd1 d1 vddd fit_bit
xq2 sd2 d2 vddd fit_bit
xq3 sd3 d3 vddd fit_bit
xq4 sd4 d4 vddd fit_bit
xq5 sd5 d5 vddd fit_bit
xq6 sd6 d6 vddd fit_bit
xq7 sd7 d7 vddd fit_bit
xr0 sb0 b0 vddd fit_bit
xr1 sb1 b1 vddd fit_bit
xr2 sb2 b2 vddd fit_bit

xbdt 0 0 0 vddd vddd dith    sky130_fd_sc_hd__buf_2
xbbe vddd 0 0 vddd vddd bias_en sky130_fd_sc_hd__buf_2
xbpe 0 0 0 vddd vddd pfd_en  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Oscillator part and its loads
* ------------------------------------------------------------------------------
xana ref pfd_en bias_en d0 d1 d2 d3 d4 d5 d6 d7 dith b0 b1 b2 clk_out fb div4 div8
+ vdd 0 loop_oscpart
cload clk_out 0 100f
xlfb  fb   0 0 vddd vddd r_fb   sky130_fd_sc_hd__buf_1
xld4  div4 0 0 vddd vddd r_div4 sky130_fd_sc_hd__buf_1
xld8  div8 0 0 vddd vddd r_div8 sky130_fd_sc_hd__buf_1

.ic v(xana.xring.n1)=0

.control
set num_threads=1
option klu
op
let fixed = @m.xana.xring.xnf.msky130_fd_pr__nfet_01v8[id]
echo fit_fixed $&fixed
tran 25p $&fit_stop 0 25p

* A td inside a rising edge can make meas return a time before td, tens of
* ps off the crossing, so such an edge is measured again from 100 ps before.
let segment = 0
foreach band 0 1 2 3 4 5 6 7
  foreach code 75 107 139
    let from = fit_start + segment * fit_segment + 4n
    let to = fit_start + (segment + 1) * fit_segment
    let period = -1
    let current = -1
    let tone = -1
    let tfive = -1
    meas tran tone when v(xana.osc)=$&vhalf rise=1 td=$&from
    if tone > 0
      if tone < from
        let tagain = tone - 100p
        meas tran tone when v(xana.osc)=$&vhalf rise=1 td=$&tagain
      end
    end
    meas tran tfive when v(xana.osc)=$&vhalf rise=5 td=$&from
    if tone > 0
      if tfive > tone
        let period = tfive - tone
      end
    end
    meas tran current avg i(v.xana.vsense) from=$&from to=$&to
    echo fit $band $code $&period $&current
    let segment = segment + 1
  end
end
.endc
