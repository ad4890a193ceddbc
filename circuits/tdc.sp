* ------------------------------------------------------------------------------
* tdc.sp   Time-amplifier TDC, front and core
* ------------------------------------------------------------------------------
.subckt tdc ref fb trim pfd_en t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 early late vdd vss
xfront ref fb trim pfd_en start stop early late vdd vss tdc_front
xcore  start stop t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss tdc_core
.ends tdc
