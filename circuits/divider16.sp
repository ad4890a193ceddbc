* ------------------------------------------------------------------------------
* divider16.sp   Divide-by-16 of four TSPC stages
* ------------------------------------------------------------------------------

.subckt divider16 clk div4 div8 fb vdd vss

* ------------------------------------------------------------------------------
* Ripple chain
* ------------------------------------------------------------------------------
x1 clk  div2 div2b vdd vss tspc_div2
x2 div2 div4 div4b vdd vss tspc_div2
x3 div4 div8 div8b vdd vss tspc_div2
x4 div8 fb   fbb   vdd vss tspc_div2

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cwire_clk  clk  vss 2f $ estimated wire, clock spine into the first stage
cwire_div2 div2 vss 1f $ estimated wire, abutted stages
cwire_div4 div4 vss 3f $ estimated wire, tap to the logic
cwire_div8 div8 vss 3f $ estimated wire, tap to the logic
cwire_fb   fb   vss 3f $ estimated wire, local part of the fb route

.ends divider16
