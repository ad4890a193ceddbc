* ------------------------------------------------------------------------------
* bhiclk_analog.sp   Analog loop of bhiclk, all leaf blocks
* ------------------------------------------------------------------------------

.subckt bhiclk_analog ref pfd_en bias_en tdc_trim d0 d1 d2 d3 d4 d5 d6 d7 dith
+ b0 b1 b2 clk_out fb div4 div8 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13
+ t14 t15 early late vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xbias    bias_en vbn vbp vcm vbr vdd vss bias

* ------------------------------------------------------------------------------
* Proportional path
* ------------------------------------------------------------------------------
xpfd     ref fb pfd_en up upb dn dnb vdd vss pfd
xpump    up upb dn dnb vbr vcm vprop vdd vss chargepump
xv2i     vprop vcm vbn ictl vdd vss v2i

* ------------------------------------------------------------------------------
* Integral path
* ------------------------------------------------------------------------------
xtdc     ref fb tdc_trim pfd_en t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+        early late vdd vss tdc
xdac     d0 d1 d2 d3 d4 d5 d6 d7 dith vbr ictl vdd vss dac8

* ------------------------------------------------------------------------------
* Oscillator, divider, output
* ------------------------------------------------------------------------------
xring    ictl vbr b0 b1 b2 osc oscb vdd vss ring
xdiv     osc div4 div8 fb vdd vss divider16
xout     oscb clk_out vdd vss outbuf

* ------------------------------------------------------------------------------
* Estimated wire loads between blocks
* ------------------------------------------------------------------------------
cw_ictl  ictl     vss 12f   $ DAC, V2I and ring meet here, about 150 um of metal 2
cw_vprop vprop    vss 4f    $ pump to V2I, short
cw_vcm   vcm      vss 10f   $ shared by pump and V2I, about 120 um
cw_vbn   vbn      vss 8f    $ bias rail to V2I
cw_vbp   vbp      vss 6f    $ bias rail
cw_vbr   vbr      vss 10f   $ bias rail to DAC, ring and pump
cw_osc   osc      vss 5f    $ ring to divider
cw_oscb  oscb     vss 5f    $ ring to output buffer
cw_fb    fb       vss 15f   $ divider to PFD, TDC front and logic buffer
cw_ref   ref      vss 15f   $ reference to PFD and TDC front
cw_up    up       vss 2f    $ PFD to pump, abutted
cw_upb   upb      vss 2f
cw_dn    dn       vss 2f
cw_dnb   dnb      vss 2f
cw_d0    d0       vss 10f   $ logic buffer to DAC, about 120 um
cw_d1    d1       vss 10f
cw_d2    d2       vss 10f
cw_d3    d3       vss 10f
cw_d4    d4       vss 10f
cw_d5    d5       vss 10f
cw_d6    d6       vss 10f
cw_d7    d7       vss 10f
cw_dith  dith     vss 10f   $ logic buffer to the DAC dither cell
cw_b0    b0       vss 12f   $ logic buffer to the ring band decoder, about 150 um
cw_b1    b1       vss 12f
cw_b2    b2       vss 12f
cw_trim  tdc_trim vss 8f    $ logic buffer to TDC front
cw_pen   pfd_en   vss 10f   $ logic buffer to PFD and TDC front
cw_ben   bias_en  vss 6f    $ logic buffer to bias, short
.ends bhiclk_analog
