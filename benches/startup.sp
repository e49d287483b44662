ensign-therm whole sensor, start-up after a supply ramp and restart from a charged bank
.include $ROOT/cells/osc_core.spice
.include $ROOT/cells/ensign_therm.spice

.param speed_level=0 restart=0
xdut vdd 0 speed out ensign_therm
* supply ramp in ten steps, so the solver cannot stride across it
vsup vdd 0 pwl(0 0 10u {0.1*vdd} 20u {0.2*vdd} 30u {0.3*vdd} 40u {0.4*vdd} 50u {0.5*vdd} 60u {0.6*vdd} 70u {0.7*vdd} 80u {0.8*vdd} 90u {0.9*vdd} 100u {vdd})
vspeed speed_src 0 {speed_level}
rspeed speed_src speed 10k
cspeed speed 0 5f

* counter input and wire, on a supply of their own
vcounter counter_vdd 0 pwl(0 0 10u {0.1*vdd} 20u {0.2*vdd} 30u {0.3*vdd} 40u {0.4*vdd} 50u {0.5*vdd} 60u {0.6*vdd} 70u {0.7*vdd} 80u {0.8*vdd} 90u {0.9*vdd} 100u {vdd})
xload load_q load_qn 0 out counter_vdd counter_vdd 0 sg13g2_dfrbp_1
cwire out 0 20f

* period estimate for the time step
vest est_vdd 0 {vdd}
vest_cas est_cas 0 {vdd-0.42}
xest est_vdd 0 est_cas est_isns est_icmp sense_src
vest_isns est_isns 0 0.15
vest_icmp est_icmp 0 0.15
btemp temp_node 0 v='temper'

* restart after a sag that left bank A charged to the supply and the comparator output high
.ic v(xdut.xcore.xpp.ca)={restart*vdd} v(xdut.xcore.cmp)={restart*vdd}

.control
set num_threads=1
save v(out) v(temp_node) v(est_vdd) vest_isns#branch
op
let temp_start = v(temp_node)
let half_level = v(est_vdd)/2
let estimate_1x = 2*0.505e-12*0.3*(v(temp_node)+273.15)/310.15/i(vest_isns)
set estimate_1x = "$&estimate_1x"
set half = "$&half_level"
set tval = "$&temp_start"
destroy all
setplot const
let first_ends = vector(3)
let fail_count = 0
let run_index = 0

* runs: ramp in 1x, ramp in 4x, restart in 1x
foreach case 0 1 2
  if $case = 2
    set speed = 0
    set restart = 1
    set start_time = 100e-6
  else
    set speed = $case
    set restart = 0
    set start_time = 100e-6
  end
  let speed_volts = $speed*2*$half
  set speed_volts = "$&speed_volts"
  alterparam speed_level = $speed_volts
  alterparam restart = $restart
  reset
  let tstep = $estimate_1x/200
  let tstop = 100e-6 + 30*(1+3*$speed)*$estimate_1x
  set tstep = "$&tstep"
  set tstop = "$&tstop"
  stop when v(out) < $half
  tran $tstep $tstop uic
  repeat 6
    delete all
    stop when v(out) > $half
    resume
    delete all
    stop when v(out) < $half
    resume
  end
  delete all
  let cross_3 = -1
  let cross_5 = -1
  let cross_9 = -1
  meas tran cross_3 when v(out)=$half cross=3 td=$start_time
  meas tran cross_5 when v(out)=$half cross=5 td=$start_time
  meas tran cross_9 when v(out)=$half cross=9 td=$start_time
  if cross_3 > 0 and cross_5 > cross_3 and cross_9 > cross_5
    let expected = (cross_9 - cross_5)/2
    let const.first_ends[$case] = (cross_3 - $start_time)/expected
    let expected_us = expected*1e6
    echo "expected_us_case$case = $&expected_us"
  else
    echo "error: no full period in case $case"
    let const.fail_count = const.fail_count + 1
  end
  destroy all
end

if fail_count = 0
  let first_1x = first_ends[0]
  let first_4x = first_ends[1]
  let restart_periods = first_ends[2]
  echo "first_1x = $&first_1x"
  echo "first_4x = $&first_4x"
  let first_worst = first_1x
  if first_4x > first_1x
    let first_worst = first_4x
  end
  echo "first_end_periods = $&first_worst"
  echo "restart_periods = $&restart_periods"
end
.endc
.end
