* ------------------------------------------------------------------------------
* tdc_sweep.sp   TDC under test, its loads and measurements
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The TDC has its own supply so its power is read alone.
vtdc   vdd    0 {vdd}
vlogic vlogic 0 {vdd}

* ------------------------------------------------------------------------------
* Inputs through kit buffers
* ------------------------------------------------------------------------------
venable enable_src 0 {vdd}
rref    ref_src    ref_in    200
rfb     fb_src     fb_in     200
rtrim   trim_src   trim_in   200
renable enable_src enable_in 200
xbref    ref_in    0 0 vlogic vlogic ref    sky130_fd_sc_hd__buf_2
xbfb     fb_in     0 0 vlogic vlogic fb     sky130_fd_sc_hd__buf_2
xbtrim   trim_in   0 0 vlogic vlogic trim   sky130_fd_sc_hd__buf_2
xbenable enable_in 0 0 vlogic vlogic enable sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* TDC and its logic loads
* ------------------------------------------------------------------------------
xdut ref fb trim enable t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 early late vdd 0 tdc
xload0  t0  0 0 vlogic vlogic load0  sky130_fd_sc_hd__buf_1
xload1  t1  0 0 vlogic vlogic load1  sky130_fd_sc_hd__buf_1
xload2  t2  0 0 vlogic vlogic load2  sky130_fd_sc_hd__buf_1
xload3  t3  0 0 vlogic vlogic load3  sky130_fd_sc_hd__buf_1
xload4  t4  0 0 vlogic vlogic load4  sky130_fd_sc_hd__buf_1
xload5  t5  0 0 vlogic vlogic load5  sky130_fd_sc_hd__buf_1
xload6  t6  0 0 vlogic vlogic load6  sky130_fd_sc_hd__buf_1
xload7  t7  0 0 vlogic vlogic load7  sky130_fd_sc_hd__buf_1
xload8  t8  0 0 vlogic vlogic load8  sky130_fd_sc_hd__buf_1
xload9  t9  0 0 vlogic vlogic load9  sky130_fd_sc_hd__buf_1
xload10 t10 0 0 vlogic vlogic load10 sky130_fd_sc_hd__buf_1
xload11 t11 0 0 vlogic vlogic load11 sky130_fd_sc_hd__buf_1
xload12 t12 0 0 vlogic vlogic load12 sky130_fd_sc_hd__buf_1
xload13 t13 0 0 vlogic vlogic load13 sky130_fd_sc_hd__buf_1
xload14 t14 0 0 vlogic vlogic load14 sky130_fd_sc_hd__buf_1
xload15 t15 0 0 vlogic vlogic load15 sky130_fd_sc_hd__buf_1
xloade  early 0 0 vlogic vlogic loade  sky130_fd_sc_hd__buf_1
xloadl  late  0 0 vlogic vlogic loadl  sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
set num_threads=1

* The time amplifier and the arbiters are latches, so they amplify
* integration error like any other input. At the default reltol a change
* elsewhere in the deck that moved start and stop by under 0.3 ps moved a
* conversion by 4.5 ps, input-referred. At 3e-4 and 1e-4 the same pair of
* runs agreed within 0.4 ps.
option method=trap trtol=1 reltol=3e-4 klu
let tstop = 2n + cycles*period
save v(ref) v(fb) v(early) v(late) v(xdut.xcore.early) v(xdut.xcore.late) i(vtdc)
save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
save v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
tran 0.2n $&tstop

* code as a count of ones and as a word of bits
let count = 0*v(t0)
let word = 0*v(t0)
let weight = 1
let i = 0
while i < 16
  let bit = v(t$&i) gt vhalf
  let count = count + bit
  let word = word + weight*bit
  let weight = 2*weight
  let i = i + 1
end

