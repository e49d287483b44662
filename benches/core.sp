ensign-therm oscillator core with the schematic toggle, ratio of the 4x period to the 1x period
.include $ROOT/cells/toggle.spice
.include $ROOT/cells/sense_src.spice

.param speed_level=0
xcore vdd 0 vptat vcas cmp ga gb ra rb ja jb ha hb clr osc_core
xtoggle vdd 0 cmp rdy speed phi ga gb ra rb ja jb ha hb clr toggle

* supply ramp in ten steps, so the solver cannot stride across it
vsup vdd 0 pwl(0 0 10u {0.1*vdd} 20u {0.2*vdd} 30u {0.3*vdd} 40u {0.4*vdd} 50u {0.5*vdd} 60u {0.6*vdd} 70u {0.7*vdd} 80u {0.8*vdd} 90u {0.9*vdd} 100u {vdd})

* bias and control inputs through source impedances
bptat vptat_src 0 v='0.3*(temper+273.15)/310.15*min(time/100u, 1)'
rptat vptat_src vptat 100k
cptat vptat 0 1p
bcas vcas_src 0 v='max(v(vdd) - 0.42, 0)'
rcas vcas_src vcas 100k
ccas vcas 0 1p
vrdy rdy_src 0 pwl(0 0 150u 0 151u {vdd})
rrdy rdy_src rdy 10k
crdy rdy 0 5f
vspeed speed_src 0 {speed_level}
rspeed speed_src speed 10k
cspeed speed 0 5f

* period estimate
vest est_vdd 0 {vdd}
vest_cas est_cas 0 {vdd-0.42}
xest est_vdd 0 est_cas est_isns est_icmp sense_src
vest_isns est_isns 0 0.15
vest_icmp est_icmp 0 0.15
btemp temp_node 0 v='temper'

.control
set num_threads=1
save v(phi) v(temp_node) v(est_vdd) vest_isns#branch
op
let temp_start = v(temp_node)
let half_level = v(est_vdd)/2
let estimate_1x = 2*0.505e-12*0.3*(v(temp_node)+273.15)/310.15/i(vest_isns)
set estimate_1x = "$&estimate_1x"
set half = "$&half_level"
destroy all
setplot const
let periods = vector(2)
let fail_count = 0

foreach speed 0 1
  let speed_volts = $speed*2*$half
  set speed_volts = "$&speed_volts"
  alterparam speed_level = $speed_volts
  reset
  let tstep = $estimate_1x/500
  let tstop = 151e-6 + 12*(1+3*$speed)*$estimate_1x
  set tstep = "$&tstep"
  set tstop = "$&tstop"
  * the transients keep the default abstol, because with abstol=1e-15 the slow corner
  * stalls in its first ramp or overruns its time
  * phi rises with the supply, then falls twice after the ready edge; the first ramp
  * starts from a clamped ramp node, so the period is taken from the second ramp on
  stop when v(phi) > $half
  tran $tstep $tstop uic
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
