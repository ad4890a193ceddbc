* ------------------------------------------------------------------------------
* loop_osc.sp   Oscillator part of the loop, without the TDC
* ------------------------------------------------------------------------------
* Instance and node names follow bhiclk_analog, so node voltages recorded here
* start the same nodes of the whole loop. vsense carries the DAC and V2I
* current into the ring, which the fit records for the behavioural ring.

.subckt loop_oscpart ref pfd_en bias_en d0 d1 d2 d3 d4 d5 d6 d7 dith b0 b1 b2
+ clk_out fb div4 div8 vdd vss

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xbias    bias_en vbn vbp vcm vbr vdd vss bias
xpfd     ref fb pfd_en up upb dn dnb vdd vss pfd
xpump    up upb dn dnb vbr vcm vprop vdd vss chargepump
xv2i     vprop vcm vbn ictl_src vdd vss v2i
xdac     d0 d1 d2 d3 d4 d5 d6 d7 dith vbr ictl_src vdd vss dac8
vsense   ictl ictl_src 0
xring    ictl vbr b0 b1 b2 osc oscb vdd vss ring
xdiv     osc div4 div8 fb vdd vss divider16
xout     oscb clk_out vdd vss outbuf

* ------------------------------------------------------------------------------
* Wire loads of bhiclk_analog, and the TDC front in place of the TDC
* ------------------------------------------------------------------------------
cw_ictl  ictl  vss 12f
cw_vprop vprop vss 4f
cw_vcm   vcm   vss 10f
cw_vbn   vbn   vss 8f
cw_vbp   vbp   vss 6f
cw_vbr   vbr   vss 10f
cw_osc   osc   vss 5f
cw_oscb  oscb  vss 5f
cw_fb    fb    vss 15f
cw_ref   ref   vss 15f
cw_up    up    vss 2f
cw_upb   upb   vss 2f
cw_dn    dn    vss 2f
cw_dnb   dnb   vss 2f
cw_d0    d0    vss 10f
cw_d1    d1    vss 10f
cw_d2    d2    vss 10f
cw_d3    d3    vss 10f
cw_d4    d4    vss 10f
cw_d5    d5    vss 10f
cw_d6    d6    vss 10f
cw_d7    d7    vss 10f
cw_dith  dith  vss 10f
cw_b0    b0    vss 12f
cw_b1    b1    vss 12f
cw_b2    b2    vss 12f
cw_pen   pfd_en  vss 10f
cw_ben   bias_en vss 6f
ctdc_fb  fb    vss 3f    $ gate of the TDC front's first inverter, 0.5/0.15 n and 1.0/0.15 p
ctdc_ref ref   vss 3f    $ the same on ref
.ends loop_oscpart
