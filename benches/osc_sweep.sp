* ------------------------------------------------------------------------------
* osc_sweep.sp   Oscillator range, overlap and preset sweep
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
.param code  = 0
.param band  = 0
.csparam vhalf = {vdd/2}
.options method=trap

* ------------------------------------------------------------------------------
* Supplies, one per block for the current figures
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

vsd0   sd0 0 pwl(0 {vdd*d0v} 1n {vdd*d0v})
vsd1   sd1 0 pwl(0 {vdd*d1v} 1n {vdd*d1v})
vsd2   sd2 0 pwl(0 {vdd*d2v} 1n {vdd*d2v})
vsd3   sd3 0 pwl(0 {vdd*d3v} 1n {vdd*d3v})
vsd4   sd4 0 pwl(0 {vdd*d4v} 1n {vdd*d4v})
vsd5   sd5 0 pwl(0 {vdd*d5v} 1n {vdd*d5v})
vsd6   sd6 0 pwl(0 {vdd*d6v} 1n {vdd*d6v})
vsd7   sd7 0 pwl(0 {vdd*d7v} 1n {vdd*d7v})
vsb0   sb0 0 pwl(0 {vdd*b0v} 1n {vdd*b0v})
vsb1   sb1 0 pwl(0 {vdd*b1v} 1n {vdd*b1v})
vsb2   sb2 0 pwl(0 {vdd*b2v} 1n {vdd*b2v})
vsdi   sdi 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
vsen   sen 0 pwl(0 {vdd} 1n {vdd})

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
* Oscillator chain
* ------------------------------------------------------------------------------
xbias  en vbn vbp vcm vbr vddb 0 bias
xdac   d0 d1 d2 d3 d4 d5 d6 d7 dith vbr ictl_dac vddd 0 dac8
vidac  ictl ictl_dac 0
xring  ictl vbr b0 b1 b2 osc oscb vddr 0 ring

* ------------------------------------------------------------------------------
* Next stages
* ------------------------------------------------------------------------------
xdiv1  osc q1 q1b vddl 0 tspc_div2
xdiv2  q1 q2 q2b vddl 0 tspc_div2
xout   oscb clk_out vddl 0 outbuf
cload  clk_out 0 100f
cwq2   q2 0 1f

* A td inside a rising edge can make meas return a time before td, tens of
* ps off the crossing, so such an edge is measured again from 100 ps before.
.control
set num_threads=1
option method=trap

* Vectors live in the plot that is current when they are made, so every one
* is made here, before the first transient opens a plot of its own.
let flo = vector(8)
let fhi = vector(8)
let fest = 150e6
let fnow = -1
let fails = 0
let tries = 0
let tstop = 0
let tdel = 0
let tmax = 0
let fmin = -1
let fmax = -1
let overlap = 1000
let share = 0
let kn = 0
let target = 800e6
let pband = -1
let pcode = -1
let best = 1000
let dist = 0
let lo = 0
let hi = 0
let fa = 0
let kdac = -1
let fpre = -1
let iring = -1
let ibias = -1
let idac = -1
let izero = 0
let ifull = 0
let ifixed = -1
let kratio = -1
let span = -1
let eps = -1
let fcold = -1
let fhot = -1
let drift = -1
let margin = -1

* ------------------------------------------------------------------------------
* Band and code sweep: code 0 and code 255 in every band
* ------------------------------------------------------------------------------
* Codes and bands are static in a run, so only the ring start-up settles.
* fest is kept below the expected frequency, so the run is long enough. It
* starts at 150 MHz because band 0 at code 0 reads 215 MHz at ss and -40 C. A
* miss halves it and runs again, but the measure error stays in the log and
* osc.sh fails the run on it.
foreach b 0 1 2 3 4 5 6 7
  foreach c 0 255
    alterparam band=$b
    alterparam code=$c
    let tries = 0
    let fnow = -1
    while tries < 3
      reset
      let tstop = 2e-9 + 20/fest
      let tdel = tstop - 12.5/fest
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
      let fails = fails + 1
      echo "SWEEP_FAIL band=$b code=$c"
    end
    if $c = 0
      let flo[$b] = fnow
      let fest = 0.8*fnow*1.8
    else
      let fhi[$b] = fnow
      let fest = 0.8*fnow*1.12/1.8
    end
    echo "point band=$b code=$c f_mhz=$&fnow"
  end
end

* ------------------------------------------------------------------------------
* Range and overlap
* ------------------------------------------------------------------------------
let fmin = flo[0]
let fmax = fhi[7]
foreach k 0 1 2 3 4 5 6
  let kn = $k + 1
  let share = 100*(fhi[$k] - flo[$&kn])/(fhi[$k] - flo[$k])
  if share < overlap
    let overlap = share
  end
