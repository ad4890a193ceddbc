* ------------------------------------------------------------------------------
* model_hop.sp   Phase moved by a band hop, both directions
* ------------------------------------------------------------------------------
* Included after the corner header, its .temp, the cells and the kit buffers.
* Band and code change together at 20 ns through kit buffers, as on one div4
* edge. The phase moved is the time of a ring edge 40 ns later against the
* edge of an ideal ring that steps at once from the frequency before to the
* frequency after. Prints "hop_moved_ps = number" and both frequencies.

.param band_a = 3
.param code_a = 128
.param band_b = 4
.param code_b = 60
.param switch = 20n
.csparam vhalf = {vdd/2}
.csparam switchtime = {switch}
.options method=trap

* ------------------------------------------------------------------------------
* Codes before and after the hop
* ------------------------------------------------------------------------------
.param band_1 = {band_a}
.param code_1 = {code_a}
.param band_2 = {band_b}
.param code_2 = {code_b}
.param bit_1_0 = {code_1 - 2*floor(code_1/2)}
.param bit_1_1 = {floor(code_1/2)   - 2*floor(code_1/4)}
.param bit_1_2 = {floor(code_1/4)   - 2*floor(code_1/8)}
.param bit_1_3 = {floor(code_1/8)   - 2*floor(code_1/16)}
.param bit_1_4 = {floor(code_1/16)  - 2*floor(code_1/32)}
.param bit_1_5 = {floor(code_1/32)  - 2*floor(code_1/64)}
.param bit_1_6 = {floor(code_1/64)  - 2*floor(code_1/128)}
.param bit_1_7 = {floor(code_1/128) - 2*floor(code_1/256)}
.param bit_2_0 = {code_2 - 2*floor(code_2/2)}
.param bit_2_1 = {floor(code_2/2)   - 2*floor(code_2/4)}
.param bit_2_2 = {floor(code_2/4)   - 2*floor(code_2/8)}
.param bit_2_3 = {floor(code_2/8)   - 2*floor(code_2/16)}
.param bit_2_4 = {floor(code_2/16)  - 2*floor(code_2/32)}
.param bit_2_5 = {floor(code_2/32)  - 2*floor(code_2/64)}
.param bit_2_6 = {floor(code_2/64)  - 2*floor(code_2/128)}
.param bit_2_7 = {floor(code_2/128) - 2*floor(code_2/256)}
.param band_1_0 = {band_1 - 2*floor(band_1/2)}
.param band_1_1 = {floor(band_1/2) - 2*floor(band_1/4)}
.param band_1_2 = {floor(band_1/4) - 2*floor(band_1/8)}
.param band_2_0 = {band_2 - 2*floor(band_2/2)}
.param band_2_1 = {floor(band_2/2) - 2*floor(band_2/4)}
.param band_2_2 = {floor(band_2/4) - 2*floor(band_2/8)}

* ------------------------------------------------------------------------------
* Supplies and level sources, 100 ps edges, into kit buffers through 1 kohm
* ------------------------------------------------------------------------------
vdda   vdda 0 {vdd}
vddl   vddl 0 {vdd}
vsen   sen  0 {vdd}
vsd0   sd0 0 pwl(0 {vdd*bit_1_0} {switch} {vdd*bit_1_0} {switch+100p} {vdd*bit_2_0})
vsd1   sd1 0 pwl(0 {vdd*bit_1_1} {switch} {vdd*bit_1_1} {switch+100p} {vdd*bit_2_1})
vsd2   sd2 0 pwl(0 {vdd*bit_1_2} {switch} {vdd*bit_1_2} {switch+100p} {vdd*bit_2_2})
vsd3   sd3 0 pwl(0 {vdd*bit_1_3} {switch} {vdd*bit_1_3} {switch+100p} {vdd*bit_2_3})
vsd4   sd4 0 pwl(0 {vdd*bit_1_4} {switch} {vdd*bit_1_4} {switch+100p} {vdd*bit_2_4})
vsd5   sd5 0 pwl(0 {vdd*bit_1_5} {switch} {vdd*bit_1_5} {switch+100p} {vdd*bit_2_5})
vsd6   sd6 0 pwl(0 {vdd*bit_1_6} {switch} {vdd*bit_1_6} {switch+100p} {vdd*bit_2_6})
vsd7   sd7 0 pwl(0 {vdd*bit_1_7} {switch} {vdd*bit_1_7} {switch+100p} {vdd*bit_2_7})
vsb0   sb0 0 pwl(0 {vdd*band_1_0} {switch} {vdd*band_1_0} {switch+100p} {vdd*band_2_0})
vsb1   sb1 0 pwl(0 {vdd*band_1_1} {switch} {vdd*band_1_1} {switch+100p} {vdd*band_2_1})
vsb2   sb2 0 pwl(0 {vdd*band_1_2} {switch} {vdd*band_1_2} {switch+100p} {vdd*band_2_2})

