* ------------------------------------------------------------------------------
* model_kick.sp   Ring phase moved by one PFD pulse, six lanes
* ------------------------------------------------------------------------------
* Included after the corner header, its .temp, the cells, the kit buffers and
* model_kick_pump.sp, which holds the charge-pump line for the ports of the
* netlist at hand. Each lane is a whole proportional path into its own DAC
* and ring. pfd_en rises at 1.5 ns, so every PFD starts with up and dn low,
* and one pair of edges reaches each PFD at 6 ns, fb offset by the lane's
* error. The lane that sees no edges is the reference.
* Prints "kick error_ps moved_ps" for fb moved at the ring, positive later.
*
* Every ring starts from the same forced node, so the lanes run in step until
* the edges. Each lane is still read against the reference lane both before
* the edges and after them, and the change, taken within half a period, is
* the phase moved.

.param code   = 128
.param band   = 3
.param edge   = 6n
.csparam vhalf = {vdd/2}
.csparam edgetime = {edge}
.options method=trap

* ------------------------------------------------------------------------------
* One proportional path with its DAC, ring and the ring's next stages
* ------------------------------------------------------------------------------
.subckt model_kick_lane refsrc fbsrc ensrc vbn vbp vcm vbr d0 d1 d2 d3 d4 d5 d6 d7 dith b0 b1 b2 osc vdd vss
rref    refsrc refa   200
rfb     fbsrc  fba    200
xbref   refa   vss vss vdd vdd ref    sky130_fd_sc_hd__buf_2
xbfb    fba    vss vss vdd vdd fb     sky130_fd_sc_hd__buf_2
xben    ensrc  vss vss vdd vdd pfd_en sky130_fd_sc_hd__buf_2
xpfd    ref fb pfd_en up upb dn dnb vdd vss pfd
.include model_kick_pump.sp
xv2i    vprop vcm vbn ictl vdd vss v2i
xdac    d0 d1 d2 d3 d4 d5 d6 d7 dith vbr ictl vdd vss dac8
xring   ictl vbr b0 b1 b2 osc oscb vdd vss ring
xdiv1   osc div2 div2b vdd vss tspc_div2
xout    oscb clk_out vdd vss outbuf
cload   clk_out vss 100f
cw_ref  ref   vss 15f
cw_fb   fb    vss 15f
cw_ictl ictl  vss 12f
cw_prop vprop vss 4f
cw_osc  osc   vss 5f
cw_oscb oscb  vss 5f
cw_up   up    vss 2f
cw_upb  upb   vss 2f
cw_dn   dn    vss 2f
cw_dnb  dnb   vss 2f
cw_div2 div2  vss 1f
.ends model_kick_lane

* ------------------------------------------------------------------------------
* Supplies, bias and shared codes
* ------------------------------------------------------------------------------
vdda   vdda 0 {vdd}
vddl   vddl 0 {vdd}
vsen   sen  0 {vdd}
rsen   sen  aen 1k
xqen   aen  0 0 vddl vddl en sky130_fd_sc_hd__buf_2
xbias  en vbn vbp vcm vbr vdda 0 bias
cw_vcm vcm 0 10f
cw_vbn vbn 0 8f
cw_vbp vbp 0 6f
cw_vbr vbr 0 10f

