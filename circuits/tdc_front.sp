* ------------------------------------------------------------------------------
* tdc_front.sp   Trim multiplexer and range flags of the TDC
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------
.subckt tdc_front_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small gate of the flag, trim and reset paths
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ twice n for equal rise and fall
.ends tdc_front_inverter

* Input buffers of the edge paths. Their delay mismatch between ref and fb
* is not trimmed. A delay mismatch falls with edge time as well as with area,
* so the edge-path gates are wide at minimum length. Longer devices of the
* same area doubled the front delay and gave a trim residual of 7 ps sigma.
.subckt tdc_front_buffer a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ fan-out 2 into the driver, 0.23 um2
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ twice n for equal rise and fall
.ends tdc_front_buffer

.subckt tdc_front_driver a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ drives three gate inputs and a flop clock
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ twice n for equal rise and fall
.ends tdc_front_driver

* The signal edge enters on a, next to the output. In trim both edges enter
* the output gates on b, so start and stop still see the same stack position.
.subckt tdc_front_nand a b y vdd vss
xna y  a  nm  vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ stacked pair at twice the buffer n
xnb nm b  vss vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ stacked pair at twice the buffer n
xpa y  a  vdd vdd sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ same pull-up as the buffer
xpb y  b  vdd vdd sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ same pull-up as the buffer
.ends tdc_front_nand

* ------------------------------------------------------------------------------
* Front
* ------------------------------------------------------------------------------
.subckt tdc_front ref fb trim pfd_en start stop early late vdd vss

* input buffers
xri1 ref  refa vdd vss tdc_front_buffer
xri2 refa refi vdd vss tdc_front_driver
xfi1 fb   fba  vdd vss tdc_front_buffer
xfi2 fba  fbi  vdd vss tdc_front_driver
xti1 trim trimb vdd vss tdc_front_inverter
xti2 trimb trimi vdd vss tdc_front_inverter

* start multiplexer, ref in both positions
xsa refi trimb sa    vdd vss tdc_front_nand
xsb refi trimi sb    vdd vss tdc_front_nand
xso sa   sb    start vdd vss tdc_front_nand

* stop multiplexer, fb or ref
xpa fbi  trimb pa   vdd vss tdc_front_nand
xpb refi trimi pb   vdd vss tdc_front_nand
xpo pa   pb    stop vdd vss tdc_front_nand

* trim dither
* The jitter of the front is far below one step, so every trim cycle reads
* the same code and a plain 16-cycle average keeps up to half a step of
* quantization error. A two-bit counter on the falling ref edge steps stop
* against start through -3, -1, +1 and +3 units of delay, a quarter step
* apart, so any 16 trim cycles hold each offset four times and the average
* resolves a quarter step with no mean shift. The counter is held in reset
* outside trim, where sb and pb stay high and the loads are idle.
xq0  sb  q0b trimi vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1 $ kit flop, toggles on each falling ref edge in trim
xq0i q0  q0b vdd vss tdc_front_inverter
xq1  q0b q1b trimi vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1 $ kit flop, toggles on each falling q0
xq1i q1  q1b vdd vss tdc_front_inverter
xqd  pb  vss trimi vss vss vdd vdd qd sky130_fd_sc_hd__dfrtp_1 $ kit flop, dummy clock load so pb matches sb
xvs0 q0  sb  q0  vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ one unit, 1.3 ps on start at tt while q0 is low
xvs1 q1  sb  q1  vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ two units, on while q1 is low
xvp0 q0b pb  q0b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ one unit on stop while q0 is high, matches xvs0
xvp1 q1b pb  q1b vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ two units on stop while q1 is high, matches xvs1

* dummies, so fbi carries the load of refi
* Each dummy copies the enable of its partner on refi, because a gate that
* switches loads its input more than one held by its other input. With xda
* on trimb, fbi carried one switching gate more than refi and the signal
* path read about 13 ps late against the trim path.
xda fbi  trimi da   vdd vss tdc_front_nand
xdb fbi  trimi db   vdd vss tdc_front_nand

* phase detector with reset delay
* The flags follow ref and fb whatever trim is, so they stay valid while the
* offset trim runs. The up and dn flops are the frequency memory of the flags,
* so pfd_en low holds them in reset and a relock starts from no state.
xup refi vdd rstb vss vss vdd vdd up sky130_fd_sc_hd__dfrtp_1 $ kit flop, tristate state for ref
xdn fbi  vdd rstb vss vss vdd vdd dn sky130_fd_sc_hd__dfrtp_1 $ kit flop, tristate state for fb
xrn up dn both vdd vss tdc_front_nand
xrd1 both pfd_en rd1 vdd vss tdc_front_nand
xrd2 rd1  rstb vdd vss tdc_front_inverter

* threshold delays
* The flag flop sees the pulse of one side two inverters later than the
* edge of the other side, which with its setup time puts the threshold
* near 80 ps at typical. It follows gate delay over the corners.
xud1 up  ud1 vdd vss tdc_front_inverter
xud2 ud1 ud2 vdd vss tdc_front_inverter
xud3 ud2 ud3 vdd vss tdc_front_inverter
xud4 ud3 up4 vdd vss tdc_front_inverter
xud5 up4 ud5 vdd vss tdc_front_inverter
xud6 ud5 up6 vdd vss tdc_front_inverter
xdd1 dn  dd1 vdd vss tdc_front_inverter
xdd2 dd1 dd2 vdd vss tdc_front_inverter
xdd3 dd2 dd3 vdd vss tdc_front_inverter
xdd4 dd3 dn4 vdd vss tdc_front_inverter
xdd5 dn4 dd5 vdd vss tdc_front_inverter
xdd6 dd5 dn6 vdd vss tdc_front_inverter

* flags, each sampled on the delayed other edge and held for the cycle
xlate  dn4 up6 pfd_en vss vss vdd vdd latef  sky130_fd_sc_hd__dfrtp_1 $ kit flop, holds late for the cycle, cleared by pfd_en
xearly up4 dn6 pfd_en vss vss vdd vdd earlyf sky130_fd_sc_hd__dfrtp_1 $ kit flop, holds early for the cycle, cleared by pfd_en
xlo1 latef  lateb  vdd vss tdc_front_inverter
xlo2 lateb  late   vdd vss tdc_front_inverter
xeo1 earlyf earlyb vdd vss tdc_front_inverter
xeo2 earlyb early  vdd vss tdc_front_inverter

* wire loads
crefi  refi  vss 2f $ wire load estimate
cfbi   fbi   vss 2f $ wire load estimate
cstart start vss 3f $ wire load estimate, route to the time amplifier
cstop  stop  vss 3f $ wire load estimate, route to the time amplifier
cup    up    vss 1f $ wire load estimate
cdn    dn    vss 1f $ wire load estimate
cq0    q0    vss 1f $ wire load estimate
cq0b   q0b   vss 1f $ wire load estimate
cq1    q1    vss 1f $ wire load estimate
cq1b   q1b   vss 1f $ wire load estimate
cen    pfd_en vss 2f $ wire load estimate, route from the logic
clate  late  vss 3f $ wire load estimate, route to the logic
cearly early vss 3f $ wire load estimate, route to the logic
.ends tdc_front