rsen   sen aen 1k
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
xqen   aen 0 0 vddl vddl en   sky130_fd_sc_hd__buf_2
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
vdith  dith 0 0

* ------------------------------------------------------------------------------
* Bias, DAC, ring and the ring's next stages
* ------------------------------------------------------------------------------
xbias  en vbn vbp vcm vbr vdda 0 bias
xdac   d0 d1 d2 d3 d4 d5 d6 d7 dith vbr ictl vdda 0 dac8
xring  ictl vbr b0 b1 b2 osc oscb vdda 0 ring
xdiv1  osc div2 div2b vdda 0 tspc_div2
xout   oscb clk_out vdda 0 outbuf
cload  clk_out 0 100f
cw_ictl ictl 0 12f
cw_vbr  vbr  0 10f
cw_osc  osc  0 5f
cw_oscb oscb 0 5f
cw_div2 div2 0 1f

* A ring left at its operating point starts late and at a speed that its
* growing swing sets, so one stage node is held low at the operating point.
.ic v(xring.n1) = 0

.control
set num_threads=1
option method=trap
let fails = 0
let tstop = switchtime + 48n
save v(osc)
tran 20p $&tstop 0 20p

* frequency before, from five periods ending at the switch
let tstart = switchtime - 9n
let ta = -1
let tb = -1
meas tran ta when v(osc)=$&vhalf rise=1 td=$&tstart
meas tran tb when v(osc)=$&vhalf rise=6 td=$&tstart
let fbefore = 5/(tb - ta)

* last edge before the switch, then edges counted to the read time
* A failed meas keeps its old value, so every loop is bounded.
let tprev = ta
let k = 1
let tedge = ta
while tedge < switchtime
  let tprev = tedge
  let k = k + 1
  let tedge = -1
  meas tran tedge when v(osc)=$&vhalf rise=$&k td=$&tstart
  if k > 40
    let tedge = switchtime
    let fails = fails + 1
    echo "hop_fail edges before the switch"
  end
end
let tafter = tprev + 1p
let tread = switchtime + 40n
let count = 0
let tfirst = tprev
while tfirst < tread
  let count = count + 1
  let tfirst = -1
  meas tran tfirst when v(osc)=$&vhalf rise=$&count td=$&tafter
  if count > 80
    let tfirst = tread
    let fails = fails + 1
    echo "hop_fail edges after the switch"
  end
end
let tnext = tfirst + 1p
let tfive = -1
meas tran tfive when v(osc)=$&vhalf rise=5 td=$&tnext
if tfive < 0
  let fails = fails + 1
  echo "hop_fail after the switch"
end
let fafter = 5/(tfive - tfirst)

* ideal ring: phase at the switch kept, frequency stepped at once
let phase = (switchtime - tprev)*fbefore
let tideal = switchtime + (count - phase)/fafter
let moved = (tfirst - tideal)*1e12
let fa = fbefore/1e6
let fb = fafter/1e6
echo "hop_moved_ps = $&moved"
echo "hop_before_mhz = $&fa"
echo "hop_after_mhz = $&fb"
echo "hop_failures $&fails"
.endc
.end
