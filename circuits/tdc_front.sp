* ------------------------------------------------------------------------------
* tdc_front.sp   Trim multiplexer and range flags of the TDC
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------
.subckt tdc_front_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on the edge paths
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ twice n for equal rise and fall
.ends tdc_front_inverter

* The edge enters on a, next to the output, so every path sees the same
* position in the stack.
.subckt tdc_front_nand a b y vdd vss
xna y  a  nm  vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ stacked pair at twice the inverter n
xnb nm b  vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ stacked pair at twice the inverter n
xpa y  a  vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same pull-up as the inverter
xpb y  b  vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same pull-up as the inverter
.ends tdc_front_nand

* ------------------------------------------------------------------------------
* Front
* ------------------------------------------------------------------------------
.subckt tdc_front ref fb trim pfd_en start stop early late vdd vss

* input buffers
xri1 ref  refa vdd vss tdc_front_inverter
xri2 refa refi vdd vss tdc_front_inverter
xfi1 fb   fba  vdd vss tdc_front_inverter
xfi2 fba  fbi  vdd vss tdc_front_inverter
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

* dummies, so fbi carries the load of refi
xda fbi  trimb da   vdd vss tdc_front_nand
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
cen    pfd_en vss 2f $ wire load estimate, route from the logic
clate  late  vss 3f $ wire load estimate, route to the logic
cearly early vss 3f $ wire load estimate, route to the logic
.ends tdc_front
