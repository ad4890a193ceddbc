* ------------------------------------------------------------------------------
* loop_io.sp   Supplies, reference and co-simulated logic of the loop runs
* ------------------------------------------------------------------------------
* The including deck places xana and sets ref_delay. The logic model card,
* loop_logic, comes from the driver with the library and its preload file.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vana  vdd  0 {vdd}
vdig  vddd 0 {vdd}

* ------------------------------------------------------------------------------
* Reference, 50 MHz through 50 ohm into a kit receiver
* ------------------------------------------------------------------------------
vrefsrc refsrc 0 pulse(0 {vdd} {ref_delay} 100p 100p 9.9n 20n)
rrefsrc refsrc refpad 50
xrefrx  refpad 0 0 vddd vddd ref sky130_fd_sc_hd__buf_4

* ------------------------------------------------------------------------------
* Register port idle and reset released, the state comes from the preload
* ------------------------------------------------------------------------------
vrstn rstn 0 {vdd}
vtie  tie0 0 0

* ------------------------------------------------------------------------------
* Logic outputs to analog, through kit buffers
* ------------------------------------------------------------------------------
xbd0  l_dac0  0 0 vddd vddd d0       sky130_fd_sc_hd__buf_2
xbd1  l_dac1  0 0 vddd vddd d1       sky130_fd_sc_hd__buf_2
xbd2  l_dac2  0 0 vddd vddd d2       sky130_fd_sc_hd__buf_2
xbd3  l_dac3  0 0 vddd vddd d3       sky130_fd_sc_hd__buf_2
xbd4  l_dac4  0 0 vddd vddd d4       sky130_fd_sc_hd__buf_2
xbd5  l_dac5  0 0 vddd vddd d5       sky130_fd_sc_hd__buf_2
xbd6  l_dac6  0 0 vddd vddd d6       sky130_fd_sc_hd__buf_2
xbd7  l_dac7  0 0 vddd vddd d7       sky130_fd_sc_hd__buf_2
xbdt  l_dith  0 0 vddd vddd dith     sky130_fd_sc_hd__buf_2
xbb0  l_b0    0 0 vddd vddd b0       sky130_fd_sc_hd__buf_2
xbb1  l_b1    0 0 vddd vddd b1       sky130_fd_sc_hd__buf_2
xbb2  l_b2    0 0 vddd vddd b2       sky130_fd_sc_hd__buf_2
xbtr  l_trim  0 0 vddd vddd tdc_trim sky130_fd_sc_hd__buf_2
xbpe  l_pfden 0 0 vddd vddd pfd_en   sky130_fd_sc_hd__buf_2
xbbe  l_biasen 0 0 vddd vddd bias_en sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Analog outputs to logic, loaded by kit buffers
* ------------------------------------------------------------------------------
xlt0  t0    0 0 vddd vddd r_t0    sky130_fd_sc_hd__buf_1
xlt1  t1    0 0 vddd vddd r_t1    sky130_fd_sc_hd__buf_1
xlt2  t2    0 0 vddd vddd r_t2    sky130_fd_sc_hd__buf_1
xlt3  t3    0 0 vddd vddd r_t3    sky130_fd_sc_hd__buf_1
xlt4  t4    0 0 vddd vddd r_t4    sky130_fd_sc_hd__buf_1
xlt5  t5    0 0 vddd vddd r_t5    sky130_fd_sc_hd__buf_1
xlt6  t6    0 0 vddd vddd r_t6    sky130_fd_sc_hd__buf_1
xlt7  t7    0 0 vddd vddd r_t7    sky130_fd_sc_hd__buf_1
xlt8  t8    0 0 vddd vddd r_t8    sky130_fd_sc_hd__buf_1
xlt9  t9    0 0 vddd vddd r_t9    sky130_fd_sc_hd__buf_1
xlt10 t10   0 0 vddd vddd r_t10   sky130_fd_sc_hd__buf_1
xlt11 t11   0 0 vddd vddd r_t11   sky130_fd_sc_hd__buf_1
xlt12 t12   0 0 vddd vddd r_t12   sky130_fd_sc_hd__buf_1
xlt13 t13   0 0 vddd vddd r_t13   sky130_fd_sc_hd__buf_1
xlt14 t14   0 0 vddd vddd r_t14   sky130_fd_sc_hd__buf_1
xlt15 t15   0 0 vddd vddd r_t15   sky130_fd_sc_hd__buf_1
xlte  early 0 0 vddd vddd r_early sky130_fd_sc_hd__buf_1
xltl  late  0 0 vddd vddd r_late  sky130_fd_sc_hd__buf_1
xlfb  fb    0 0 vddd vddd r_fb    sky130_fd_sc_hd__buf_1
xld4  div4  0 0 vddd vddd r_div4  sky130_fd_sc_hd__buf_1
xld8  div8  0 0 vddd vddd r_div8  sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Logic, Verilated bhiclk_ctrl
* ------------------------------------------------------------------------------
* Node k of each list is bit k of the wrapper's vectors. Bridge delays are
* set to 1 ps because XSPICE would otherwise add 1 ns to every edge.
.model loop_to_dig  adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model loop_to_ana  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=50p t_fall=50p

