* ------------------------------------------------------------------------------
* tdc.sp   Time-amplifier TDC, front and core
* ------------------------------------------------------------------------------
.subckt tdc ref fb trim pfd_en t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 early late vdd vss
xfront ref fb trim pfd_en start stop early late vdd vss tdc_front
xcore  start stop t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss tdc_core

* Route from the drawn core to the logic, estimated
cr0  t0  vss 3f
cr1  t1  vss 3f
cr2  t2  vss 3f
cr3  t3  vss 3f
cr4  t4  vss 3f
cr5  t5  vss 3f
cr6  t6  vss 3f
cr7  t7  vss 3f
cr8  t8  vss 3f
cr9  t9  vss 3f
cr10 t10 vss 3f
cr11 t11 vss 3f
cr12 t12 vss 3f
cr13 t13 vss 3f
cr14 t14 vss 3f
cr15 t15 vss 3f
.ends tdc
