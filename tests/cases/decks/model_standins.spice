* behavioural stand-ins for the model bench's deck tests
* osc_core: a kit pmos with its gate on vcas passes standin_current into ramp, which carries
* standin_bank (four times that in 4x); the comparator output follows ramp passing vptat
* after standin_delay through a matched line, and a switch on cmp holds ramp at vss
.param standin_current=360p standin_bank=500f standin_delay=7u standin_alive=1
.param standin_vptat=0.31 standin_drop=0.42 standin_settle=200u standin_ready=1m

.subckt osc_core VDD VSS VPTAT VCAS CMP GA GB RA RB JA JB HA HB CLR
isrc VDD src {standin_current}
x18 RAMP VCAS src VDD sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cbank RAMP VSS {standin_bank}
sspeed RAMP extra SPEED_IN VSS speedsw
cextra extra VSS {3*standin_bank}
bspeed SPEED_IN VSS v='v(HA)'
bcmp cmpi VSS v='standin_alive*v(VDD)*0.5*(1 + tanh((v(RAMP) - v(VPTAT))/0.1m))'
tdelay cmpi VSS cmpd VSS z0=1k td={standin_delay}
rdelay cmpd VSS 1k
bout CMP VSS v='v(cmpd)'
sreset RAMP VSS CMP VSS resetsw
.model resetsw sw vt=0.6 vh=0.05 ron=1k roff=1e15
.model speedsw sw vt=0.6 vh=0.05 ron=1k roff=1e15
.ends

* toggle: only the speed reaches the core, on HA
.subckt toggle VDD VSS CMP RDY SPEED PHI GA GB RA RB JA JB HA HB CLR
bha HA VSS v='v(SPEED)'
bphi PHI VSS v='v(CMP)'
rga GA VSS 1meg
rgb GB VSS 1meg
rra RA VSS 1meg
rrb RB VSS 1meg
rja JA VSS 1meg
rjb JB VSS 1meg
rhb HB VSS 1meg
rclr CLR VSS 1meg
.ends

.subckt out_buf VDD VSS IN OUT
bout OUT VSS v='v(IN)'
.ends

* ptat_gen: vptat settles to standin_vptat, vcas sits standin_drop below the supply, and
* rdy rises at standin_ready
.subckt ptat_gen VDD VSS VPTAT VCAS RDY
bptat VPTAT VSS v='standin_vptat*(1 - exp(-time/standin_settle))'
bcas VCAS VSS v='max(v(VDD) - standin_drop, 0)'
brdy RDY VSS v='v(VDD)*(time > standin_ready)'
.ends
