.subckt ensign_therm VDD VSS SPEED OUT
xptat VDD VSS VPTAT VCAS RDY ptat_gen
xcore VDD VSS VPTAT VCAS CMP GA GB RA RB JA JB HA HB CLR osc_core
xtoggle VDD VSS CMP RDY SPEED PHI GA GB RA RB JA JB HA HB CLR toggle
xbuf VDD VSS PHI OUT out_buf
.ends
