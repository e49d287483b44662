cap_bank with the comparator and toggle: effective capacitance of each bank and off-switch leakage in both speeds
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

* sensing current into the ramp, read by a 0 V probe
vcasr vcasr 0 pwl(0 0 {tsup} {max(vbench - 0.42, 0)})
rcas vcasr vcas 1meg
ccas vcas 0 1p
xsrc vdds 0 vcas isns icmp sense_src
vis isns ramp 0

* blocks under test, with the comparator biased from the replica current as in osc_core
xbank 0 ramp ga gb ra rb ja jb ha hb clr cap_bank
xcmp vdd 0 ramp vptat icmp cmp comparator
xtog vdd 0 cmp rdy speed phi ga gb ra rb ja jb ha hb clr toggle
cphi phi 0 5f

* vptat stand-in, ramped with the supply
bptat vptat_src 0 v='{bench_on}*0.3*(temper+273.15)/310.15*min(time/{tsup}, 1)'
rptat vptat_src vptat 100k
cptat vptat 0 1p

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
let vsupply = v(supply_level)[0]
let half = vsupply/2
set vp = "$&vp"
set vsupply = "$&vsupply"
set half = "$&half"
set sensing_current = "$&sensing_current"
destroy all

foreach speed 1 4
  let tramp = 0.505e-12*$speed*$vp/$sensing_current
* the step limit is 1/800 of the 1x period, as the whole-sensor runs need at the slow
* corner, and half that share of the 4x period
  let tstep = tramp/400
  if $speed = 4
    let tstep = tramp/800
  end
  let tstop = 20*tramp
  let tsup = tramp/50
  let trdy = tramp/10
  let trdy_end = trdy + 200e-9
  set trdy_end = "$&trdy_end"
  let tguard = tramp/20
  set tguard = "$&tguard"
  set tstep = "$&tstep"
  set tstop = "$&tstop"
  set tsup = "$&tsup"
  set trdy = "$&trdy"
  alterparam bench_on = 1
  alterparam tsup = $tsup
  alterparam trdy = $trdy
  if $speed = 4
    alterparam speed_on = 1
  end
  reset

* a tight current tolerance keeps the picoampere nodes from stalling the step; the
* transient starts from the dead supply
  option abstol=1e-15
  save v(ramp) v(cmp) v(ga) v(gb) i(vis)
  + @n.xbank.xsa1.nsg13_lv_nmos[ids] @n.xbank.xsb1.nsg13_lv_nmos[ids]
  + @n.xbank.xra1.nsg13_lv_nmos[ids] @n.xbank.xrb1.nsg13_lv_nmos[ids]
  + @n.xbank.xja1.nsg13_lv_nmos[ids] @n.xbank.xjb1.nsg13_lv_nmos[ids]
  + @n.xbank.xha1.nsg13_lv_nmos[ids] @n.xbank.xhb1.nsg13_lv_nmos[ids]
  + @n.xbank.xcl1.nsg13_lv_nmos[ids]

* from the ready edge, three ramp ends, then the swap after the last; the comparator's
* output can pass half supply while its bias comes up with the supply, so any high level
* at the ready edge is waited out first
  stop when time > $trdy_end
  tran $tstep $tstop 0 $tstep
  delete all
  let level = v(cmp)[length(time)-1]
  if level > $half
    stop when v(cmp) < $half
    resume
    delete all
  end
  repeat 3
    stop when v(cmp) > $half
    resume
    delete all
    stop when v(cmp) < $half
    resume
    delete all
  end

* charge and leakage over two whole ramps, each between two crossings of a level
* 10 mV short of vptat, where the ramp is still straight and the crossing is found
* exactly; the ramp node's own charge drops out, and the last few millivolts that the
* old bank takes past the level count with the new one's ramp
* leakage is the channel current (ids) of each off switch that touches ramp or the
* ramping bank, on the ramp's side of its stack: the other bank's steering switch,
* the ramp clamp, the bank's reset switch, and its join switch in 1x or its hold
* switch in 4x; junction and gate currents are left out, and both currents are
* averaged over the middle half of the ramp, clear of the swaps
  if $speed = 4
    let leak_a = @n.xbank.xsb1.nsg13_lv_nmos[ids] + @n.xbank.xcl1.nsg13_lv_nmos[ids] + @n.xbank.xra1.nsg13_lv_nmos[ids] + @n.xbank.xha1.nsg13_lv_nmos[ids]
    let leak_b = @n.xbank.xsa1.nsg13_lv_nmos[ids] + @n.xbank.xcl1.nsg13_lv_nmos[ids] + @n.xbank.xrb1.nsg13_lv_nmos[ids] + @n.xbank.xhb1.nsg13_lv_nmos[ids]
  else
    let leak_a = @n.xbank.xsb1.nsg13_lv_nmos[ids] + @n.xbank.xcl1.nsg13_lv_nmos[ids] + @n.xbank.xra1.nsg13_lv_nmos[ids] + @n.xbank.xja1.nsg13_lv_nmos[ids]
    let leak_b = @n.xbank.xsa1.nsg13_lv_nmos[ids] + @n.xbank.xcl1.nsg13_lv_nmos[ids] + @n.xbank.xrb1.nsg13_lv_nmos[ids] + @n.xbank.xjb1.nsg13_lv_nmos[ids]
  end
  let cross1 = -1
  let cross2 = -1
  let cross3 = -1
  let mark = $vp - 10e-3
  set mark = "$&mark"
