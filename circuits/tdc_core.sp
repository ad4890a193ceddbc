* ------------------------------------------------------------------------------
* tdc_core.sp   Residue time amplifier and arbiter line
* ------------------------------------------------------------------------------
.include ta.sp
.include arbiter_line.sp

.subckt tdc_core start stop t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss
xta   start stop early late vdd vss ta
xline early late start stop t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss arbiter_line
.ends tdc_core
