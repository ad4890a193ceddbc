* ------------------------------------------------------------------------------
* pfd.sp   Tristate phase-frequency detector on dynamic halves
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Edge-set, reset-dominant half
* ------------------------------------------------------------------------------
* clk rising sets out when armed is high. rst pulls armed low, and armed stays
* low while clk is high, so a late rst release cannot set out again. The
* enable acts on armed directly, to keep rst lightly loaded and fast.
* Weak keepers hold both dynamic nodes over the 10 ns clock phases when hot.
* The armed keeper is limited by long always-on devices in series, not by
* its own gate length. A long keeper gate slows armedb, so a short reset
* may fail to flip the keeper and up stays high. A keeper strong enough to
* flip fast would hold armed near 0.75 V against the pull-up at ss and -40 C.
.subckt pfd_half clk rst enb out outb vdd vss

* arm stage
xarmp1  armp  clk   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ series pull-up, beats keeper at ss cold
xarmp2  armed enb   armp  vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ off when disabled, no fight
xarmn   armed rst   vss   vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58  $ fast clear, offsets the larger buffer load
xarmoff armed enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static clear when disabled
xarmi1  armedb armed vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper sense, minimum
xarmi2  armedb armed vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper sense, minimum
xarmk1  armed armedb kp   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper switch, light load on armedb
xarmk2  armed armedb kn   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper switch, light load on armedb
xarmkp  kp    vss   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper current limit, always on
xarmkn  kn    vdd   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper current limit, always on

* output stage
xoutp   outb  armed vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ fast release, keeps the reset pulse short
xoutn1  outb  clk   outs  vss  sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ stacked, wide for a sharp set edge
xoutn2  outs  armed vss   vss  sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ stacked, wide for a sharp set edge
xoutk1  outb  out   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak keeper, light load on out
xoutk2  outb  out   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak keeper, light load on out

* output buffer
* The reset starts from outb, before out has risen. With a 1.68 um buffer the
* late half's out was near 1.0 V when rst rose, so that half cleared sooner
* than the early one, and the charge per picosecond near zero error was 1.4
* times its value at 80 ps. With a buffer three times stronger out is
* further up when the reset comes, and the ratio is 1.10 at typical.
xbufp   out   outb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ fast rise, settled before the reset
xbufn   out   outb  vss   vss  sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2:1 with xbufp

* wire loads, estimated
cwarmed armed vss 0.5f
cwoutb  outb  vss 1f
.ends pfd_half

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------
.subckt pfd_inv in out vdd vss wp=0.84 wn=0.42 l=0.15
xp  out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ sized per instance
xn  out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ sized per instance
.ends pfd_inv

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------
.subckt pfd ref fb pfd_en up upb dn dnb vdd vss

* up and down halves
xhalfup ref rst enb up upint vdd vss pfd_half
xhalfdn fb  rst enb dn1 dnint vdd vss pfd_half
xenb    pfd_en enb vdd vss pfd_inv wp=0.84 wn=0.42 l=0.15

* reset gate, rst = up and dn
* No separate delay is placed here. The loop through this gate, armed and
* outb already gives a 150 ps reset pulse at typical, which keeps both pump
* currents fully on at zero phase error. The pull-up is two series pairs in
* opposite order, so that its delay does not depend on which input fell last.
xrgp1   rgp    upint  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.508 as=0.508 pd=4.08 ps=4.08 $ upint above dnint, half the pull-up
xrgp2   rst    dnint  rgp   vdd  sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.508 as=0.508 pd=4.08 ps=4.08 $ upint above dnint, half the pull-up
xrgp3   rgq    dnint  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.508 as=0.508 pd=4.08 ps=4.08 $ dnint above upint, mirror pair
xrgp4   rst    upint  rgq   vdd  sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.508 as=0.508 pd=4.08 ps=4.08 $ dnint above upint, mirror pair
xrgn1   rst    upint  vss   vss  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ release edge not critical
xrgn2   rst    dnint  vss   vss  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ release edge not critical

* pump drive order
* On both sides of the pump the steering switch must turn off before the
* output switch turns on, so up leads upb and dnb leads dn by one inverter.
* With the other order on one side, up and down charge differed by 4 fC at
* zero phase error.
xinvup  up    upb vdd vss pfd_inv wp=1.68 wn=0.84 l=0.15
xinvdn1 dn1   dnb vdd vss pfd_inv wp=1.68 wn=0.84 l=0.15
xinvdn2 dnb   dn  vdd vss pfd_inv wp=1.68 wn=0.84 l=0.15

* wire loads, estimated
cwrst   rst    vss 2f
cwup    up     vss 2f
cwupb   upb    vss 2f
cwdn    dn     vss 2f
cwdnb   dnb    vss 2f
.ends pfd
