bhiclk logic co-simulation smoke test
* ------------------------------------------------------------------------------
* cosim_smoke.sp   Verilated bhiclk_ctrl through d_cosim and bridges
* ------------------------------------------------------------------------------
* Run from the project root after tb/build_cosim.sh.

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* Node k of each list is bit k of the wrapper's in and out vectors.
.model bhiclk_logic d_cosim simulation="build/logic/bhiclk_cosim.so" delay=1p
.model smoke_to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model smoke_from_logic dac_bridge out_low=0 out_high=1.8 out_undef=0.9
+ input_load=1f t_rise=50p t_fall=50p

alogic
+ [d_ref d_fb d_div4 d_div8 d_rstn d_t0 d_t1 d_t2
+  d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10
+  d_t11 d_t12 d_t13 d_t14 d_t15 d_early d_late d_a0
+  d_a1 d_a2 d_a3 d_w0 d_w1 d_w2 d_w3 d_w4
+  d_w5 d_w6 d_w7 d_w8 d_w9 d_w10 d_w11 d_w12
+  d_w13 d_w14 d_w15 d_we]
+ [d_dac0 d_dac1 d_dac2 d_dac3 d_dac4 d_dac5 d_dac6 d_dac7
+  d_dith d_b0 d_b1 d_b2 d_trim d_pfden d_biasen d_lock
+  d_lol d_caldone d_calfail d_r0 d_r1 d_r2 d_r3 d_r4
+  d_r5 d_r6 d_r7 d_r8 d_r9 d_r10 d_r11 d_r12
+  d_r13 d_r14 d_r15]
+ bhiclk_logic

ato_logic
+ [ref fb div4 div8 rstn t0 t1 t2
+  t3 t4 t5 t6 t7 t8 t9 t10
+  t11 t12 t13 t14 t15 early late a0
+  a1 a2 a3 w0 w1 w2 w3 w4
+  w5 w6 w7 w8 w9 w10 w11 w12
+  w13 w14 w15 we]
+ [d_ref d_fb d_div4 d_div8 d_rstn d_t0 d_t1 d_t2
+  d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10
+  d_t11 d_t12 d_t13 d_t14 d_t15 d_early d_late d_a0
+  d_a1 d_a2 d_a3 d_w0 d_w1 d_w2 d_w3 d_w4
+  d_w5 d_w6 d_w7 d_w8 d_w9 d_w10 d_w11 d_w12
+  d_w13 d_w14 d_w15 d_we]
+ smoke_to_logic

afrom_logic
+ [d_dac0 d_dac1 d_dac2 d_dac3 d_dac4 d_dac5 d_dac6 d_dac7
+  d_dith d_b0 d_b1 d_b2 d_trim d_pfden d_biasen d_lock
+  d_lol d_caldone d_calfail d_r0 d_r1 d_r2 d_r3 d_r4
+  d_r5 d_r6 d_r7 d_r8 d_r9 d_r10 d_r11 d_r12
+  d_r13 d_r14 d_r15]
+ [dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7
+  dith b0 b1 b2 trim pfden biasen lock
+  lol caldone calfail r0 r1 r2 r3 r4
+  r5 r6 r7 r8 r9 r10 r11 r12
+  r13 r14 r15]
+ smoke_from_logic

* ------------------------------------------------------------------------------
* Clocks and reset
* ------------------------------------------------------------------------------
vref  ref  0 pulse(0 1.8 0     100p 100p 9.9n  20n)
vfb   fb   0 pulse(0 1.8 0.2n  100p 100p 9.9n  20n)
vdiv4 div4 0 pulse(0 1.8 0.3n  100p 100p 2.4n  5n)
vdiv8 div8 0 pulse(0 1.8 0.3n  100p 100p 4.9n  10n)
vrstn rstn 0 pwl(0 0 30n 0 30.1n 1.8)

* ------------------------------------------------------------------------------
* TDC, held code +2 and a late flag for eight cycles
* ------------------------------------------------------------------------------
vone  tone  0 1.8
vzero tzero 0 0
vlate late  0 pwl(0 0 325n 0 325.1n 1.8 485n 1.8 485.1n 0)
vearly early 0 0
rt0  t0  tone  1  $ ties the bit to its level
rt1  t1  tone  1  $ ties the bit to its level
rt2  t2  tone  1  $ ties the bit to its level
rt3  t3  tone  1  $ ties the bit to its level
rt4  t4  tone  1  $ ties the bit to its level
rt5  t5  tone  1  $ ties the bit to its level
rt6  t6  tone  1  $ ties the bit to its level
rt7  t7  tone  1  $ ties the bit to its level
rt8  t8  tone  1  $ ties the bit to its level
rt9  t9  tone  1  $ ties the bit to its level
rt10 t10 tzero 1  $ ties the bit to its level
rt11 t11 tzero 1  $ ties the bit to its level
rt12 t12 tzero 1  $ ties the bit to its level
rt13 t13 tzero 1  $ ties the bit to its level
rt14 t14 tzero 1  $ ties the bit to its level
rt15 t15 tzero 1  $ ties the bit to its level

