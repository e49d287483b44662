ensign-therm conversion noise, an estimate from .noise of the sensing current and the comparator
* the blocks inside the drawn core, as schematics
.include $ROOT/cells/sense_src.spice
.include $ROOT/cells/comparator.spice

* bench bias in place of the generator, whose own noise this estimate leaves out
vdd vdd 0 {vdd}
vcas vcas 0 {vdd-0.42}
bptat vptat 0 v='0.3*(temper+273.15)/310.15'
btemp temp_node 0 v='temper'

* sensing current into a held ramp node, read through a noiseless transresistance
xsrc vdd 0 vcas isns icmp sense_src
vprobe isns 0 0.15
hsense sense_out 0 vprobe 1

* comparator at its trip point, INP from a noiseless source
xcmp vdd 0 inp vptat icmp cmp comparator
vinp inp_src 0 dc 0.3 ac 1
rinp inp_src inp 1k noisy=0
ccmp cmp 0 5f

.control
set num_threads=1

* operating point and the period's temperature slope
* the zero-VGS pair's operating point at ss converges only with reltol 1e-3 (5e-4 and
* tighter end in the transient fallback), and at tt that tolerance moves a one-degree
* slope by 0.6 %, so the slope is taken over 4 degrees centred on the corner
option reltol=1e-3
op
let temp_c = v(temp_node)
let vptat_0 = v(vptat)
let isense_0 = i(vprobe)
set temp_c = "$&temp_c"
set vptat_0 = "$&vptat_0"
set isense_0 = "$&isense_0"
let temp_down = temp_c - 2
let temp_up = temp_c + 2
set temp_down = "$&temp_down"
set temp_up = "$&temp_up"
destroy all
option temp=$temp_down
op
let isense_low = i(vprobe)
let vptat_low = v(vptat)
set isense_low = "$&isense_low"
set vptat_low = "$&vptat_low"
destroy all
option temp=$temp_up
op
let isense_high = i(vprobe)
let vptat_high = v(vptat)
set isense_high = "$&isense_high"
set vptat_high = "$&vptat_high"
destroy all
option temp=$temp_c
setplot const
let sens = (ln($isense_high/$isense_low) - ln($vptat_high/$vptat_low))/4
let ramp_time = 0.505e-12*$vptat_0/$isense_0
let slope = $isense_0/0.505e-12
set ramp_time = "$&ramp_time"
let trip_found = -1

* trip point: INP where the input stage is balanced
dc vinp 0.2 0.4 0.0005
let balance = v(xcmp.a) - v(xcmp.d1)
let trip = -1
meas dc trip when balance=0
let const.trip_found = trip
set trip = "$&trip"
destroy all
alter vinp dc = $trip

* comparator: output noise of the input stage, referred to INP by its gain
noise v(xcmp.a) vinp dec 20 1 1e9
setplot previous
let out_total = integ(onoise_spectrum^2)
let out_var = out_total[length(out_total)-1]
set out_var = "$&out_var"
destroy all
ac dec 20 1 1e9
let gain_0 = abs(v(xcmp.a)[0])
set gain_0 = "$&gain_0"
destroy all

* sensing current: charge noise over one ramp
noise v(sense_out) vinp dec 20 1 1e9
setplot previous
let window = (sin(pi*frequency*$ramp_time)/(pi*frequency))^2
let charge_total = integ(onoise_spectrum^2*window)
let charge_var = charge_total[length(charge_total)-1]
set charge_var = "$&charge_var"
destroy all

* one 1x period holds two ramps and two trips; an operating point that fell back to a
* transient one can give a sensing current that falls with temperature, and no figure
setplot const
if sens <= 0
  echo "error: the period does not fall with temperature at this operating point"
end
if trip_found > 0 and sens > 0
  let jitter_cmp = sqrt($out_var)/$gain_0/slope
  let jitter_sense = sqrt($charge_var)/$isense_0
  let res_cmp_c = 100*sqrt(2)*jitter_cmp/(2*ramp_time)/(100*sens)
  let res_sense_c = 100*sqrt(2)*jitter_sense/(2*ramp_time)/(100*sens)
  let res_c_rms = sqrt(res_cmp_c^2 + res_sense_c^2)
  let tc_pct = 100*sens
  echo "tc_pct = $&tc_pct"
  echo "res_sense_c = $&res_sense_c"
  echo "res_cmp_c = $&res_cmp_c"
  echo "res_c_rms = $&res_c_rms"
end
.endc
.end
