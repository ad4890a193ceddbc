* ------------------------------------------------------------------------------
* bias.sp   Behavioural bias for the loop bring-up deck
* ------------------------------------------------------------------------------
.subckt bias en vbn vbp vcm vbr vdd vss
evbn vbn vss en vss 0.33
evbp vbp vss en vss 0.61
evbr vbr vss en vss 0.33
evcm vcm vss vdd vss 0.5
.ends bias