* a crossing is sought a twentieth of a ramp after the last, so that a ripple on the
* ramp near the level cannot count twice
  meas tran cross1 when v(ramp)=$mark rise=1
  if cross1 le 0
    set bad = 1
    let cross1 = 1
  end
  let after = cross1 + $tguard
  meas tran cross2 when v(ramp)=$mark rise=1 td=$&after
  if cross2 le cross1
    set bad = 1
    let cross2 = cross1 + 1
  end
  let after = cross2 + $tguard
  meas tran cross3 when v(ramp)=$mark rise=1 td=$&after
  if cross3 le cross2
    set bad = 1
    let cross3 = cross2 + 1
  end
  set leak_a = -1
  set leak_b = -1
  set first = 0
  foreach k 1 2
    if $k = 1
      let from = cross1
      let to = cross2
    else
      let from = cross2
      let to = cross3
    end
    let mid = (from + to)/2
    let inner_from = from + (to - from)/4
    let inner_to = to - (to - from)/4
    let charge = -1
    let current = -1
    let leak_avg_a = -1
    let leak_avg_b = -1
    let gate_a = -1
    meas tran charge integ i(vis) from=$&from to=$&to
    meas tran current avg i(vis) from=$&inner_from to=$&inner_to
    meas tran leak_avg_a avg leak_a from=$&inner_from to=$&inner_to
    meas tran leak_avg_b avg leak_b from=$&inner_from to=$&inner_to
    meas tran gate_a find v(ga) at=$&mid
    if charge le 0
      set bad = 1
    end
    if current le 0
      set bad = 1
      let current = 1
    end
    if gate_a lt 0
      set bad = 1
    end
    if gate_a gt $half
      set ramping = 1
      let share = 100*leak_avg_a/current
      set leak_a = "$&share"
    else
      set ramping = 2
      let share = 100*leak_avg_b/current
      set leak_b = "$&share"
    end
    set charge$k = "$&charge"
    if $k = 1
      set first = $ramping
    else
      if $ramping = $first
        set bad = 1
      end
    end
  end

  let c_first = 1e15*$charge1/$vp
  let c_second = 1e15*$charge2/$vp
  if $first = 1
    set ceff_a = "$&c_first"
    set ceff_b = "$&c_second"
  else
    set ceff_a = "$&c_second"
    set ceff_b = "$&c_first"
  end
  if $ceff_a le 0
    set bad = 1
  end
  if $ceff_b le 0
    set bad = 1
  end
  if $speed = 4
    set ceff_a_4 = $ceff_a
    set ceff_b_4 = $ceff_b
    set leak_a_4 = $leak_a
    set leak_b_4 = $leak_b
  else
    set ceff_a_1 = $ceff_a
    set ceff_b_1 = $ceff_b
    set leak_a_1 = $leak_a
    set leak_b_1 = $leak_b
  end
  destroy all
end

if $bad = 0
  let a1 = $ceff_a_1
  let b1 = $ceff_b_1
  let a4 = $ceff_a_4
  let b4 = $ceff_b_4
  echo "ceff_a_1x_ff = $&a1"
  echo "ceff_b_1x_ff = $&b1"
  echo "ceff_a_4x_ff = $&a4"
  echo "ceff_b_4x_ff = $&b4"
  let ratio = (a4 + b4)/(a1 + b1)
  echo "ceff_ratio = $&ratio"
  let match1 = 200*abs(a1 - b1)/(a1 + b1)
  let match4 = 200*abs(a4 - b4)/(a4 + b4)
  let match = match1
  if match4 gt match1
    let match = match4
  end
  echo "ceff_match_pct = $&match"
  let leak1 = $leak_a_1
  if $leak_b_1 gt leak1
    let leak1 = $leak_b_1
  end
  let leak4 = $leak_a_4
  if $leak_b_4 gt leak4
    let leak4 = $leak_b_4
  end
  echo "leak_1x_pct = $&leak1"
  echo "leak_4x_pct = $&leak4"
  let leak = leak1
  if leak4 gt leak1
    let leak = leak4
  end
  echo "leak_pct = $&leak"
end
.endc
.end
