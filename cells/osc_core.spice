.subckt osc_core VDD VSS VPTAT VCAS RDY SPEED PHI
xsense VDD VSS VCAS RAMP ICMP sense_src
xcmp VDD VSS RAMP VPTAT ICMP CMP comparator
xpp VDD VSS RAMP CMP RDY SPEED PHI pingpong
.ends
