* ------------------------------------------------------------------------------
* ta.sp   Residue time amplifier, two offset SR latches
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------
.subckt ta_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small input load on the edge paths
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ twice n for equal rise and fall
.ends ta_inverter

* ------------------------------------------------------------------------------
* Latch, NAND pair with MIM loads
* ------------------------------------------------------------------------------
* Both outputs start high while s and r are low. The MIM loads set the
* regeneration time constant, so the gain follows the capacitor corner.
.subckt ta_latch s r q qb vdd vss
xns  ns  s  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ input device, twice the feedback width
xnf  q   qb ns  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ feedback device, minimum for low gm
xps  q   s  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset pull-up, minimum
xpf  q   qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ feedback pull-up, minimum for low gm
xrs  nr  r  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ mirror of the s side
xrf  qb  q  nr  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror of the s side
xpr  qb  r  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror of the s side
xpg  qb  q  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror of the s side
xcq  q   vss sky130_fd_pr__cap_mim_m3_1 w=4.75 l=4.75 $ sets tau for a gain near 7
xcqb qb  vss sky130_fd_pr__cap_mim_m3_1 w=4.75 l=4.75 $ matches xcq
cq   q   vss 1f $ wire load estimate
cqb  qb  vss 1f $ wire load estimate
.ends ta_latch

* ------------------------------------------------------------------------------
* Gated detector, fires once either output settles
* ------------------------------------------------------------------------------
* Each inverter takes its supply from the other latch output, so it stays low
* while both outputs hover near mid-rail.
.subckt ta_detector q qb done vdd vss
xnq  gq  q   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds gq low while q is mid-rail
xpq  gq  q   qb  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ supplied by qb, light load on the latch
xnb  gb  qb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror, balances the latch load
xpb  gb  qb  q   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror, balances the latch load
xno1 nd  gq  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor of the two detectors
xno2 nd  gb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor of the two detectors
xpo1 np  gq  vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ series pair, slow rise is not timed
xpo2 nd  gb  np  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ series pair, slow rise is not timed
xout nd done vdd vss ta_inverter
cgq  gq  vss 0.5f $ wire load estimate
cgb  gb  vss 0.5f $ wire load estimate
cnd  nd  vss 0.5f $ wire load estimate
.ends ta_detector

* ------------------------------------------------------------------------------
* Time amplifier
* ------------------------------------------------------------------------------
* early settles first when stop lags start, so the output time difference
* (late minus early) has the sign of the input (stop minus start).
.subckt ta start stop early late vdd vss

* offset delays, four inverters each
xsd1 start sd1 vdd vss ta_inverter
xsd2 sd1 sd2 vdd vss ta_inverter
xsd3 sd2 sd3 vdd vss ta_inverter
xsd4 sd3 sd  vdd vss ta_inverter
xrd1 stop rd1 vdd vss ta_inverter
xrd2 rd1 rd2 vdd vss ta_inverter
xrd3 rd2 rd3 vdd vss ta_inverter
xrd4 rd3 rd  vdd vss ta_inverter

* latches
xl1 start rd q1 qb1 vdd vss ta_latch
xl2 sd stop q2 qb2 vdd vss ta_latch

* detectors
xd1 q1 qb1 early vdd vss ta_detector
xd2 q2 qb2 late  vdd vss ta_detector

* wire loads
csd  sd  vss 1f $ wire load estimate
crd  rd  vss 1f $ wire load estimate
.ends ta
