* ------------------------------------------------------------------------------
* outbuf.sp   Tapered inverter chain for the clock output
* ------------------------------------------------------------------------------

* Fingered devices use the shared-diffusion form: the drain sits on the nf/2
* inner strips and the source on the nf/2+1 others, 0.29 um each.

.subckt outbuf in out vdd vss

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
xn1 stage1 in     vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15        ad=0.1885 as=0.1885 pd=1.88  ps=1.88  $ small input load on the ring buffer
xp1 stage1 in     vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15        ad=0.435  as=0.435  pd=3.58  ps=3.58  $ threshold near vdd/2 for the slow input edge

* ------------------------------------------------------------------------------
* Taper, fanout 2 to 3 a stage
* ------------------------------------------------------------------------------
xn2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15        ad=0.377  as=0.377  pd=3.18  ps=3.18  $ 2x first stage
xp2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 nf=2   ad=0.435  as=0.87   pd=3.58  ps=7.16  $ 2x first stage
xn3 stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=3.6  l=0.15 nf=2   ad=0.522  as=1.044  pd=4.18  ps=8.36  $ 2.8x second stage
xp3 stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=8.4  l=0.15 nf=4   ad=1.218  as=1.827  pd=9.56  ps=14.34 $ 2.8x second stage

* ------------------------------------------------------------------------------
* Output driver
* ------------------------------------------------------------------------------
xn4 out    stage3 vss vss sky130_fd_pr__nfet_01v8 w=9.6  l=0.15 nf=4   ad=1.392  as=2.088  pd=10.76 ps=16.14 $ 100 fF load is about 2x its input
xp4 out    stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=22.4 l=0.15 nf=8   ad=3.248  as=4.06   pd=24.72 ps=30.9  $ 2.33x nfet for equal edges

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cwire_stage1 stage1 vss 0.5f $ estimated wire, abutted stages
cwire_stage2 stage2 vss 1f   $ estimated wire, abutted stages
cwire_stage3 stage3 vss 2f   $ estimated wire, gate strap of the driver

.ends outbuf