* per cycle
let tin = vector(cycles)*0
let code = vector(cycles)*0
let amplified = vector(cycles)*0
let earlyflag = vector(cycles)*0
let lateflag = vector(cycles)*0
let held_ok = 1
let bubbles = 0
let latency = 0
let changes = 0
let failures = 0
let k = 0
while k < cycles
  let window = 2n + k*period - 0.5n
  let tref = -1
  let tfb = -1
  let tearly = -1
  let tlate = -1
  meas tran tref when v(ref)=$&vhalf rise=1 td=$&window
  meas tran tfb when v(fb)=$&vhalf rise=1 td=$&window
  meas tran tearly when v(xdut.xcore.early)=$&vhalf rise=1 td=$&window
  meas tran tlate when v(xdut.xcore.late)=$&vhalf rise=1 td=$&window
  if tref lt 0
    echo bench_fail edge of ref missing in cycle $&k
    let failures = failures + 1
  end
  if tfb lt 0
    echo bench_fail edge of fb missing in cycle $&k
    let failures = failures + 1
  end
  if tearly lt 0
    echo bench_fail amplifier output missing in cycle $&k
    let failures = failures + 1
  end
  if tlate lt 0
    echo bench_fail amplifier output missing in cycle $&k
    let failures = failures + 1
  end
  let tin[k] = (tfb - tref)*1e12
  let amplified[k] = (tlate - tearly)*1e12
  let tedge = tref
  if tfb gt tref
    let tedge = tfb
  end

  * reads after conversion and around the falling edge of ref
  let t6 = tref + 6n
  let t9 = tref + 9n
  let t95 = tref + 9.5n
  let t10 = tref + 10n
  let t105 = tref + 10.5n
  let t11 = tref + 11n
  let w6 = -1
  let w9 = -1
  let w95 = -1
  let w10 = -1
  let w105 = -1
  let w11 = -1
  let n10 = -1
  let e10 = -1
  let l10 = -1
  meas tran w6 find word at=$&t6
  meas tran w9 find word at=$&t9
  meas tran w95 find word at=$&t95
  meas tran w10 find word at=$&t10
  meas tran w105 find word at=$&t105
  meas tran w11 find word at=$&t11
  meas tran n10 find count at=$&t10
  meas tran e10 find v(early) at=$&t10
  meas tran l10 find v(late) at=$&t10
  if n10 lt 0
    echo bench_fail code not read in cycle $&k
    let failures = failures + 1
  end
  let code[k] = n10
  let earlyflag[k] = e10 gt vhalf
  let lateflag[k] = l10 gt vhalf
  let same = (w6 eq w9)*(w6 eq w95)*(w6 eq w10)*(w6 eq w105)*(w6 eq w11)
  if same lt 1
    let held_ok = 0
  end
  let thermometer = 2^n10 - 1
  if abs(w10 - thermometer) gt 0.5
    let bubbles = bubbles + 1
  end

  * latency, from the later input edge to the last output change
  let i = 0
  while i < 16
    let tchange = -1
    meas tran tchange when v(t$&i)=$&vhalf cross=1 td=$&window
    if tchange gt 0
      if tchange lt t9
        let delay = tchange - tedge
        let changes = changes + 1
        if delay gt latency
          let latency = delay
        end
      end
    end
    let i = i + 1
  end
  let k = k + 1
end
if changes lt 1
  echo bench_fail no output changed, latency not measured
  let failures = failures + 1
end

* trim code in the logic's units, ones minus 8, averaged over the trim
* cycles and kept to 4 fraction bits
let index = vector(cycles)
let signal = index lt sweep_cycles
let trimmed = 1 - signal
let trim_code = 0
if cycles gt sweep_cycles
  let trim_code = floor(16*mean(trimmed*(code - 8))*cycles/(cycles - sweep_cycles) + 0.5)/16
end

* repeats of each dither phase, which the shorter trim runs stand on
let repeat_spread = 0
let k = sweep_cycles + 4
while k < cycles
  let j = k - 4
  let difference = abs(code[k] - code[j])
  if difference gt repeat_spread
    let repeat_spread = difference
  end
  let k = k + 1
end
if cycles - sweep_cycles gt 4
  if repeat_spread gt 0
    echo bench_fail a dither phase read $&repeat_spread codes apart between its repeats
    let failures = failures + 1
  end
end

