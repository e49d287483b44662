.subckt osc_core VDD VSS VPTAT VCAS CMP GA GB RA RB JA JB HA HB CLR
xsense VDD VSS VCAS RAMP ICMP sense_src
xcmp VDD VSS RAMP VPTAT ICMP CMP comparator
xbank VSS RAMP GA GB RA RB JA JB HA HB CLR cap_bank
.ends
