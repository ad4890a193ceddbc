* ------------------------------------------------------------------------------
* ring_bias_points.sp   Fixed-code frequency at both temperature ends
* ------------------------------------------------------------------------------
* Included after a corner header, the kit cells and the bias, dac8, ring,
* tspc_div2 and outbuf netlists. One run gives one corner at -40 and 125 C.

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
.param code  = 128
.param band  = 3
.csparam vhalf = {vdd/2}
.options method=trap

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vddb   vddb 0 {vdd}
vddd   vddd 0 {vdd}
vddr   vddr 0 {vdd}
vddl   vddl 0 {vdd}

* ------------------------------------------------------------------------------
* Control bits through 1 kohm into kit buffers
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

vsd0   sd0 0 dc {vdd*d0v}
vsd1   sd1 0 dc {vdd*d1v}
vsd2   sd2 0 dc {vdd*d2v}
vsd3   sd3 0 dc {vdd*d3v}
vsd4   sd4 0 dc {vdd*d4v}
vsd5   sd5 0 dc {vdd*d5v}
vsd6   sd6 0 dc {vdd*d6v}
vsd7   sd7 0 dc {vdd*d7v}
vsb0   sb0 0 dc {vdd*b0v}
vsb1   sb1 0 dc {vdd*b1v}
vsb2   sb2 0 dc {vdd*b2v}
vsdi   sdi 0 dc 0
vsen   sen 0 dc {vdd}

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
* Bias, DAC and ring with their next stages
* ------------------------------------------------------------------------------
xbias  en vbn vbp vcm vbr vddb 0 bias
xdac   d0 d1 d2 d3 d4 d5 d6 d7 dith vbr ictl vddd 0 dac8
xring  ictl vbr b0 b1 b2 osc oscb vddr 0 ring
xdiv1  osc q1 q1b vddl 0 tspc_div2
xout   oscb clk_out vddl 0 outbuf
cload  clk_out 0 100f
cwq1   q1 0 1f

.control
set num_threads=1
option method=trap

let fest = 300e6
let tstop = 0
let tdel = 0
let tmax = 0
let fcold = -1
let fhot = -1
let icold = -1
let ihot = -1
let fnow = -1
let tries = 0

* ------------------------------------------------------------------------------
* Both temperature ends
* ------------------------------------------------------------------------------
foreach celsius -40 125
  option temp=$celsius
  let tries = 0
  let fnow = -1
  while tries < 3
    let tstop = 2e-9 + 20/fest
    let tdel = tstop - 12.5/fest
    let tmax = 1/(50*fest)
    tran $&tmax $&tstop 0 $&tmax
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(osc)=$&vhalf rise=1 td=$&tdel
    meas tran t2 when v(osc)=$&vhalf rise=11 td=$&tdel
    if t2 > 0
      let fnow = 10/(t2 - t1)
      let tries = 3
    else
      let fest = fest/2
      let tries = tries + 1
    end
  end
  if fnow < 0
    echo "POINT_FAIL temp=$celsius"
  end
  op
  if $celsius = -40
    let fcold = fnow
    let icold = @m.xring.xnf.msky130_fd_pr__nfet_01v8[id]
  else
    let fhot = fnow
    let ihot = @m.xring.xnf.msky130_fd_pr__nfet_01v8[id]
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let fcold_mhz = fcold/1e6
let fhot_mhz = fhot/1e6
let drift = fhot/fcold
let icold_ua = icold*1e6
let ihot_ua = ihot*1e6
echo "fcold_mhz = $&fcold_mhz"
echo "fhot_mhz = $&fhot_mhz"
echo "drift = $&drift"
echo "ifixed_cold_ua = $&icold_ua"
echo "ifixed_hot_ua = $&ihot_ua"
.endc
.end