if trim_only lt 1

  * straight-line fits over the signal sweep
  let inside = signal*(code gt 0.5)*(code lt 15.5)*(abs(tin) lt 100)
  let s0 = mean(inside)*cycles
  let sx = mean(inside*tin)*cycles
  let sy = mean(inside*code)*cycles
  let sxx = mean(inside*tin*tin)*cycles
  let sxy = mean(inside*tin*code)*cycles
  let slope = (s0*sxy - sx*sy)/(s0*sxx - sx*sx)
  let intercept = (sy - slope*sx)/s0
  if s0 lt 4
    echo bench_fail fewer than four points inside the range
    let failures = failures + 1
  end
  let near = signal*(abs(tin) lt 25)
  let s0 = mean(near)*cycles
  let sx = mean(near*tin)*cycles
  let sy = mean(near*code)*cycles
  let sxx = mean(near*tin*tin)*cycles
  let sxy = mean(near*tin*code)*cycles
  let near_slope = (s0*sxy - sx*sy)/(s0*sxx - sx*sx)
  let code_at_zero = (sy - near_slope*sx)/s0
  let small = signal*(abs(tin) lt 20)
  let s0 = mean(small)*cycles
  let sx = mean(small*tin)*cycles
  let sy = mean(small*amplified)*cycles
  let sxx = mean(small*tin*tin)*cycles
  let sxy = mean(small*tin*amplified)*cycles
  let gain = (s0*sxy - sx*sy)/(s0*sxx - sx*sx)
  if s0 lt 3
    echo bench_fail fewer than three points for the gain
    let failures = failures + 1
  end

  * range flags, each must switch exactly once along a full sweep
  let late_ps = 0
  let early_ps = 0
  let late_edges = 0
  let early_edges = 0
  let k = 1
  while k < sweep_cycles
    let j = k - 1
    if lateflag[k] ne lateflag[j]
      let late_edges = late_edges + 1
      let late_ps = (tin[k] + tin[j])/2
    end
    if earlyflag[k] ne earlyflag[j]
      let early_edges = early_edges + 1
      let early_ps = (tin[k] + tin[j])/2
    end
    let k = k + 1
  end
  let last = sweep_cycles - 1
  if flags gt 0
    if late_edges ne 1
      echo bench_fail late flag switched $&late_edges times
      let failures = failures + 1
    end
    if early_edges ne 1
      echo bench_fail early flag switched $&early_edges times
      let failures = failures + 1
    end
    if lateflag[last] lt 1
      echo bench_fail late flag low at the top of the sweep
      let failures = failures + 1
    end
    if earlyflag[0] lt 1
      echo bench_fail early flag low at the bottom of the sweep
      let failures = failures + 1
    end
  end

  * power over the sweep
  let from = 2n
  let to = 2n + sweep_cycles*period
  meas tran supply avg i(vtdc) from=$&from to=$&to

end

* report
if trim_only gt 0
  echo trim_code = $&trim_code
  echo held_ok = $&held_ok
  echo bubbles = $&bubbles
else
  let step_ps = 1/slope
  let offset_raw_ps = (8 - intercept)/slope
  let latency_ns = latency*1e9
  let power_mw = -supply*supply_volts*1e3
  let step_center_ps = 1/near_slope
  let signed_code_at_zero = code_at_zero - 8
  echo step_ps = $&step_ps
  echo step_center_ps = $&step_center_ps
  echo offset_raw_ps = $&offset_raw_ps
  echo code_at_zero = $&signed_code_at_zero
  if cycles gt sweep_cycles
    let offset_trimmed_lsb = abs(trim_code + 8 - code_at_zero)
    echo trim_code = $&trim_code
    echo offset_trimmed_lsb = $&offset_trimmed_lsb
  end
  echo latency_ns = $&latency_ns
  echo gain = $&gain
  echo held_ok = $&held_ok
  echo bubbles = $&bubbles
  if flags gt 0
    echo early_ps = $&early_ps
    echo late_ps = $&late_ps
  end
  if cycles - sweep_cycles gt 4
    echo trim_repeat_spread = $&repeat_spread
  end
  echo power_mw = $&power_mw
end
if failures gt 0
  echo bench_fail $&failures measurements failed
end
let i = 0
while i < cycles
  let p1 = tin[i]
  let p2 = code[i]
  let p3 = amplified[i]
  let p4 = earlyflag[i]
  let p5 = lateflag[i]
  echo point $&i $&p1 $&p2 $&p3 $&p4 $&p5
  let i = i + 1
end
.endc