end

* ------------------------------------------------------------------------------
* 800 MHz preset: band with 800 MHz nearest its log centre, code refined once
* ------------------------------------------------------------------------------
foreach k 0 1 2 3 4 5 6 7
  if flo[$k] <= target
    if fhi[$k] >= target
      let dist = abs(ln(target/sqrt(flo[$k]*fhi[$k])))
      if dist < best
        let best = dist
        let pband = $k
      end
    end
  end
end
if pband < 0
  let fails = fails + 1
  echo "PRESET_FAIL no band reaches 800 MHz"
end
if pband >= 0
  let lo = flo[$&pband]
  let hi = fhi[$&pband]
  let pcode = floor(255*ln(target/lo)/ln(hi/lo) + 0.5)
  let fest = 0.8*target
  alterparam band=$&pband
  foreach step 1 2 3
    if $step = 2
      let pcode = pcode + 8
    end
    alterparam code=$&pcode
    reset
    let tstop = 2e-9 + 20/fest
    let tdel = tstop - 12.5/fest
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
    meas tran t2 when v(osc)=$&vhalf rise=11 td=$&tdel
    if t2 < 0
      let fails = fails + 1
      echo "PRESET_FAIL step=$step"
    end
    let fnow = 10/(t2 - t1)
    echo "point band=$&pband code=$&pcode f_mhz=$&fnow"
    if $step = 1
      let fa = fnow
    end
    if $step = 2
      let kdac = (fnow - fa)/8
      let pcode = pcode - 8 + floor((target - fa)/kdac + 0.5)
      let pcode = max(0, min(255, pcode))
    end
    if $step = 3
      let fpre = fnow
      meas tran ir avg i(vddr) from=$&t1 to=$&t2
      meas tran ib avg i(vddb) from=$&t1 to=$&t2
      meas tran id avg i(vddd) from=$&t1 to=$&t2
      let iring = -ir
      let ibias = -ib
      let idac = -id
    end
  end
end

* ------------------------------------------------------------------------------
* K from the DAC and fixed currents, span and sensitivity of the 800 MHz band
* ------------------------------------------------------------------------------
if pband >= 0
  alterparam code=0
  reset
  op
  let izero = i(vidac)
  let ifixed = @m.xring.xnf.msky130_fd_pr__nfet_01v8[id]
  alterparam code=255
  reset
  op
  let ifull = i(vidac)
  let kratio = 255*ifixed/(ifull - izero)
  let span = fhi[$&pband]/flo[$&pband]
  let eps = ln(span)/ln(1 + 255/kratio)
end

* ------------------------------------------------------------------------------
* Drift: the 800 MHz band and code at both temperature ends
* ------------------------------------------------------------------------------
* These runs come last because they leave the circuit at 125 C.
if pband >= 0
  alterparam band=$&pband
  alterparam code=$&pcode
  reset
  foreach celsius -40 125
    option temp=$celsius
    let fest = 0.7*target
    let tstop = 2e-9 + 20/fest
    let tdel = tstop - 12.5/fest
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
    meas tran t2 when v(osc)=$&vhalf rise=11 td=$&tdel
    if t2 < 0
      let fails = fails + 1
      echo "DRIFT_FAIL temp=$celsius"
    end
    let fnow = 10/(t2 - t1)
    echo "point band=$&pband code=$&pcode temp=$celsius f_mhz=$&fnow"
    if $celsius = -40
      let fcold = fnow
    else
      let fhot = fnow
    end
  end
  let drift = fhot/fcold
  let margin = span/(drift*drift*1.15)
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let fmin_mhz = fmin/1e6
let fmax_mhz = fmax/1e6
let kdac_mhz = kdac/1e6
let fpre_mhz = fpre/1e6
let iring_ma = iring*1e3
let ibias_ma = ibias*1e3
let idac_ma = idac*1e3
echo "fmin_mhz = $&fmin_mhz"
echo "fmax_mhz = $&fmax_mhz"
echo "overlap_pct = $&overlap"
echo "kdac_mhz_per_lsb = $&kdac_mhz"
echo "f800_band = $&pband"
echo "f800_code = $&pcode"
echo "f800_check_mhz = $&fpre_mhz"
echo "ring_current_ma = $&iring_ma"
echo "bias_current_ma = $&ibias_ma"
echo "dac_current_ma = $&idac_ma"
echo "k_ratio = $&kratio"
echo "span_r = $&span"
echo "eps = $&eps"
echo "drift_d = $&drift"
echo "span_over_d2w = $&margin"
echo "sweep_failures = $&fails"
.endc
.end
