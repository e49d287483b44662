comparator delay, offset and current in the relaxation loop of sense_src, cap_bank and toggle
* the blocks inside the drawn core, as schematics
.include $ROOT/cells/sense_src.spice
.include $ROOT/cells/cap_bank.spice
.include $ROOT/cells/comparator.spice

* bench_on is 0 while the sensing pair alone is run for the ramp time, and every bench
* source then stays at 0 V; the supply, bias and control ramp up from 0 V over tsup
.param bench_on=0 speed_on=0 tsup=1 trdy=1
.param vbench={vdd*bench_on} vestimate={vdd*(1 - bench_on)}
vsup vdd 0 pwl(0 0 {tsup} {vbench})

* the sensing source has its own filtered supply, because on the ideal one the step
* stalls at the supply's branch current at the slow corner; the comparator on that
* filter stalls it at its release after a trip
rsrc vdd vdds 1k
csrc vdds 0 10p

* the loop of osc_core, with the comparator's supply current read by a 0 V probe
vcasr vcasr 0 pwl(0 0 {tsup} {max(vbench - 0.42, 0)})
rcas vcasr vcas 1meg
ccas vcas 0 1p
xsrc vdds 0 vcas ramp icmp sense_src
vic vdd vddc 0
xdut vddc 0 ramp inn icmp cmp comparator
xbank 0 ramp ga gb ra rb ja jb ha hb clr cap_bank
xtog vdd 0 cmp rdy speed phi ga gb ra rb ja jb ha hb clr toggle
cphi phi 0 5f

* vptat stand-in, ramped with the supply
binn innr 0 v='{bench_on}*0.3*(temper+273.15)/310.15*min(time/{tsup}, 1)'
rinn innr inn 1meg
xci inn 0 cap_cmim w=5.75u l=5.75u

* ready and speed
vrdy rdys 0 pwl(0 0 {trdy} 0 {trdy + 100n} {vbench})
rrdy rdys rdy 10k
crdy rdy 0 5f
vspeed speeds 0 pwl(0 0 {tsup} {vbench*speed_on})
rspeed speeds speed 10k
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
set bad = 0

* sensing current, averaged over the last 40 ms
save v(temp_node) v(supply_level) i(vest_isns)
option abstol=1e-13
tran 1m 120m uic
let sensing_current = -1
meas tran sensing_current avg i(vest_isns) from=80m to=120m
if sensing_current <= 0
  echo "error: no sensing current"
  let sensing_current = 1e-12
end
let vp = 0.3*(v(temp_node)[0] + 273.15)/310.15
let supply = v(supply_level)[0]
let tramp = 0.505e-12*vp/sensing_current

* largest step 1/200 of the 1x period, and 1/800 at ss, the only corner at 0.9 V
let tmax = tramp/100
if supply < 1
  let tmax = tramp/400
end
let level_low = 0.65*vp
let level_high = 0.9*vp
let vh = supply/2
set vh = "$&vh"
set vp = "$&vp"
set level_low = "$&level_low"
set level_high = "$&level_high"
set tramp = "$&tramp"
set tmax = "$&tmax"
destroy all

foreach speed 1 4
  let tsup = $tramp/50
  let trdy = $tramp/10
  let trdy_end = trdy + 200e-9
  let tstop = trdy + 8*$speed*$tramp
  set tsup = "$&tsup"
  set trdy = "$&trdy"
  set trdy_end = "$&trdy_end"
  set tstop = "$&tstop"
  alterparam bench_on = 1
  alterparam tsup = $tsup
  alterparam trdy = $trdy
  if $speed = 4
    alterparam speed_on = 1
  end
  reset
* a tight current tolerance keeps the picoampere nodes from stalling the step; the
* whole-sensor set (a thousandth of the sensing current) stops during the supply ramp
  option abstol=1e-15
  save v(ramp) v(inn) v(cmp) i(vic)

