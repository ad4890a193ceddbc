* ------------------------------------------------------------------------------
* ring.sp   Three-stage current-starved ring with MIM bands
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Stage load: graded MIMs, each grounded while the band is at or below its index
* ------------------------------------------------------------------------------
.subckt ring_load node sel0 sel1 sel2 sel3 sel4 sel5 sel6 vss
xc0    node m0 sky130_fd_pr__cap_mim_m3_1 w=3.12 l=3.12                                                      $ step 0 to 1, about 12 %
xs0    m0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=2.67 l=0.15 ad=0.774 as=0.774 pd=5.92 ps=5.92               $ Ron well below 1/(wC)
xc1    node m1 sky130_fd_pr__cap_mim_m3_1 w=2.93 l=2.93                                                      $ step 1 to 2, about 12 %
xs1    m1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=2.37 l=0.15 ad=0.687 as=0.687 pd=5.32 ps=5.32               $ Ron well below 1/(wC)
xc2    node m2 sky130_fd_pr__cap_mim_m3_1 w=2.77 l=2.77                                                      $ step 2 to 3, about 12 %
xs2    m2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=2.13 l=0.15 ad=0.618 as=0.618 pd=4.84 ps=4.84               $ Ron well below 1/(wC)
xc3    node m3 sky130_fd_pr__cap_mim_m3_1 w=2.61 l=2.61                                                      $ step 3 to 4, about 12 %
xs3    m3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38                $ Ron well below 1/(wC)
xc4    node m4 sky130_fd_pr__cap_mim_m3_1 w=2.46 l=2.46                                                      $ step 4 to 5, about 12 %
xs4    m4 sel4 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98                $ Ron well below 1/(wC)
xc5    node m5 sky130_fd_pr__cap_mim_m3_1 w=2.32 l=2.32                                                      $ step 5 to 6, about 12 %
xs5    m5 sel5 vss vss sky130_fd_pr__nfet_01v8 w=1.53 l=0.15 ad=0.444 as=0.444 pd=3.64 ps=3.64               $ Ron well below 1/(wC)
xc6    node m6 sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18                                                      $ step 6 to 7, about 12 %
xs6    m6 sel6 vss vss sky130_fd_pr__nfet_01v8 w=1.36 l=0.15 ad=0.394 as=0.394 pd=3.3 ps=3.3                 $ Ron well below 1/(wC)
xcf    node vss sky130_fd_pr__cap_mim_m3_1 w=2.94 l=2.94                                                     $ fixed load, sets band 7
cw     node vss 3f                                                                                   $ wire load, estimated
.ends ring_load

* ------------------------------------------------------------------------------
* Stage: inverter on the starved rail
* ------------------------------------------------------------------------------
.subckt ring_stage in out rail ictl vdd vss
xps    rail ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.7 m=7 mult=7 ad=1.45 as=1.45 pd=10.6 ps=10.6    $ starving device, twice the lvt Lmin of 0.35 um, 1/3 of the diode
xpi    out in rail rail sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6                  $ own well on the rail, strong so the rail sits low
xni    out in vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6                     $ strong, so the rail sits low
.ends ring_stage

* ------------------------------------------------------------------------------
* Output buffer: AC-coupled inverter biased at its own threshold
* ------------------------------------------------------------------------------
.subckt ring_tap node vm out vdd vss
xcc    node x sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                             $ coupling, ten times the inverter input
xr     x vm vss sky130_fd_pr__res_high_po_0p35 l=70                                                          $ 71 kohm linear bias, 3.7 ns with xcc
xp     out x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ 2:1 like the replica
xn     out x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                      $ 2:1 like the replica
cw     out vss 2f                                                                                    $ wire load, estimated
.ends ring_tap

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------
.subckt ring ictl vbr b0 b1 b2 osc oscb vdd vss

* control current
xpd    ictl ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.7 m=21 mult=21 ad=1.45 as=1.45 pd=10.6 ps=10.6  $ lvt diode keeps ictl near 1.1 V
xnf    ictl vbr vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=18 mult=18 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ Ifixed, 18 units of the vbr reference

* stages
x1     n3 n1 rail ictl vdd vss ring_stage
x2     n1 n2 rail ictl vdd vss ring_stage
x3     n2 n3 rail ictl vdd vss ring_stage
xcr    rail vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                         $ rail reservoir, ring current stays at its mean

* band decode, sel k is high while the band is at or below k
* sel0 = nor3(b0, b1, b2)
xd0p0  p00 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26                $ decoder
xd0p1  p01 b1 p00 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26                $ decoder
xd0p2  sel0 b2 p01 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26               $ decoder
xd0n0  sel0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ decoder
xd0n1  sel0 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ decoder
xd0n2  sel0 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ decoder
* sel1 = nor2(b1, b2)
xd1p1  p11 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26                $ decoder
xd1p2  sel1 b2 p11 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26               $ decoder
xd1n1  sel1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ decoder
xd1n2  sel1 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ decoder
* sel2 = aoi21(b1 b0, b2)
xd2p2  p21 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26                $ decoder
xd2p1  sel2 b1 p21 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26               $ decoder
xd2p0  sel2 b0 p21 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26               $ decoder
xd2n2  sel2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ decoder
xd2n1  sel2 b1 n21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ decoder
xd2n0  n21 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42                $ decoder
* sel3 = not b2
xd3p2  sel3 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26               $ decoder
xd3n2  sel3 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ decoder
* sel4 = oai21(b1 + b0, b2)
xd4p2  sel4 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26               $ decoder
xd4p1  p41 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26                $ decoder
xd4p0  sel4 b0 p41 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26               $ decoder
xd4n2  n41 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42                $ decoder
xd4n1  sel4 b1 n41 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ decoder
xd4n0  sel4 b0 n41 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ decoder
* sel5 = nand2(b1, b2)
xd5p1  sel5 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26               $ decoder
xd5p2  sel5 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26               $ decoder
xd5n1  sel5 b1 n51 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ decoder
xd5n2  n51 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42                $ decoder
* sel6 = nand3(b0, b1, b2)
xd6p0  sel6 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26               $ decoder
xd6p1  sel6 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26               $ decoder
xd6p2  sel6 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26               $ decoder
xd6n0  sel6 b0 n61 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ decoder
xd6n1  n61 b1 n62 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42                $ decoder
xd6n2  n62 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42                $ decoder

* loads
xl1    n1 sel0 sel1 sel2 sel3 sel4 sel5 sel6 vss ring_load
xl2    n2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 vss ring_load
xl3    n3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 vss ring_load

* taps, equal on every stage
xvp    vm vm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26                 $ threshold replica, 2:1
xvn    vm vm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42                 $ threshold replica, 2:1
xt1    n1 vm t1 vdd vss ring_tap
xt2    n2 vm t2 vdd vss ring_tap
xt3    n3 vm t3 vdd vss ring_tap

* outputs
xap    t3a t3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                     $ second buffer stage
xan    t3a t3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ second buffer stage
xop    osc t3a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6                    $ drives the divider input
xon    osc t3a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                    $ drives the divider input
xqp    oscb t3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6                    $ drives the output buffer
xqn    oscb t3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                    $ drives the output buffer

* wire loads, estimated
cw1    ictl vss 5f
cw2    rail vss 5f
cw3    t3a vss 2f
cw4    osc vss 3f
cw5    oscb vss 3f
.ends ring
