ensign-therm whole sensor, supply power over whole periods in 1x
.include $ROOT/cells/osc_core.spice
.include $ROOT/cells/ensign_therm.spice

.param speed_level=0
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

.control
set num_threads=1
save v(out) v(temp_node) v(est_vdd) vest_isns#branch vsup#branch
op
let temp_start = v(temp_node)
let half_level = v(est_vdd)/2
let estimate_1x = 2*0.505e-12*0.3*(v(temp_node)+273.15)/310.15/i(vest_isns)
set estimate_1x = "$&estimate_1x"
set half = "$&half_level"
set tval = "$&temp_start"
destroy all
setplot const
let fail_count = 0

foreach speed 0
    let speed_volts = $speed*2*$half
    set speed_volts = "$&speed_volts"
    alterparam speed_level = $speed_volts
    reset
    let tstep = $estimate_1x/200
    let tstop = 100e-6 + 30*(1+3*$speed)*$estimate_1x
    set tstep = "$&tstep"
    set tstop = "$&tstop"
    stop when v(out) < $half
    tran $tstep $tstop uic
    repeat 3
      delete all
      stop when v(out) > $half
      resume
      delete all
      stop when v(out) < $half
      resume
    end
    delete all
    let edge_2 = -1
    let edge_3 = -1
    meas tran edge_2 when v(out)=$half rise=2
    meas tran edge_3 when v(out)=$half rise=3
    if edge_2 > 0 and edge_3 > edge_2
      let supply_mean = 1
      meas tran supply_mean avg i(vsup) from=$&edge_2 to=$&edge_3
      if supply_mean < 0
        let power_nw = -supply_mean*2*$half*1e9
        let current_na = -supply_mean*1e9
        echo "current_na = $&current_na"
        echo "total_nw = $&power_nw"
      else
        echo "error: no supply current measured"
      end
    else
      echo "error: no oscillation"
    end
    destroy all
end
.endc
.end
