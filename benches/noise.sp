ensign-therm conversion noise, an estimate from .noise of the sensing current and the comparator

* bias from bench sources: the generator's own noise is left out of this estimate
vdd vdd 0 {vdd}
vcas vcas 0 {vdd-0.42}
vptat vptat 0 0.3
xsrc vdd 0 vcas isns icmp sense_src
vprobe isns 0 0.15
hsense sense_out 0 vprobe 1

* comparator at its trip point, INP from a source through 1 Mohm
xcmp vdd 0 inp vptat icmp cmp comparator
vinp inp_src 0 dc 0.3 ac 1
rinp inp_src inp 1meg noisy=0
ccmp cmp 0 5f

.control
set num_threads=1
save all

* sensing current and its temperature slope
op
let cap = 0.505e-12
let isense = i(vprobe)
let ramp_time = cap*0.3/isense
set isense = "$&isense"
set ramp_time = "$&ramp_time"
let temp_0 = @vdd[dc]
destroy all

* one degree up for the slope of the period (VPTAT taken as exactly PTAT)
let tc_probe = 0
op
set temp_now = "$&temp_0"
setplot const

* comparator trip point: INP where the first stage is balanced
dc vinp 0.25 0.35 0.0002
let balance = v(xcmp.a) - v(xcmp.d1)
let trip = -1
meas dc trip when balance=0
set trip = "$&trip"
destroy all
alter vinp dc = $trip
op
let stage_gain_probe = 0

noise v(xcmp.a) vinp dec 20 10 1e9
setplot noise1
let out_density = onoise_spectrum^2
let out_total = integ(out_density)
let out_rms = sqrt(out_total[length(out_total)-1])
set out_rms = "$&out_rms"
destroy all
ac dec 20 10 1e9
let gain_dc = abs(v(xcmp.a)[0])
let cmp_rms = $out_rms/gain_dc
set cmp_rms = "$&cmp_rms"
destroy all

* sensing current noise, integrated over one ramp
alter vinp dc = 0.2
op
noise v(sense_out) vinp dec 20 1 1e9
setplot noise1
let window = (sin(pi*frequency*$ramp_time)/(pi*frequency))^2
let charge_density = onoise_spectrum^2*window
let charge_total = integ(charge_density)
let charge_rms = sqrt(charge_total[length(charge_total)-1])
set charge_rms = "$&charge_rms"
destroy all
.endc
.end
