* ------------------------------------------------------------------------------
* tspc_div2.sp   True single-phase-clock divide-by-two stage
* ------------------------------------------------------------------------------

.subckt tspc_div2 clk q qb vdd vss

* ------------------------------------------------------------------------------
* Input latch, transparent while clk is low
* ------------------------------------------------------------------------------
xp1 mid1   state  vdd   vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ two-high p stack, 1.5 um for 1.9 GHz at ss and -40 C
xp2 latch1 clk    mid1  vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ two-high p stack, matched to xp1
xn3 latch1 state  vss   vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ single device, has the whole clk high half

* ------------------------------------------------------------------------------
* Precharged stage, evaluates while clk is high
* ------------------------------------------------------------------------------
xp4 latch2 clk    vdd   vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ precharge within the low half period
xn5 latch2 latch1 mid2  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ two-high stack, beats xpk2 early in the high half
xn6 mid2   clk    vss   vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ two-high stack, matched to xn5

* ------------------------------------------------------------------------------
* Output stage, state holds while clk is low
* ------------------------------------------------------------------------------
xp7 state  latch2 vdd   vdd sky130_fd_pr__pfet_01v8 w=1.8  l=0.15 ad=0.522  as=0.522  pd=4.18 ps=4.18 $ single pull-up, against xnk3
xn8 state  clk    mid3  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ two-high stack, against xpk3
xn9 mid3   latch2 vss   vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ two-high stack, matched to xn8

* ------------------------------------------------------------------------------
* Keepers
* ------------------------------------------------------------------------------
* Without keepers the fourth stage failed near 20 MHz at ff, 125 C and 1.71 V,
* because latch2 and state leak away in about 20 ns, and latch1 creeps up
* through xp2 while clk is high and discharges latch2. Each node gets a weak
* keeper driven by its own inverter, since state still holds the old value
* when evaluation starts. The n keepers of latch1 and latch2 are footed by clk,
* so they never fight the input latch or the precharge.
xnh1 hold1  latch1 vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one keeper gate
xph1 hold1  latch1 vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one keeper gate
xnk1 latch1 hold1  foot1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, only has to beat xp2 leakage
xnf1 foot1  clk    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clk foot of xnk1

xnh2 hold2  latch2 vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two keeper gates
xph2 hold2  latch2 vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two keeper gates
xpk2 latch2 hold2  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak against the xn5 and xn6 stack
xnk2 latch2 hold2  mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, returns through xn6

xpk3 state  q      vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak against the xn8 and xn9 stack
xnk3 state  q      vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak against xp7

* ------------------------------------------------------------------------------
* Static outputs
* ------------------------------------------------------------------------------
xn10 q     state  vss   vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ drives the next clk input, buf_1 and wire
xp10 q     state  vdd   vdd sky130_fd_pr__pfet_01v8 w=2.2  l=0.15 ad=0.638  as=0.638  pd=4.98 ps=4.98 $ 2.2x nfet for equal edges
xn11 qb    q      vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, qb lightly loaded
xp11 qb    q      vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cwire_state state vss 0.5f $ estimated wire, feedback to xp1 and xn3
cwire_q     q     vss 0.5f $ estimated wire, inside the cell
cwire_qb    qb    vss 0.3f $ estimated wire, inside the cell

.ends tspc_div2