.param d0v = {code - 2*floor(code/2)}
.param d1v = {floor(code/2)   - 2*floor(code/4)}
.param d2v = {floor(code/4)   - 2*floor(code/8)}
.param d3v = {floor(code/8)   - 2*floor(code/16)}
.param d4v = {floor(code/16)  - 2*floor(code/32)}
.param d5v = {floor(code/32)  - 2*floor(code/64)}
.param d6v = {floor(code/64)  - 2*floor(code/128)}
.param d7v = {floor(code/128) - 2*floor(code/256)}
.param b0v = {band - 2*floor(band/2)}
.param b1v = {floor(band/2) - 2*floor(band/4)}
.param b2v = {floor(band/4) - 2*floor(band/8)}
vsd0   sd0 0 {vdd*d0v}
vsd1   sd1 0 {vdd*d1v}
vsd2   sd2 0 {vdd*d2v}
vsd3   sd3 0 {vdd*d3v}
vsd4   sd4 0 {vdd*d4v}
vsd5   sd5 0 {vdd*d5v}
vsd6   sd6 0 {vdd*d6v}
vsd7   sd7 0 {vdd*d7v}
vsb0   sb0 0 {vdd*b0v}
vsb1   sb1 0 {vdd*b1v}
vsb2   sb2 0 {vdd*b2v}
rsd0   sd0 ad0 1k
rsd1   sd1 ad1 1k
rsd2   sd2 ad2 1k
rsd3   sd3 ad3 1k
rsd4   sd4 ad4 1k
rsd5   sd5 ad5 1k
rsd6   sd6 ad6 1k
rsd7   sd7 ad7 1k
rsb0   sb0 ab0 1k
rsb1   sb1 ab1 1k
rsb2   sb2 ab2 1k
xqd0   ad0 0 0 vddl vddl d0 sky130_fd_sc_hd__buf_4
xqd1   ad1 0 0 vddl vddl d1 sky130_fd_sc_hd__buf_4
xqd2   ad2 0 0 vddl vddl d2 sky130_fd_sc_hd__buf_4
xqd3   ad3 0 0 vddl vddl d3 sky130_fd_sc_hd__buf_4
xqd4   ad4 0 0 vddl vddl d4 sky130_fd_sc_hd__buf_4
xqd5   ad5 0 0 vddl vddl d5 sky130_fd_sc_hd__buf_4
xqd6   ad6 0 0 vddl vddl d6 sky130_fd_sc_hd__buf_4
xqd7   ad7 0 0 vddl vddl d7 sky130_fd_sc_hd__buf_4
xqb0   ab0 0 0 vddl vddl b0 sky130_fd_sc_hd__buf_4
xqb1   ab1 0 0 vddl vddl b1 sky130_fd_sc_hd__buf_4
xqb2   ab2 0 0 vddl vddl b2 sky130_fd_sc_hd__buf_4
vdith  dith 0 0

* ------------------------------------------------------------------------------
* Edges, 100 ps, one pair a lane, fb later than ref is a positive error
* ------------------------------------------------------------------------------
vref    refs   0 pwl(0 0 {edge} 0 {edge+100p} {vdd} {edge+5n} {vdd} {edge+5.1n} 0)
vfbm300 fbm300 0 pwl(0 0 {edge-300p} 0 {edge-200p} {vdd} {edge+5n} {vdd} {edge+5.1n} 0)
vfbm100 fbm100 0 pwl(0 0 {edge-100p} 0 {edge}      {vdd} {edge+5n} {vdd} {edge+5.1n} 0)
vfb0    fb0    0 pwl(0 0 {edge}      0 {edge+100p} {vdd} {edge+5n} {vdd} {edge+5.1n} 0)
vfbp100 fbp100 0 pwl(0 0 {edge+100p} 0 {edge+200p} {vdd} {edge+5n} {vdd} {edge+5.1n} 0)
vfbp300 fbp300 0 pwl(0 0 {edge+300p} 0 {edge+400p} {vdd} {edge+5n} {vdd} {edge+5.1n} 0)
von     enon   0 pwl(0 0 1.5n 0 1.6n {vdd})
vquiet  quiet  0 0

