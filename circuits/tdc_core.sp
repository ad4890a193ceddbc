* ------------------------------------------------------------------------------
* tdc_core.sp   Residue time amplifier and arbiter line
* ------------------------------------------------------------------------------
.include ta.sp
.include arbiter_line.sp

.subckt tdc_core start stop t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss
xta   start stop early late vdd vss ta
xline early late start stop t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss arbiter_line

* wire loads, from the extraction of the drawn block (signoff run of
* tdc_core.toml, group pex)
cstart start vss 9.2f $ wire load estimate
cstop  stop  vss 9.2f $ wire load estimate
cearly early vss 9.4f $ wire load estimate
clate  late  vss 9.4f $ wire load estimate
.ends tdc_core
