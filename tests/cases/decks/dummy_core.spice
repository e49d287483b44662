* behavioural stand-ins for the core bench's measurement tests
* the phase runs while CLR is low; the hold lines select the period, 1x while they are high
.param dummy_base=300u dummy_ratio=4 dummy_alive=1

.subckt osc_core VDD VSS VPTAT VCAS CMP GA GB RA RB JA JB HA HB CLR
bphase VSS phase i='1e-6*(v(CLR)<0.5*v(VDD))/(dummy_base*(1+(dummy_ratio-1)*(v(HA)<0.5*v(VDD))))'
cphase phase VSS 1u
rphase phase VSS 1g
bcmp CMP VSS v='dummy_alive*v(VDD)*0.5*(1+tanh(40*cos(6.283185307*v(phase))))'
.ends

.subckt toggle VDD VSS CMP RDY SPEED PHI GA GB RA RB JA JB HA HB CLR
bclear CLR VSS v='max(v(VDD)-v(RDY), 0)'
bhold HA VSS v='v(VDD)*(v(SPEED)<0.5*v(VDD))'
bholdb HB VSS v='v(HA)'
bphi PHI VSS v='v(CMP)'
rga GA VSS 1meg
rgb GB VSS 1meg
rra RA VSS 1meg
rrb RB VSS 1meg
rja JA VSS 1meg
rjb JB VSS 1meg
.ends

.subckt sense_src VDD VSS VCAS ISNS ICMP
bs VDD ISNS i='2*0.505e-12*0.3*((temper+273.15)/310.15)/dummy_base'
bc VDD ICMP i='1n'
* the pair's inner nodes, which the bench presets
rsmid smid VSS 1g
rscas scas VSS 1g
rrmid rmid VSS 1g
rrcas rcas VSS 1g
.ends
