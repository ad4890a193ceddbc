* ------------------------------------------------------------------------------
* v2i.sp   Degenerated transconductor from vprop into the ring
* ------------------------------------------------------------------------------
.subckt v2i vprop vcm vbn ictl vdd vss

* tail bias
* The tails run at a tenth of the reference current density, in weak
* inversion, so they stay saturated down to 0.1 V at the low input end.
xbias1  bp    vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the vbn reference
xbias2  bp    bp    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long l for ratio
xbias3  bl    bp    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xbias2
xbias4  bl    bl    vss   vss  sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10x wide, weak inversion

* tail sources
xtail1  s1    bl    vss   vss  sky130_fd_pr__nfet_01v8 w=20 l=2 m=4 mult=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units of xbias4, 37 uA at typical
xtail2  s2    bl    vss   vss  sky130_fd_pr__nfet_01v8 w=20 l=2 m=4 mult=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units of xbias4, 37 uA at typical

* input pair
* Low-threshold devices keep the sources near 0.3 V at balance.
xin1    ictl  vprop s1    vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide for low vgs and high gm
xin2    mir   vcm   s2    vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xin1

* degeneration
xdeg    s1    s2    vss        sky130_fd_pr__res_high_po_0p35 l=9                                       $ 9.9 kohm at typical, sets gm with the pair, same type as Rp

* output mirror
xmir1   mir   mir   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode near 1.0 V like ictl
xmir2   ictl  mir   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmir1

* wire loads, estimated
cws1    s1    vss 2f
cws2    s2    vss 2f
cwmir   mir   vss 2f
cwbias  bl    vss 2f
cwictl  ictl  vss 3f
.ends v2i
