bhiclk bias start-up after en
* ------------------------------------------------------------------------------
* bias_start.sp   Bias settling after en rises
* ------------------------------------------------------------------------------
.param code   = 107                                  $ lock point at typical
.param band   = 4
.param tenable = 100n
.param tafter  = 2u
.csparam vhalf = {vdd/2}
.csparam vsupply = {vdd}
.csparam tstop = {tenable + tafter}
.options method=trap

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdda   vdda 0 {vdd}
vddl   vddl 0 {vdd}

* ------------------------------------------------------------------------------
* en, codes and pump controls through 1 kohm into kit buffers
* ------------------------------------------------------------------------------
* ven steps en, and venhold lifts it for the operating point of the final
* values alone.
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

ven     sen  hen 0 pwl(0 0 {tenable} 0 {tenable+100p} {vdd})
venhold hen  0   0
vsd0    sd0  0   {vdd*d0v}
vsd1    sd1  0   {vdd*d1v}
vsd2    sd2  0   {vdd*d2v}
vsd3    sd3  0   {vdd*d3v}
vsd4    sd4  0   {vdd*d4v}
vsd5    sd5  0   {vdd*d5v}
vsd6    sd6  0   {vdd*d6v}
vsd7    sd7  0   {vdd*d7v}
vsb0    sb0  0   {vdd*b0v}
vsb1    sb1  0   {vdd*b1v}
vsb2    sb2  0   {vdd*b2v}
vsdi    sdi  0   0
vsup    sup  0   0
vsupb   supb 0   {vdd}

rsen    sen  aen  1k
rsd0    sd0  ad0  1k
rsd1    sd1  ad1  1k
rsd2    sd2  ad2  1k
rsd3    sd3  ad3  1k
rsd4    sd4  ad4  1k
rsd5    sd5  ad5  1k
rsd6    sd6  ad6  1k
rsd7    sd7  ad7  1k
rsb0    sb0  ab0  1k
rsb1    sb1  ab1  1k
rsb2    sb2  ab2  1k
rsdi    sdi  adi  1k
rsup    sup  aup  1k
rsupb   supb aupb 1k

xqen    aen  0 0 vddl vddl en   sky130_fd_sc_hd__buf_2
xqd0    ad0  0 0 vddl vddl d0   sky130_fd_sc_hd__buf_2
xqd1    ad1  0 0 vddl vddl d1   sky130_fd_sc_hd__buf_2
xqd2    ad2  0 0 vddl vddl d2   sky130_fd_sc_hd__buf_2
xqd3    ad3  0 0 vddl vddl d3   sky130_fd_sc_hd__buf_2
xqd4    ad4  0 0 vddl vddl d4   sky130_fd_sc_hd__buf_2
xqd5    ad5  0 0 vddl vddl d5   sky130_fd_sc_hd__buf_2
xqd6    ad6  0 0 vddl vddl d6   sky130_fd_sc_hd__buf_2
xqd7    ad7  0 0 vddl vddl d7   sky130_fd_sc_hd__buf_2
xqb0    ab0  0 0 vddl vddl b0   sky130_fd_sc_hd__buf_2
xqb1    ab1  0 0 vddl vddl b1   sky130_fd_sc_hd__buf_2
xqb2    ab2  0 0 vddl vddl b2   sky130_fd_sc_hd__buf_2
xqdi    adi  0 0 vddl vddl dith sky130_fd_sc_hd__buf_2
xqup    aup  0 0 vddl vddl up   sky130_fd_sc_hd__buf_2
xqupb   aupb 0 0 vddl vddl upb  sky130_fd_sc_hd__buf_2
xqdn    aup  0 0 vddl vddl dn   sky130_fd_sc_hd__buf_2
xqdnb   aupb 0 0 vddl vddl dnb  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Bias and every block it feeds, the pump idle
* ------------------------------------------------------------------------------
xbias   en vbn vbp vcm vbr vdda 0 bias
xpump   up upb dn dnb vbr vcm vprop vdda 0 chargepump
xv2i    vprop vcm vbn ictl vdda 0 v2i
xdac    d0 d1 d2 d3 d4 d5 d6 d7 dith vbr ictl vdda 0 dac8
xring   ictl vbr b0 b1 b2 osc oscb vdda 0 ring
xdiv1   osc div2 div2b vdda 0 tspc_div2                  $ the stage that loads osc
xout    oscb clk_out vdda 0 outbuf
cload   clk_out 0 100f

* ------------------------------------------------------------------------------
* Wire loads, as in the analog top
* ------------------------------------------------------------------------------
cw_ictl  ictl  0 12f
cw_vprop vprop 0 4f
cw_vcm   vcm   0 10f
cw_vbn   vbn   0 8f
cw_vbp   vbp   0 6f
cw_vbr   vbr   0 10f
cw_osc   osc   0 5f
cw_oscb  oscb  0 5f
cw_div2  div2  0 1f
cw_en    en    0 6f
cw_up    up    0 2f
cw_upb   upb   0 2f
cw_dn    dn    0 2f
cw_dnb   dnb   0 2f

.control
set num_threads=1
option method=trap
let fails = 0

* ------------------------------------------------------------------------------
* Final values with en held high
* ------------------------------------------------------------------------------
* The final values are taken from an operating point, not from the end of
* the run, because a slow tail of the vbr low-pass would otherwise move the
* reference along with the output.
alter venhold dc = $&vsupply
op
let finals = vector(4)
let finals[0] = v(vbr)
let finals[1] = v(vbn)
let finals[2] = v(vbp)
let finals[3] = v(vcm)
setplot const
let finals = op1.finals
alter venhold dc = 0

* ------------------------------------------------------------------------------
* Start-up transient
* ------------------------------------------------------------------------------
* The ring is a load here and its edges are not measured, so 25 steps a
* cycle are enough
let tmax = 50p
tran $&tmax $&tstop 0 $&tmax
let en_rise_s = -1
meas tran en_rise_s when v(en)=$&vhalf rise=1
if en_rise_s < 0
  let fails = fails + 1
  echo "bias_start_fail en"
end

* settle_NODE_us runs from en at half the supply to the last exit from a
* band of 0.2 % about the final value
let index = 0
foreach node vbr vbn vbp vcm
  let final = const.finals[index]
  let outside = abs(v($node) - final) - 0.002*abs(final)
  let band_exit_s = -1
  meas tran band_exit_s when outside=0 cross=last
  let last = length(outside) - 1
  if outside[last] > 0
    let fails = fails + 1
    echo "bias_start_fail $node outside its band at the end"
  end
  if band_exit_s < 0
    let fails = fails + 1
    echo "bias_start_fail $node never crossed its band"
  end
  let settle = (band_exit_s - en_rise_s)*1e6
  echo "settle_{$node}_us = $&settle"
  echo "final_{$node}_v = $&final"
  let index = index + 1
end

echo "bias_start_failures = $&fails"
.endc
.end
