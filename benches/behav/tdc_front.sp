* ------------------------------------------------------------------------------
* tdc_front.sp   Behavioural TDC front, trim mux only
* ------------------------------------------------------------------------------
.subckt tdc_front ref fb trim pfd_en start stop early late vdd vss
bstart start vss v = v(ref)
bstop  stop  vss v = v(trim) > 0.5 * v(vdd) ? v(ref) : v(fb)
rearly early vss 1meg
rlate  late  vss 1meg
.ends tdc_front
