* ------------------------------------------------------------------------------
* v2i.sp   Behavioural transconductor, 100 uS
* ------------------------------------------------------------------------------
.subckt v2i vprop vcm vbn ictl vdd vss
gout ictl vss vprop vcm 100u
.ends v2i
