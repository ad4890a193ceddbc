bhiclk tdc_core step, start and stop swept by a vernier
* ------------------------------------------------------------------------------
* tdc_core_step.sp   Step of the time amplifier and arbiter line
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
* stop runs 11 ps a cycle slower than start, so cycle k converts
* -88 + 11 k ps, over the whole code range in 17 cycles.
.param period  = 20n
.param vernier = 11p
.param first   = -88p
.csparam vhalf   = {vdd/2}
.csparam cycles  = 17
.csparam period  = {period}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vcore  vdd    0 {vdd}
vlogic vlogic 0 {vdd}

* ------------------------------------------------------------------------------
* start and stop through kit buffers, as the front drives them
* ------------------------------------------------------------------------------
vstart start_src 0 pulse(0 {vdd} 2n 100p 100p {period/2} {period})
vstop  stop_src  0 pulse(0 {vdd} {2n + first} 100p 100p {period/2} {period + vernier})
rstart start_src start_in 200
rstop  stop_src  stop_in  200
xbstart start_in 0 0 vlogic vlogic start sky130_fd_sc_hd__buf_2
xbstop  stop_in  0 0 vlogic vlogic stop  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Block and its logic loads
* ------------------------------------------------------------------------------
* Each output also carries 3 fF of route to the logic, estimated.
xdut start stop t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd 0 tdc_core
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
cr0  t0  0 3f
cr1  t1  0 3f
cr2  t2  0 3f
cr3  t3  0 3f
cr4  t4  0 3f
cr5  t5  0 3f
cr6  t6  0 3f
cr7  t7  0 3f
cr8  t8  0 3f
cr9  t9  0 3f
cr10 t10 0 3f
cr11 t11 0 3f
cr12 t12 0 3f
cr13 t13 0 3f
cr14 t14 0 3f
cr15 t15 0 3f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
set num_threads=1

* Latches amplify integration error like any other input, so the tolerances
* are those of the TDC bench.
option method=trap trtol=1 reltol=3e-4 klu
let tstop = 2n + cycles*period
save v(start) v(stop)
save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
save v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
tran 0.2n $&tstop

* code as a count of ones
let count = 0*v(t0)
let i = 0
while i < 16
  let count = count + (v(t$&i) gt vhalf)
  let i = i + 1
end

* per cycle, read 10 ns after the later edge
let tin = vector(cycles)*0
let code = vector(cycles)*0
let failures = 0
let k = 0
while k < cycles
  let window = 2n + k*period - 0.5n
  let tstart = -1
  let tstopedge = -1
  meas tran tstart when v(start)=$&vhalf rise=1 td=$&window
  meas tran tstopedge when v(stop)=$&vhalf rise=1 td=$&window
  if tstart lt 0
    echo bench_fail start edge missing in cycle $&k
    let failures = failures + 1
  end
  if tstopedge lt 0
    echo bench_fail stop edge missing in cycle $&k
    let failures = failures + 1
  end
  let tread = tstart + 10n
  let n10 = -1
  meas tran n10 find count at=$&tread
  if n10 lt 0
    echo bench_fail code not read in cycle $&k
    let failures = failures + 1
  end
  let tin[k] = (tstopedge - tstart)*1e12
  let code[k] = n10
  let p1 = tin[k]
  echo point $&k $&p1 $&n10
  let k = k + 1
end

* straight-line fit over the codes inside the range
let inside = (code gt 0.5)*(code lt 15.5)
let s0 = mean(inside)*cycles
let sx = mean(inside*tin)*cycles
let sy = mean(inside*code)*cycles
let sxx = mean(inside*tin*tin)*cycles
let sxy = mean(inside*tin*code)*cycles
if s0 lt 4
  echo bench_fail fewer than four points inside the range
  let failures = failures + 1
end
let slope = (s0*sxy - sx*sy)/(s0*sxx - sx*sx)
let intercept = (sy - slope*sx)/s0
let step_ps = 1/slope
let offset_ps = (8 - intercept)/slope
if failures gt 0
  echo bench_fail $&failures measurements failed
else
  echo step_ps = $&step_ps
  echo offset_ps = $&offset_ps
end
.endc
.end