alogic
+ [g_ref g_fb g_div4 g_div8 g_rstn g_t0 g_t1 g_t2
+  g_t3 g_t4 g_t5 g_t6 g_t7 g_t8 g_t9 g_t10
+  g_t11 g_t12 g_t13 g_t14 g_t15 g_early g_late g_a0
+  g_a1 g_a2 g_a3 g_w0 g_w1 g_w2 g_w3 g_w4
+  g_w5 g_w6 g_w7 g_w8 g_w9 g_w10 g_w11 g_w12
+  g_w13 g_w14 g_w15 g_we]
+ [g_dac0 g_dac1 g_dac2 g_dac3 g_dac4 g_dac5 g_dac6 g_dac7
+  g_dith g_b0 g_b1 g_b2 g_trim g_pfden g_biasen g_lock
+  g_lol g_caldone g_calfail g_r0 g_r1 g_r2 g_r3 g_r4
+  g_r5 g_r6 g_r7 g_r8 g_r9 g_r10 g_r11 g_r12
+  g_r13 g_r14 g_r15]
+ loop_logic

ato_logic
+ [ref r_fb r_div4 r_div8 rstn r_t0 r_t1 r_t2
+  r_t3 r_t4 r_t5 r_t6 r_t7 r_t8 r_t9 r_t10
+  r_t11 r_t12 r_t13 r_t14 r_t15 r_early r_late tie0
+  tie0 tie0 tie0 tie0 tie0 tie0 tie0 tie0
+  tie0 tie0 tie0 tie0 tie0 tie0 tie0 tie0
+  tie0 tie0 tie0 tie0]
+ [g_ref g_fb g_div4 g_div8 g_rstn g_t0 g_t1 g_t2
+  g_t3 g_t4 g_t5 g_t6 g_t7 g_t8 g_t9 g_t10
+  g_t11 g_t12 g_t13 g_t14 g_t15 g_early g_late g_a0
+  g_a1 g_a2 g_a3 g_w0 g_w1 g_w2 g_w3 g_w4
+  g_w5 g_w6 g_w7 g_w8 g_w9 g_w10 g_w11 g_w12
+  g_w13 g_w14 g_w15 g_we]
+ loop_to_dig

afrom_logic
+ [g_dac0 g_dac1 g_dac2 g_dac3 g_dac4 g_dac5 g_dac6 g_dac7
+  g_dith g_b0 g_b1 g_b2 g_trim g_pfden g_biasen]
+ [o_dac0 o_dac1 o_dac2 o_dac3 o_dac4 o_dac5 o_dac6 o_dac7
+  o_dith o_b0 o_b1 o_b2 o_trim o_pfden o_biasen]
+ loop_to_ana

* Logic output drive, 1 kohm into 100 fF. XSPICE holds every d_cosim output
* low through the operating point, so the driver sets these nodes to the
* preloaded levels by .ic, and the 100 ps time constant keeps the buffers
* from seeing the bridge's start from zero.
.subckt loop_drive in out
rdrive in  out 1k
cdrive out 0   100f
.ends loop_drive
xo_dac0  o_dac0  l_dac0  loop_drive
xo_dac1  o_dac1  l_dac1  loop_drive
xo_dac2  o_dac2  l_dac2  loop_drive
xo_dac3  o_dac3  l_dac3  loop_drive
xo_dac4  o_dac4  l_dac4  loop_drive
xo_dac5  o_dac5  l_dac5  loop_drive
xo_dac6  o_dac6  l_dac6  loop_drive
xo_dac7  o_dac7  l_dac7  loop_drive
xo_dith  o_dith  l_dith  loop_drive
xo_b0    o_b0    l_b0    loop_drive
xo_b1    o_b1    l_b1    loop_drive
xo_b2    o_b2    l_b2    loop_drive
xo_trim  o_trim  l_trim  loop_drive
xo_pfden o_pfden l_pfden loop_drive
xo_biasen o_biasen l_biasen loop_drive

* ------------------------------------------------------------------------------
* Readout of code, dither and band at the analog inputs
* ------------------------------------------------------------------------------
bcode code 0 v = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5)
+ + 64*v(d6) + 128*v(d7)) / {vdd}
bdith dither 0 v = v(dith) / {vdd}
bband band 0 v = (v(b0) + 2*v(b1) + 4*v(b2)) / {vdd}
