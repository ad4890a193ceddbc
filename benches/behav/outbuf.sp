* ------------------------------------------------------------------------------
* outbuf.sp   Behavioural output buffer
* ------------------------------------------------------------------------------
.subckt outbuf in out vdd vss
bout out vss v = v(vdd) - v(in)
.ends outbuf