* ------------------------------------------------------------------------------
* Lanes
* ------------------------------------------------------------------------------
xnone quiet quiet enon vbn vbp vcm vbr d0 d1 d2 d3 d4 d5 d6 d7 dith b0 b1 b2 onone vdda 0 model_kick_lane
xm300 refs  fbm300 enon vbn vbp vcm vbr d0 d1 d2 d3 d4 d5 d6 d7 dith b0 b1 b2 om300 vdda 0 model_kick_lane
xm100 refs  fbm100 enon vbn vbp vcm vbr d0 d1 d2 d3 d4 d5 d6 d7 dith b0 b1 b2 om100 vdda 0 model_kick_lane
x0    refs  fb0    enon vbn vbp vcm vbr d0 d1 d2 d3 d4 d5 d6 d7 dith b0 b1 b2 o0    vdda 0 model_kick_lane
xp100 refs  fbp100 enon vbn vbp vcm vbr d0 d1 d2 d3 d4 d5 d6 d7 dith b0 b1 b2 op100 vdda 0 model_kick_lane
xp300 refs  fbp300 enon vbn vbp vcm vbr d0 d1 d2 d3 d4 d5 d6 d7 dith b0 b1 b2 op300 vdda 0 model_kick_lane

* A ring left at its operating point starts late and at a phase that
* rounding sets, so one stage node is held low at the operating point.
.ic v(xnone.xring.n1) = 0 v(xm300.xring.n1) = 0 v(xm100.xring.n1) = 0 v(x0.xring.n1) = 0
+ v(xp100.xring.n1) = 0 v(xp300.xring.n1) = 0

.control
set num_threads=1
option method=trap
let tstop = edgetime + 21n
save v(onone) v(om300) v(om100) v(o0) v(op100) v(op300)
tran 25p $&tstop 0 25p

* The phase is read 2 ns before the edges and 18 ns after them, over three
* Rp Cp time constants, on a reference-lane edge and on each lane's edge
* within half a period of it.
let tread = edgetime + 18n
let tearly = edgetime - 2.4n
let tnone = -1
let tnext = -1
let tpre = -1
let tagain = 0
* A td inside a rising edge makes meas return a crossing before td, read off
* a line through a point before td, so such an edge is measured again from
* 100 ps before the returned time.
meas tran tnone when v(onone)=$&vhalf rise=1 td=$&tread
if tnone > 0
  if tnone < tread
    let tagain = tnone - 100p
    meas tran tnone when v(onone)=$&vhalf rise=1 td=$&tagain
    let tread = tnone - 100p
  end
end
meas tran tnext when v(onone)=$&vhalf rise=2 td=$&tread
meas tran tpre when v(onone)=$&vhalf rise=1 td=$&tearly
if tpre > 0
  if tpre < tearly
    let tagain = tpre - 100p
    meas tran tpre when v(onone)=$&vhalf rise=1 td=$&tagain
  end
end
if tnext < 0
  echo "kick_fail reference lane"
end
if tpre < 0
  echo "kick_fail reference lane"
end
let half = (tnext - tnone)/2
let twindow = tnone - half
let tprewindow = tpre - half
let fails = 0
foreach lane m300 m100 0 p100 p300
  let tlane = -1
  let tbefore = -1
  meas tran tlane when v(o$lane)=$&vhalf rise=1 td=$&twindow
  if tlane > 0
    if tlane < twindow
      let tagain = tlane - 100p
      meas tran tlane when v(o$lane)=$&vhalf rise=1 td=$&tagain
    end
  end
  meas tran tbefore when v(o$lane)=$&vhalf rise=1 td=$&tprewindow
  if tbefore > 0
    if tbefore < tprewindow
      let tagain = tbefore - 100p
      meas tran tbefore when v(o$lane)=$&vhalf rise=1 td=$&tagain
    end
  end
  if tlane < 0
    let fails = fails + 1
    echo "kick_fail lane $lane"
  end
  if tbefore < 0
    let fails = fails + 1
    echo "kick_fail lane $lane"
  end
  let change = (tlane - tnone) - (tbefore - tpre)
  let moved = (change - 2*half*floor(change/(2*half) + 0.5))*1e12
  echo "kick $lane $&moved"
end
let fmhz = 0.5e-6/half
echo "kick_ring_mhz $&fmhz"
echo "kick_failures $&fails"
.endc
.end
