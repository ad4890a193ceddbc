* ------------------------------------------------------------------------------
* loop_osc.sp   Oscillator part of the loop for the fit and phase runs
* ------------------------------------------------------------------------------
* The blocks and wire loads of bhiclk_analog that set fb, with the PFD held
* off and the TDC left out. vsense_ictl carries the DAC and V2I current into
* the ring, which the fit records for the behavioural ring of the settling run. The codes come from kit buffers driven by the
* stimulus file, at the times the logic would drive them.

vana  vdd  0 {vdd}
vdig  vddd 0 {vdd}

xbias  bias_en vbn vbp vcm vbr vdd 0 bias
xpump  0 vdd 0 vdd vbr vcm vprop vdd 0 chargepump
xv2i   vprop vcm vbn ictl_ext vdd 0 v2i
xdac   d0 d1 d2 d3 d4 d5 d6 d7 dith vbr ictl_ext vdd 0 dac8
vsense_ictl ictl ictl_ext 0
xring  ictl vbr b0 b1 b2 osc oscb vdd 0 ring
xdiv   osc div4 div8 fb vdd 0 divider16
xout   oscb clk_out vdd 0 outbuf
cload  clk_out 0 100f

* wire loads as in bhiclk_analog, and the fb loads of the PFD and TDC front
cw_ictl  ictl  0 12f
cw_vprop vprop 0 4f
cw_vcm   vcm   0 10f
cw_vbn   vbn   0 8f
cw_vbp   vbp   0 6f
cw_vbr   vbr   0 10f
cw_osc   osc   0 5f
cw_oscb  oscb  0 5f
cw_fb    fb    0 25f

xbd0  l_dac0   0 0 vddd vddd d0      sky130_fd_sc_hd__buf_2
xbd1  l_dac1   0 0 vddd vddd d1      sky130_fd_sc_hd__buf_2
xbd2  l_dac2   0 0 vddd vddd d2      sky130_fd_sc_hd__buf_2
xbd3  l_dac3   0 0 vddd vddd d3      sky130_fd_sc_hd__buf_2
xbd4  l_dac4   0 0 vddd vddd d4      sky130_fd_sc_hd__buf_2
xbd5  l_dac5   0 0 vddd vddd d5      sky130_fd_sc_hd__buf_2
xbd6  l_dac6   0 0 vddd vddd d6      sky130_fd_sc_hd__buf_2
xbd7  l_dac7   0 0 vddd vddd d7      sky130_fd_sc_hd__buf_2
xbdt  l_dith   0 0 vddd vddd dith    sky130_fd_sc_hd__buf_2
xbb0  l_b0     0 0 vddd vddd b0      sky130_fd_sc_hd__buf_2
xbb1  l_b1     0 0 vddd vddd b1      sky130_fd_sc_hd__buf_2
xbb2  l_b2     0 0 vddd vddd b2      sky130_fd_sc_hd__buf_2
xbbe  l_biasen 0 0 vddd vddd bias_en sky130_fd_sc_hd__buf_2
xlfb  fb       0 0 vddd vddd r_fb    sky130_fd_sc_hd__buf_1