* from the ready edge, five ramp ends; any high level of the comparator's output at the
* ready edge, while its bias comes up with the supply, is waited out first
  stop when time > $trdy_end
  tran $tmax $tstop 0 $tmax
  delete all
  let level = v(cmp)[length(time)-1]
  if level > $vh
    stop when v(cmp) < $vh
    resume
    delete all
  end
  stop when v(cmp) > $vh
  resume
  delete all
  repeat 4
    stop when v(cmp) < $vh
    resume
    delete all
    stop when v(cmp) > $vh
    resume
    delete all
  end

* ramps 3 to 5 after the ready edge, each from the trip that ended the ramp before
  let tdsum = 0
  let thsum = 0
  let offsum = 0
  foreach k 3 4 5
    let km = $k - 1
    set km = "$&km"
    let ts = -1
    let t1 = -1
    let t2 = -1
    let tc = -1
    let vi = -1
    meas tran ts when v(cmp)=$vh rise=$km td=$trdy_end
    if ts < 0
      set bad = 1
      let ts = 0
    end
* the ramp is sought a twentieth of a ramp after the trip, once the swap has pulled it down
    let after = ts + $speed*$tramp/20
    meas tran t1 when v(ramp)=$level_low rise=1 td=$&after
    meas tran t2 when v(ramp)=$level_high rise=1 td=$&after
    meas tran tc when v(cmp)=$vh rise=1 td=$&t2
    meas tran vi find v(inn) at=$&t1
    if t1 <= ts
      set bad = 1
    end
    if t2 <= t1
      set bad = 1
      let t2 = t1 + 1
    end
    if tc <= t2
      set bad = 1
    end
    if vi < 0
      set bad = 1
    end

* crossing extrapolated from the ramp slope, so an early trip gives a negative delay
    let slope = ($level_high - $level_low)/(t2 - t1)
    let tx = t2 + (vi - $level_high)/slope
    let tdsum = tdsum + tc - tx
    let thsum = thsum + tc - ts
    let offsum = offsum + slope*(tc - tx)
  end
  let frac = 100*tdsum/thsum
  let off = 1000*offsum/3
  set frac$speed = "$&frac"
  set off$speed = "$&off"

* 1x supply current and inn kick over ramps 3 to 5
  if $speed = 1
    let ta = -1
    let tb = -1
    meas tran ta when v(cmp)=$vh rise=2 td=$trdy_end
    meas tran tb when v(cmp)=$vh rise=5 td=$trdy_end
    if tb <= ta
      set bad = 1
    end
    let iavg = -1
    let imid = -1
    let innhi = -1
    let innlo = -1
    let tm1 = ta + 0.25*(tb - ta)/3
    let tm2 = ta + 0.75*(tb - ta)/3
    meas tran iavg avg i(vic) from=$&ta to=$&tb
    meas tran imid avg i(vic) from=$&tm1 to=$&tm2
    meas tran innhi max v(inn) from=$&ta to=$&tb
    meas tran innlo min v(inn) from=$&ta to=$&tb
    if iavg < 0
      set bad = 1
    end
    if imid < 0
      set bad = 1
    end
    if innlo < 0
      set bad = 1
    end
    let inna = 1e9*iavg
    let inns = 1e9*imid
    let qedge = 1e15*(iavg - imid)*(tb - ta)/6
    let kick = 1000*(innhi - innlo)
    set inna = "$&inna"
    set inns = "$&inns"
    set qedge = "$&qedge"
    set kick = "$&kick"
  end
  destroy all
end

if $bad = 0
  let frac1 = $frac1
  let frac4 = $frac4
  let worst = frac1
  if frac4 > frac1
    let worst = frac4
  end
  let off1 = $off1
  let off4 = $off4
  let offmax = off1
  if abs(off4) > abs(off1)
    let offmax = off4
  end
  echo "td_frac_1x_pct = $frac1"
  echo "td_frac_4x_pct = $frac4"
  echo "td_frac_pct = $&worst"
  echo "offset_mv = $&offmax"
  echo "icmp_total_na = $inna"
  echo "icmp_static_na = $inns"
  echo "edge_charge_fc = $qedge"
  echo "inn_kick_mv = $kick"
end
.endc
.end
