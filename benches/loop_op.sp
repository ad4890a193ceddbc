* ------------------------------------------------------------------------------
* loop_op.sp   Operating point of the oscillator part at one code
* ------------------------------------------------------------------------------
* The bias, pump, V2I and DAC nodes found here start the loop runs, whose
* logic outputs, bias_en among them, are still low at their own operating
* point.

* op_band and op_code come from the driver. A default here would be read
* after the driver's .param line and win, which left this operating point at
* band 0 and code 0 while the loop runs started at the preset code.
.func bitof(x, k) {floor(x / 2**k) - 2 * floor(x / 2**(k + 1))}

vana  vdd  0 {vdd}
vdig  vddd 0 {vdd}
vref  ref  0 0

xbd0 l_d0 0 0 vddd vddd d0      sky130_fd_sc_hd__buf_2
xbd1 l_d1 0 0 vddd vddd d1      sky130_fd_sc_hd__buf_2
xbd2 l_d2 0 0 vddd vddd d2      sky130_fd_sc_hd__buf_2
xbd3 l_d3 0 0 vddd vddd d3      sky130_fd_sc_hd__buf_2
xbd4 l_d4 0 0 vddd vddd d4      sky130_fd_sc_hd__buf_2
xbd5 l_d5 0 0 vddd vddd d5      sky130_fd_sc_hd__buf_2
xbd6 l_d6 0 0 vddd vddd d6      sky130_fd_sc_hd__buf_2
xbd7 l_d7 0 0 vddd vddd d7      sky130_fd_sc_hd__buf_2
xbb0 l_b0 0 0 vddd vddd b0      sky130_fd_sc_hd__buf_2
xbb1 l_b1 0 0 vddd vddd b1      sky130_fd_sc_hd__buf_2
xbb2 l_b2 0 0 vddd vddd b2      sky130_fd_sc_hd__buf_2
xbdt 0    0 0 vddd vddd dith    sky130_fd_sc_hd__buf_2
xbbe vddd 0 0 vddd vddd bias_en sky130_fd_sc_hd__buf_2
xbpe 0    0 0 vddd vddd pfd_en  sky130_fd_sc_hd__buf_2

vd0 l_d0 0 {vdd * bitof(op_code, 0)}
vd1 l_d1 0 {vdd * bitof(op_code, 1)}
vd2 l_d2 0 {vdd * bitof(op_code, 2)}
vd3 l_d3 0 {vdd * bitof(op_code, 3)}
vd4 l_d4 0 {vdd * bitof(op_code, 4)}
vd5 l_d5 0 {vdd * bitof(op_code, 5)}
vd6 l_d6 0 {vdd * bitof(op_code, 6)}
vd7 l_d7 0 {vdd * bitof(op_code, 7)}
vb0 l_b0 0 {vdd * bitof(op_band, 0)}
vb1 l_b1 0 {vdd * bitof(op_band, 1)}
vb2 l_b2 0 {vdd * bitof(op_band, 2)}

xana ref pfd_en bias_en d0 d1 d2 d3 d4 d5 d6 d7 dith b0 b1 b2 clk_out fb div4 div8
+ vdd 0 loop_oscpart
cload clk_out 0 100f

.control
set num_threads=1
set filetype=ascii
op
write op.raw
.endc
