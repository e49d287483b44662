ensign-therm oscillator core with the schematic toggle, ratio of the 4x period to the 1x period
.include $ROOT/cells/toggle.spice
.include $ROOT/cells/sense_src.spice

* bench_on is 0 while the sensing pair alone is run for the time step, and every bench
* source of the core then stays at 0 V
.param speed_level=0 bench_on=0
.param vbench={vdd*bench_on} vestimate={vdd*(1 - bench_on)}
xcore vdd 0 vptat vcas cmp ga gb ra rb ja jb ha hb clr osc_core
xtoggle vdd 0 cmp rdy speed phi ga gb ra rb ja jb ha hb clr toggle

* supply ramp in ten steps, so the solver cannot stride across it
vsup vdd 0 pwl(0 0 10u {0.1*vbench} 20u {0.2*vbench} 30u {0.3*vbench} 40u {0.4*vbench} 50u {0.5*vbench} 60u {0.6*vbench} 70u {0.7*vbench} 80u {0.8*vbench} 90u {0.9*vbench} 100u {vbench})

* bias and control inputs through source impedances
bptat vptat_src 0 v='bench_on*0.3*(temper+273.15)/310.15*min(time/100u, 1)'
rptat vptat_src vptat 100k
cptat vptat 0 1p
bcas vcas_src 0 v='max(v(vdd) - 0.42, 0)'
rcas vcas_src vcas 100k
ccas vcas 0 1p
* the ready edge with breakpoints 1 us apart from 10 us before it to 50 us after it,
* because at ss a long step into the release of the banks stops the run
vrdy rdy_src 0 pwl(0 0 140u 0 141u 0 142u 0 143u 0 144u 0 145u 0 146u 0 147u 0 148u 0
+ 149u 0 150u 0 151u {vbench} 152u {vbench} 153u {vbench} 154u {vbench} 155u {vbench}
+ 156u {vbench} 157u {vbench} 158u {vbench} 159u {vbench} 160u {vbench} 161u {vbench}
+ 162u {vbench} 163u {vbench} 164u {vbench} 165u {vbench} 166u {vbench} 167u {vbench}
+ 168u {vbench} 169u {vbench} 170u {vbench} 171u {vbench} 172u {vbench} 173u {vbench}
+ 174u {vbench} 175u {vbench} 176u {vbench} 177u {vbench} 178u {vbench} 179u {vbench}
+ 180u {vbench} 181u {vbench} 182u {vbench} 183u {vbench} 184u {vbench} 185u {vbench}
+ 186u {vbench} 187u {vbench} 188u {vbench} 189u {vbench} 190u {vbench} 191u {vbench}
+ 192u {vbench} 193u {vbench} 194u {vbench} 195u {vbench} 196u {vbench} 197u {vbench}
+ 198u {vbench} 199u {vbench} 200u {vbench})
rrdy rdy_src rdy 10k
crdy rdy 0 5f
vspeed speed_src 0 {speed_level}
rspeed speed_src speed 10k
cspeed speed 0 5f

* sensing pair alone, from near its end state, because its operating point at ss needs
* the transient fallback; its sources are at 0 V in the measured runs
vest est_vdd 0 {vestimate}
vest_cas est_cas 0 {max(vestimate - 0.42, 0)}
xest est_vdd 0 est_cas est_isns est_icmp sense_src
vest_isns est_isns 0 {0.15*(1 - bench_on)}
vest_icmp est_icmp 0 {0.15*(1 - bench_on)}
.ic v(xest.smid)={max(vestimate - 0.12, 0)} v(xest.scas)={max(vestimate - 0.25, 0)}
+ v(xest.rmid)={max(vestimate - 0.12, 0)} v(xest.rcas)={max(vestimate - 0.25, 0)}

* levels for the control section
vlevel supply_level 0 {vdd}
btemp temp_node 0 v='temper'

.control
set num_threads=1

* sensing current, averaged over the last 40 ms
save v(temp_node) v(supply_level) i(vest_isns)
option abstol=1e-13
tran 1m 120m uic
let sensing_current = -1
meas tran sensing_current avg i(vest_isns) from=80m to=120m
if sensing_current <= 0
  echo "error: no sensing current"
  let sensing_current = 1
end
let temp_c = v(temp_node)[0]
let supply = v(supply_level)[0]
let period_1x = 2*0.505e-12*0.3*(temp_c + 273.15)/310.15/sensing_current
let abstol_bench = 1e-3*sensing_current
let isns_pa = 1e12*sensing_current
echo "isns_pa = $&isns_pa"

* largest step 1/200 of the 1x period, and 1/800 at ss, the only corner at 0.9 V, where
* the longer step stops the runs at the comparator's release
let step_1x = period_1x/200
if supply < 1
  let step_1x = period_1x/800
end
set estimate_1x = "$&period_1x"
set tmax = "$&step_1x"
set abstol_bench = "$&abstol_bench"
let half_level = supply/2
set half = "$&half_level"
destroy all
setplot const
let periods = vector(2)
let fail_count = 0

foreach speed 0 1
  let speed_volts = $speed*2*$half
  set speed_volts = "$&speed_volts"
  alterparam bench_on = 1
  alterparam speed_level = $speed_volts
  reset
  option abstol=$abstol_bench reltol=2e-4 trtol=3
  let tstop = 151e-6 + 12*(1+3*$speed)*$estimate_1x
  set tstop = "$&tstop"
  save v(phi)
  * phi rises with the supply, then falls twice after the ready edge; the first ramp
  * starts from a clamped ramp node, so the period is taken from the second ramp on
  stop when v(phi) > $half
  tran $tmax $tstop 0 $tmax uic
  delete all
  stop when v(phi) < $half
  resume
  delete all
  stop when v(phi) > $half
  resume
  delete all
  stop when v(phi) < $half
  resume
  delete all
  let fall_1 = -1
  let fall_2 = -1
  meas tran fall_1 when v(phi)=$half fall=1 td=151e-6
  meas tran fall_2 when v(phi)=$half fall=2 td=151e-6
  if fall_1 > 0 and fall_2 > fall_1
    let const.periods[$speed] = fall_2 - fall_1
    let period_us = 1e6*(fall_2 - fall_1)
    if $speed = 0
      echo "period_1x_us = $&period_us"
    else
      echo "period_4x_us = $&period_us"
    end
  else
    echo "error: no oscillation at speed $speed"
    let const.fail_count = const.fail_count + 1
  end
  destroy all
end

if fail_count = 0
  let speed_ratio = periods[1]/periods[0]
  echo "speed_ratio = $&speed_ratio"
end
.endc
.end
