* ------------------------------------------------------------------------------
* model_ring.sp   Ring frequency and control current over bands and codes
* ------------------------------------------------------------------------------
* Included after the corner header, its .temp, the cells and the kit buffers.
* Prints "ring band code ictl_ua f_mhz" for codes 0, 128 and 255 in every
* band, and with divider = 1 the divider delays at band 3, code 128 and
* K = Ifixed / I_LSB. Ictl is the DAC current, averaged over the measured
* periods, plus Ifixed, read once at the operating point from the ring's own
* fixed-current device, which no series source can reach.

.param code    = 0
.param band    = 0
.param divider = 1
.csparam vhalf = {vdd/2}
.csparam dividerrun = {divider}
.options method=trap

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdda   vdda 0 {vdd}
vddl   vddl 0 {vdd}

* ------------------------------------------------------------------------------
* Codes through 1 kohm into kit buffers, as the logic drives them
* ------------------------------------------------------------------------------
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
vsdi   sdi 0 0
vsen   sen 0 {vdd}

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
rsdi   sdi adi 1k
rsen   sen aen 1k

xqd0   ad0 0 0 vddl vddl d0   sky130_fd_sc_hd__buf_2
xqd1   ad1 0 0 vddl vddl d1   sky130_fd_sc_hd__buf_2
xqd2   ad2 0 0 vddl vddl d2   sky130_fd_sc_hd__buf_2
xqd3   ad3 0 0 vddl vddl d3   sky130_fd_sc_hd__buf_2
xqd4   ad4 0 0 vddl vddl d4   sky130_fd_sc_hd__buf_2
xqd5   ad5 0 0 vddl vddl d5   sky130_fd_sc_hd__buf_2
xqd6   ad6 0 0 vddl vddl d6   sky130_fd_sc_hd__buf_2
xqd7   ad7 0 0 vddl vddl d7   sky130_fd_sc_hd__buf_2
xqb0   ab0 0 0 vddl vddl b0   sky130_fd_sc_hd__buf_2
xqb1   ab1 0 0 vddl vddl b1   sky130_fd_sc_hd__buf_2
xqb2   ab2 0 0 vddl vddl b2   sky130_fd_sc_hd__buf_2
xqdi   adi 0 0 vddl vddl dith sky130_fd_sc_hd__buf_2
xqen   aen 0 0 vddl vddl en   sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Bias, DAC and ring, with the DAC current sensed
* ------------------------------------------------------------------------------
xbias  en vbn vbp vcm vbr vdda 0 bias
xdac   d0 d1 d2 d3 d4 d5 d6 d7 dith vbr ictl_dac vdda 0 dac8
vidac  ictl ictl_dac 0
xring  ictl vbr b0 b1 b2 osc oscb vdda 0 ring

* ------------------------------------------------------------------------------
* Next stages and wire loads, as in bhiclk_analog
* ------------------------------------------------------------------------------
xdiv   osc div4 div8 fb vdda 0 divider16
xout   oscb clk_out vdda 0 outbuf
cload  clk_out 0 100f
cw_ictl ictl  0 12f
cw_vbr  vbr   0 10f
cw_osc  osc   0 5f
cw_oscb oscb  0 5f
cw_fb   fb    0 25f
xl4    div4 0 0 vddl vddl l4 sky130_fd_sc_hd__buf_1
xl8    div8 0 0 vddl vddl l8 sky130_fd_sc_hd__buf_1

* A ring left at its operating point starts late, so one stage node is held
* low at the operating point.
.ic v(xring.n1) = 0

* A td inside a rising edge can make meas return a time before td, tens of
* ps off the crossing, so such an edge is measured again from 100 ps before.
.control
set num_threads=1
option method=trap
let fest = 250e6
let fzero = 250e6
let fprev = 250e6
let cprev = 0
let fails = 0
let fnow = -1
let inow = -1
let tries = 0
let tstop = 0
let tdel = 0
let tmax = 0
let iavg = 0
let izero = 0
let ifull = 0
let ifixed = -1
let kratio = -1

