* behavioural stand-ins for the whole-sensor runner's tests
* out has period standin_period * (1 + 3 speed) and duty standin_duty from standin_start on
.param standin_period=300u standin_duty=0.5 standin_start=130u standin_alive=1 standin_pulses=1
.param standin_ratio=4

.subckt ptat_gen VDD VSS VPTAT VCAS RDY
rptat VPTAT VSS 1meg
rcas VCAS VSS 1meg
rrdy RDY VSS 1meg
.ends

.subckt toggle VDD VSS CMP RDY SPEED PHI GA GB RA RB JA JB HA HB CLR
bphase phase VSS v='max(time - standin_start, 0)/(standin_period*(1 + (standin_ratio - 1)*(v(SPEED) > 0.5*v(VDD))))'
bphi PHI VSS v='standin_alive*v(VDD)*0.5*(1 + tanh(200*(sin(6.283185307*v(phase)) - cos(3.14159265*standin_duty))))*(time > standin_start)'
bga GA VSS v='v(VDD)*(abs(sin(3.14159265*2*standin_pulses*v(phase))) < 0.05)*(time > standin_start)'
.ends

.subckt osc_core VDD VSS VPTAT VCAS CMP GA GB RA RB JA JB HA HB CLR
bcmp CMP VSS v='v(GA)'
xbank VSS cap_bank
.ends

.subckt cap_bank VSS
cbank CA VSS 500f
rbank CA VSS 1g
.ends

.subckt out_buf VDD VSS IN OUT
bout OUT VSS v='v(IN)'
.ends
