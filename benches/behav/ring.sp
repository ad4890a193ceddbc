* ------------------------------------------------------------------------------
* ring.sp   Behavioural ring, frequency linear in control current
* ------------------------------------------------------------------------------
* The phase integrator counts output cycles on cph (1 V a cycle).
.subckt ring ictl vbr b0 b1 b2 osc oscb vdd vss
.param fzero=571.4e6 ifixed=200e-6 band_ratio=1.119
vsense vdd ictlsrc 0
rdiode ictlsrc ictl 1k
bfreq vss ph i = 1e-9 * fzero * (ifixed + i(vsense)) / ifixed
+ * pwr(band_ratio, (v(b0) + 2*v(b1) + 4*v(b2)) / vdd - 4)
cph ph vss 1n
rn1 n1 vss 1k
bosc  osc  vss v = v(vdd) * (0.5 + 0.5 * tanh(30 * sin(6.283185307 * v(ph))))
bocb  oscb vss v = v(vdd) * (0.5 - 0.5 * tanh(30 * sin(6.283185307 * v(ph))))
.ic v(ph) = 0.1
.ends ring
