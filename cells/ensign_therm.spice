.subckt ensign_therm VDD VSS SPEED OUT
xptat VDD VSS VPTAT VCAS RDY ptat_gen
xcore VDD VSS VPTAT VCAS RDY SPEED PHI osc_core
xbuf VDD VSS PHI OUT out_buf
.ends