* ------------------------------------------------------------------------------
* Register port
* ------------------------------------------------------------------------------
* Writes PRESET 0x0564 (code 100, band 5) at 120 ns, CTRL 0x14E5 (track) at
* 320 ns and CTRL 0x14E6 (hold) at 1120 ns, then selects STATUS. Data change
* near the falling edge of ref, 10 ns from the sampling edge.
.subckt smoke_level out v1=0 v2=0 v3=0 v4=0
vlevel out 0 pwl(0 0 105n 0 105.1n {1.8*v1} 305n {1.8*v1} 305.1n {1.8*v2}
+ 1105n {1.8*v2} 1105.1n {1.8*v3} 1145n {1.8*v3} 1145.1n {1.8*v4})
.ends

xa0  a0  smoke_level v1=1 v2=0 v3=0 v4=1
xa1  a1  smoke_level v1=0 v2=0 v3=0 v4=1
xa2  a2  smoke_level v1=0 v2=0 v3=0 v4=0
xa3  a3  smoke_level v1=0 v2=0 v3=0 v4=0
xw0  w0  smoke_level v1=0 v2=1 v3=0 v4=0
xw1  w1  smoke_level v1=0 v2=0 v3=1 v4=1
xw2  w2  smoke_level v1=1 v2=1 v3=1 v4=1
xw3  w3  smoke_level v1=0 v2=0 v3=0 v4=0
xw4  w4  smoke_level v1=0 v2=0 v3=0 v4=0
xw5  w5  smoke_level v1=1 v2=1 v3=1 v4=1
xw6  w6  smoke_level v1=1 v2=1 v3=1 v4=1
xw7  w7  smoke_level v1=0 v2=1 v3=1 v4=1
xw8  w8  smoke_level v1=1 v2=0 v3=0 v4=0
xw9  w9  smoke_level v1=0 v2=0 v3=0 v4=0
xw10 w10 smoke_level v1=1 v2=1 v3=1 v4=1
xw11 w11 smoke_level v1=0 v2=0 v3=0 v4=0
xw12 w12 smoke_level v1=0 v2=1 v3=1 v4=1
xw13 w13 smoke_level v1=0 v2=0 v3=0 v4=0
xw14 w14 smoke_level v1=0 v2=0 v3=0 v4=0
xw15 w15 smoke_level v1=0 v2=0 v3=0 v4=0
vwe   we   0 pwl(0 0 110n 0 110.1n 1.8 130n 1.8 130.1n 0 310n 0 310.1n 1.8 330n 1.8 330.1n 0
+ 1110n 0 1110.1n 1.8 1130n 1.8 1130.1n 0)

* ------------------------------------------------------------------------------
* Readout
* ------------------------------------------------------------------------------
bcode   code   0 v=(v(dac0)+2*v(dac1)+4*v(dac2)+8*v(dac3)+16*v(dac4)+32*v(dac5)
+ +64*v(dac6)+128*v(dac7))/1.8
bband   band   0 v=(v(b0)+2*v(b1)+4*v(b2))/1.8
bstatus status 0 v=(v(r0)+2*v(r1)+4*v(r2)+8*v(r3)+16*v(r4)+32*v(r5)+64*v(r6)+128*v(r7)
+ +256*v(r8)+512*v(r9)+1024*v(r10)+2048*v(r11)+4096*v(r12)+8192*v(r13)
+ +16384*v(r14)+32768*v(r15))/1.8

.control
set num_threads=1
tran 10p 1300n 0 50p

* Expected values, by quantity: 0 code, 1 band, 2 pfd_en, 3 bias_en, 4 STATUS
* Track starts geared, so the eight late cycles slew the code by 8 x 123/1024
* LSB from 100.5 to about 101.5, and the +2 code adds 2/512 LSB a cycle after.
let passed = 0
let failed = 0
compose check_t   values 100n 100n 100n 100n 300n 300n 300n 460n 800n  800n 1100n 1200n 1200n 1200n
compose check_v   values 128  4    0    1    100  5    0    101  101   1    101   101   0     1381
compose check_q   values 0    1    2    3    0    1    2    0    0     2    0     0     2     4
let n = length(check_t)
let k = 0
while k < n
  let result = -999
  let t = check_t[k]
  let q = check_q[k]
  if q = 0
    meas tran result find v(code) at=$&t
  end
  if q = 1
    meas tran result find v(band) at=$&t
  end
  if q = 2
    meas tran result find v(pfden) at=$&t
    let result = result / 1.8
  end
  if q = 3
    meas tran result find v(biasen) at=$&t
    let result = result / 1.8
  end
  if q = 4
    meas tran result find v(status) at=$&t
  end
  let expected = check_v[k]
  if abs(result - expected) < 0.1
    let passed = passed + 1
    echo PASS t=$&t quantity=$&q value=$&result
  else
    let failed = failed + 1
    echo FAIL t=$&t quantity=$&q value=$&result expected $&expected
  end
  let k = k + 1
end

* Dither low in bypass
let dith_max = -999
meas tran dith_max max v(dith) from=140n to=320n
if dith_max < 0.1
  let passed = passed + 1
  echo PASS dither low in bypass
else
  let failed = failed + 1
  echo FAIL dither in bypass reached $&dith_max
end

* Dither average while tracking, fraction near 0.53
let dith_mean = -999
meas tran dith_mean avg v(dith) from=900n to=1100n
let dith_mean = dith_mean / 1.8
if dith_mean > 0.48 & dith_mean < 0.62
  let passed = passed + 1
  echo PASS dither mean $&dith_mean
else
  let failed = failed + 1
  echo FAIL dither mean $&dith_mean
end

echo "$&passed passed, $&failed failed"
if failed > 0
  quit 1
end
.endc
.end
