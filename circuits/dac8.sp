* ------------------------------------------------------------------------------
* dac8.sp   Binary current-steering DAC with dither cell
* ------------------------------------------------------------------------------
.subckt dac8 d0 d1 d2 d3 d4 d5 d6 d7 dith vbr ictl vdd vss

* ------------------------------------------------------------------------------
* Unit reference, 40 units carry four vbr reference currents
* ------------------------------------------------------------------------------
xr1    pg vbr vss vss sky130_fd_pr__nfet_01v8     w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ four copies of the vbr reference
xr2    pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt  w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ lvt turnaround for headroom at 1.71 V
xr3    ug pg vdd vdd sky130_fd_pr__pfet_01v8_lvt  w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ matches xr2
xr4    ug ug vss vss sky130_fd_pr__nfet_01v8      w=1 l=8 m=40 mult=40 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ K = 18 x 40 / 4 = 180

* ------------------------------------------------------------------------------
* Binary cells
* ------------------------------------------------------------------------------
* Every unit steers between ictl and vdd, so the unit drains stay in saturation
* and a code change does not kick the shared gate node. The unit is 8 um long
* to bring its current mismatch down, so the 127 to 128 step stays monotonic.
xu0    s0 ug vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58                            $ 1 unit
xw0    ictl p0 s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42                   $ steers to ictl, scaled with its cell
xz0    vdd d0n s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42                   $ dumps to vdd, matches the steering switch
xip0   d0n d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26                   $ complement
xin0   d0n d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42                   $ complement
xu1    s1 ug vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ 2 units
xw1    ictl p1 s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42        $ steers to ictl, scaled with its cell
xz1    vdd d1n s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42        $ dumps to vdd, matches the steering switch
xip1   d1n d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26                   $ complement
xin1   d1n d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42                   $ complement
xu2    s2 ug vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ 4 units
xw2    ictl p2 s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42        $ steers to ictl, scaled with its cell
xz2    vdd d2n s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42        $ dumps to vdd, matches the steering switch
xip2   d2n d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26                   $ complement
xin2   d2n d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42                   $ complement
xu3    s3 ug vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ 8 units
xw3    ictl p3 s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42        $ steers to ictl, scaled with its cell
xz3    vdd d3n s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42        $ dumps to vdd, matches the steering switch
xip3   d3n d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26                   $ complement
xin3   d3n d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42                   $ complement
xu4    s4 ug vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ 16 units
xw4    ictl p4 s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ steers to ictl, scaled with its cell
xz4    vdd d4n s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ dumps to vdd, matches the steering switch
xip4   d4n d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=2 mult=2 ad=0.244 as=0.244 pd=2.26 ps=2.26        $ complement, one inverter per 8 switches
xin4   d4n d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42        $ complement, one inverter per 8 switches
xu5    s5 ug vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ 32 units
xw5    ictl p5 s5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ steers to ictl, scaled with its cell
xz5    vdd d5n s5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ dumps to vdd, matches the steering switch
xip5   d5n d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.244 as=0.244 pd=2.26 ps=2.26        $ complement, one inverter per 8 switches
xin5   d5n d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42        $ complement, one inverter per 8 switches
xu6    s6 ug vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ 64 units
xw6    ictl p6 s6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ steers to ictl, scaled with its cell
xz6    vdd d6n s6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ dumps to vdd, matches the steering switch
xip6   d6n d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=8 mult=8 ad=0.244 as=0.244 pd=2.26 ps=2.26        $ complement, one inverter per 8 switches
xin6   d6n d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42        $ complement, one inverter per 8 switches
xu7    s7 ug vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ 128 units
xw7    ictl p7 s7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=128 mult=128 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ steers to ictl, scaled with its cell
xz7    vdd d7n s7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=128 mult=128 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ dumps to vdd, matches the steering switch
xip7   d7n d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=16 mult=16 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ complement, one inverter per 8 switches
xin7   d7n d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ complement, one inverter per 8 switches

* dither cell
xu8    s8 ug vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58                            $ 1 unit
xw8    ictl dithp s8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42                $ steers to ictl, scaled with its cell
xz8    vdd dithn s8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42                 $ dumps to vdd, matches the steering switch
xip8   dithn dith vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26               $ complement
xin8   dithn dith vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ complement

* ------------------------------------------------------------------------------
* True drives
* ------------------------------------------------------------------------------
* Both switch gates are driven inside the cell by an inverter pair sized with
* the bit. With one minimum inverter for the complement, bit 7 kept its current
* on the vdd side for about 1 ns after a carry at ss and 125 C, which added
* 46 ps to the phase moved by a hop there.
* These devices and the feed-forward caps come after the cells, so the unit
* and switch devices keep the mismatch draws of the earlier netlist.
xtp0   p0 d0n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26                   $ true drive, same as the complement
xtn0   p0 d0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42                   $ true drive, same as the complement
xtp1   p1 d1n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26                   $ true drive, same as the complement
xtn1   p1 d1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42                   $ true drive, same as the complement
xtp2   p2 d2n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26                   $ true drive, same as the complement
xtn2   p2 d2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42                   $ true drive, same as the complement
xtp3   p3 d3n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26                   $ true drive, same as the complement
xtn3   p3 d3n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42                   $ true drive, same as the complement
xtp4   p4 d4n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=2 mult=2 ad=0.244 as=0.244 pd=2.26 ps=2.26        $ true drive, same as the complement
xtn4   p4 d4n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42        $ true drive, same as the complement
xtp5   p5 d5n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.244 as=0.244 pd=2.26 ps=2.26        $ true drive, same as the complement
xtn5   p5 d5n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42        $ true drive, same as the complement
xtp6   p6 d6n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=8 mult=8 ad=0.244 as=0.244 pd=2.26 ps=2.26        $ true drive, same as the complement
xtn6   p6 d6n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42        $ true drive, same as the complement
xtp7   p7 d7n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=16 mult=16 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ true drive, same as the complement
xtn7   p7 d7n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ true drive, same as the complement
xtp8   dithp dithn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26              $ true drive, same as the complement
xtn8   dithp dithn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42              $ true drive, same as the complement

* ------------------------------------------------------------------------------
* Feed-forward into ictl
* ------------------------------------------------------------------------------
* A code step moves ictl, and the ring's mirror gates, its rail reservoir and
* the switch channels must be charged before the ring current follows, which
* cost 65 to 180 ps of phase on a hop. Each complement drives 0.3 um2 of MIM
* per LSB into ictl, which delivers that charge on the edge. The value is set
* on the hop bench at tt, ss and ff. Bits 0 and 1 are left out because their
* caps would be under the MIM minimum.
xf2    ictl d2n sky130_fd_pr__cap_mim_m3_1 w=1.10 l=1.10                                                        $ 4 LSB of feed-forward
xf3    ictl d3n sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55                                                        $ 8 LSB of feed-forward
xf4    ictl d4n sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19                                                        $ 16 LSB of feed-forward
xf5    ictl d5n sky130_fd_pr__cap_mim_m3_1 w=3.10 l=3.10                                                        $ 32 LSB of feed-forward
xf6    ictl d6n sky130_fd_pr__cap_mim_m3_1 w=4.38 l=4.38                                                        $ 64 LSB of feed-forward
xf7    ictl d7n sky130_fd_pr__cap_mim_m3_1 w=6.20 l=6.20                                                        $ 128 LSB of feed-forward

* ------------------------------------------------------------------------------
* Wire loads, estimated
* ------------------------------------------------------------------------------
cw1    ug vss 5f
cw2    pg vss 2f
cw3    ictl vss 10f
.ends dac8