* ------------------------------------------------------------------------------
* Fixed current, and K at the corner temperature
* ------------------------------------------------------------------------------
alterparam band=3
alterparam code=0
reset
op
let izero = i(vidac)
let ifixed = @m.xring.xnf.msky130_fd_pr__nfet_01v8[id]
if dividerrun > 0
  alterparam code=255
  reset
  op
  let ifull = i(vidac)
  let kratio = 255*ifixed/(ifull - izero)
  echo "dac_k $&kratio"
end

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
save v(osc) i(vidac) v(div4) v(div8) v(fb)
* A miss halves the frequency estimate and runs again, so the run is long
* enough for five periods after the start-up.
* Estimates sit a little below the expected frequency, from the band below
* (steps near 1.12) and from the code below, by the ring law with K = 180.
foreach b 0 1 2 3 4 5 6 7
  foreach c 0 128 255
    alterparam band=$b
    alterparam code=$c
    if $c = 0
      if $b > 0
        let fest = 1.06*fzero
      end
    else
      let fest = 0.95*fprev*((180 + $c)/(180 + cprev))^0.65
    end
    let tries = 0
    let fnow = -1
    while tries < 3
      reset
      let tstop = 2e-9 + 11/fest
      let tdel = tstop - 6.5/fest
      let tmax = 1/(50*fest)
      tran $&tmax $&tstop 0 $&tmax
      let t1 = -1
      let t2 = -1
      meas tran t1 when v(osc)=$&vhalf rise=1 td=$&tdel
      if t1 > 0
        if t1 < tdel
          let tagain = t1 - 100p
          meas tran t1 when v(osc)=$&vhalf rise=1 td=$&tagain
        end
      end
      meas tran t2 when v(osc)=$&vhalf rise=6 td=$&tdel
      if t2 > 0
        let fnow = 5/(t2 - t1)
        meas tran iavg avg i(vidac) from=$&t1 to=$&t2
        let inow = (ifixed + iavg)*1e6
        let tries = 3
      else
        let fest = fest/2
        let tries = tries + 1
      end
    end
    if fnow < 0
      let fails = fails + 1
      echo "ring_fail band=$b code=$c"
    end
    let fmhz = fnow/1e6
    echo "ring $b $c $&inow $&fmhz"
    if $c = 0
      let fzero = fnow
    end
    let fprev = fnow
    let cprev = $c
  end
end

* ------------------------------------------------------------------------------
* Divider delays from the ring edge before each output edge
* ------------------------------------------------------------------------------
if dividerrun > 0
  alterparam band=3
  alterparam code=128
  reset
  let fest = 700e6
  let tstop = 3e-9 + 60/fest
  let tmax = 1/(50*fest)
  tran $&tmax $&tstop 0 $&tmax
  let tdel = tstop - 24/fest
  let to1 = -1
  let to2 = -1
  let t4 = -1
  let t8 = -1
  let t16 = -1
  meas tran to1 when v(osc)=$&vhalf rise=1 td=$&tdel
  if to1 > 0
    if to1 < tdel
      let tagain = to1 - 100p
      meas tran to1 when v(osc)=$&vhalf rise=1 td=$&tagain
    end
  end
  meas tran to2 when v(osc)=$&vhalf rise=2 td=$&tdel
  meas tran t4 when v(div4)=$&vhalf cross=1 td=$&to2
  meas tran t8 when v(div8)=$&vhalf cross=1 td=$&to2
  meas tran t16 when v(fb)=$&vhalf cross=1 td=$&to2
  if t16 < 0
    let fails = fails + 1
    echo "ring_fail divider"
  end
  let period = to2 - to1
  let d4 = t4 - to1 - period*floor((t4 - to1)/period)
  let d8 = t8 - to1 - period*floor((t8 - to1)/period)
  let d16 = t16 - to1 - period*floor((t16 - to1)/period)
  echo "divider $&d4 $&d8 $&d16"
end
echo "ring_failures $&fails"
.endc
.end
