bhiclk dac8 static linearity into the ring control node
* ------------------------------------------------------------------------------
* dac_linearity.sp   DAC linearity, K and LSB over all codes
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
.csparam vsupply = {vdd}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vddb   vddb 0 {vdd}
vddd   vddd 0 {vdd}
vddr   vddr 0 {vdd}
vddl   vddl 0 {vdd}

* ------------------------------------------------------------------------------
* Code bits through 1 kohm into kit buffers
* ------------------------------------------------------------------------------
vsd0   sd0 0 dc 0
vsd1   sd1 0 dc 0
vsd2   sd2 0 dc 0
vsd3   sd3 0 dc 0
vsd4   sd4 0 dc 0
vsd5   sd5 0 dc 0
vsd6   sd6 0 dc 0
vsd7   sd7 0 dc 0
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
xqdi   adi 0 0 vddl vddl dith sky130_fd_sc_hd__buf_2
xqen   aen 0 0 vddl vddl en   sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Bias, DAC and the ring as its load
* ------------------------------------------------------------------------------
* The DAC output reaches the ring's control node through a 0 V source, so the
* code current is read while ictl moves with the ring diode as in the loop.
xbias  en vbn vbp vcm vbr vddb 0 bias
xdac   d0 d1 d2 d3 d4 d5 d6 d7 dith vbr idac vddd 0 dac8
vidac  ictl idac 0
xring  ictl vbr 0 vddl vddl osc oscb vddr 0 ring
cwict  ictl 0 12f

.control
set num_threads=1
option noopiter

* Made before the first analysis, so they live in the constant plot
let icell = vector(8)
let icode = vector(256)
let checks = vector(4)
let direct = vector(4)
let code = 0
let bit = 0
let rest = 0
let level = 0
let izero = 0
let ifixed = -1
let ilsb = 0
let step = 0
let inl = 0
let dnl_min = 1000
let dnl_max = -1000
let inl_worst = 0
let dnl_code = -1
let idith = 0
let misfit = 0
let misfit_worst = 0
let failed = 0

* ------------------------------------------------------------------------------
* Cell currents, one operating point each
* ------------------------------------------------------------------------------
* Every operating point of the bias and the ring load needs gmin stepping, so
* the direct Newton attempt is skipped (noopiter). At about 0.4 s a point, all
* 256 codes are built from the cell currents instead of measured, and four
* codes measured in full check the sum against the load's own nonlinearity.
let checks[0] = 63
let checks[1] = 127
let checks[2] = 191
let checks[3] = 255
op
let izero = i(vidac)
let ifixed = @m.xring.xnf.msky130_fd_pr__nfet_01v8[id]
foreach k 0 1 2 3 4 5 6 7
  let level = vsupply
  alter vsd$k dc = $&level
  op
  let icell[$k] = i(vidac) - izero
  alter vsd$k dc = 0
end

foreach n 0 1 2 3
  let rest = checks[$n]
  foreach k 0 1 2 3 4 5 6 7
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let level = vsupply*bit
    alter vsd$k dc = $&level
  end
  op
  let direct[$n] = i(vidac)
end

* dither cell beside the mid code
foreach k 0 1 2 3 4 5 6
  alter vsd$k dc = 0
end
let level = vsupply
alter vsd7 dc = $&level
alter vsdi dc = $&level
op
let idith = i(vidac) - izero - icell[7]

* ------------------------------------------------------------------------------
* Codes from the cells, end-point linearity
* ------------------------------------------------------------------------------
let code = 0
while code < 256
  let rest = code
  let icode[code] = izero
  foreach k 0 1 2 3 4 5 6 7
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let icode[code] = icode[code] + bit*icell[$k]
  end
  let code = code + 1
end

let ilsb = (icode[255] - icode[0])/255
let code = 1
while code < 256
  let step = (icode[code] - icode[code - 1])/ilsb - 1
  let inl = (icode[code] - icode[0])/ilsb - code
  if step < dnl_min
    let dnl_min = step
    let dnl_code = code
  end
  if step > dnl_max
    let dnl_max = step
  end
  if abs(inl) > inl_worst
    let inl_worst = abs(inl)
  end
  let code = code + 1
end

foreach n 0 1 2 3
  let code = checks[$n]
  let misfit = abs(direct[$n] - icode[code])/ilsb
  if misfit > misfit_worst
    let misfit_worst = misfit
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* A failed run prints no figures and ends ngspice with exit status 1.
if ifixed <= 0
  echo "DAC_FAIL no fixed ring current"
  let failed = 1
end
if ilsb <= 0
  echo "DAC_FAIL no code current"
  let failed = 1
end
if misfit_worst > 0.1
  echo "DAC_FAIL cell sum misses a full code by $&misfit_worst LSB"
  let failed = 1
end
if failed > 0
  quit 1
end
let k_ratio = ifixed/ilsb
let ifs_ratio = (icode[255] - icode[0])/ifixed
let lsb_ua = ilsb*1e6
let ifixed_ua = ifixed*1e6
let dith_lsb = idith/ilsb
echo "dnl_worst_lsb = $&dnl_min"
echo "dnl_worst_code = $&dnl_code"
echo "dnl_max_lsb = $&dnl_max"
echo "inl_worst_lsb = $&inl_worst"
echo "sum_misfit_lsb = $&misfit_worst"
echo "k_ratio = $&k_ratio"
echo "lsb_ua = $&lsb_ua"
echo "ifixed_ua = $&ifixed_ua"
echo "ifs_ratio = $&ifs_ratio"
echo "dith_lsb = $&dith_lsb"
.endc
.end
