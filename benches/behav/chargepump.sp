* ------------------------------------------------------------------------------
* chargepump.sp   Behavioural pump into Rp and Cp
* ------------------------------------------------------------------------------
.subckt chargepump up upb dn dnb vbr vcm vprop vdd vss
bpump vss vprop i = 50u * (v(up) - v(dn)) / vdd
rp vprop vcm 14k
cp vprop vcm 0.4p
.ends chargepump
