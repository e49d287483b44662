* behavioural stand-ins for the bench decks' measurement tests
* period = base * (1 + 3 speed) * exp(-rate (T - 37)), smooth edges
.param dummy_base=300u dummy_rate_1x=0.05 dummy_rate_4x=0.05 dummy_duty=0.5 dummy_alive=1
.param dummy_ratio=4 dummy_power=1n dummy_offset_1x=0 dummy_offset_4x=0
.param dummy_pulses_1x=1 dummy_pulses_4x=1

.subckt ensign_therm VDD VSS SPEED OUT
bphase phase VSS v='(v(SPEED)>0.3)*dummy_offset_4x+(v(SPEED)<=0.3)*dummy_offset_1x+time/(dummy_base*(1+(dummy_ratio-1)*(v(SPEED)>0.3))*exp(-((v(SPEED)>0.3)*dummy_rate_4x+(v(SPEED)<=0.3)*dummy_rate_1x)*(temper-37)))'
bout OUT VSS v='dummy_alive*v(VDD)*0.5*(1+tanh(40*(sin(6.283185307*v(phase)) - cos(3.14159265*dummy_duty))))'
bload VDD VSS i='dummy_power'
bphi PHI VSS v='v(OUT)'
bpulses pulses VSS v='(v(SPEED)>0.3)*dummy_pulses_4x+(v(SPEED)<=0.3)*dummy_pulses_1x'
xcore VDD VSS phase pulses dummy_core
.ends

.subckt sense_src VDD VSS VCAS ISNS ICMP
bs VDD ISNS i='2*0.505e-12*0.3*((temper+273.15)/310.15)/(dummy_base*exp(-dummy_rate_1x*(temper-37)))'
bc VDD ICMP i='1n'
.ends

.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
cin D VSS 1f
rq Q VSS 1meg
rqn Q_N VSS 1meg
.ends

* inner nodes that the start-up bench sets
.subckt dummy_core VDD VSS PHASE PULSES
xpp VDD VSS dummy_pingpong
bcmp cmp VSS v='v(VDD)*0.5*(1+tanh(40*(0.2-abs(sin(6.283185307*v(PULSES)*(v(PHASE)+0.02))))))'
.ends

.subckt dummy_pingpong VDD VSS
rca ca VSS 1meg
.ends
