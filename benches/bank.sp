cap_bank with toggle: effective capacitance of each bank and off-switch leakage in both speeds
.include $ROOT/cells/sense_src.spice
.include $ROOT/cells/cap_bank.spice

* the supply and the bench levels are steady for the operating point and ramp from
* 0 v in the transients, placed at run time like the ready edge
vsup vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})

* the sensing source has its own filtered supply, because on the ideal one the step
* stalls at the supply's branch current at the slow corner
rsrc vdd vdds 1k
csrc vdds 0 10p

* sensing current
vcasr vcasr 0 dc {vdd-0.42} pwl(0 {vdd-0.42} 1 {vdd-0.42})
rcas vcasr vcas 1meg
ccas vcas 0 1p
xsrc vdds 0 vcas isns icmp sense_src
rcmpb icmp 0 100meg

* the resistor slows the swing of the source's drain at each bank swap, which
* otherwise stalls the step at vcas; in series with the cascode it costs no current
risns isns isnsr 10meg
vis isnsr ramp 0

* blocks under test
xbank 0 ramp ga gb ra rb ja jb ha hb clr cap_bank
xtog vdd 0 cmp rdy speed phi ga gb ra rb ja jb ha hb clr toggle
cphi phi 0 5f

* comparator instrument, trips about 2 mV short of vptat, with 40 mV of hysteresis
* fed back from its output; a sharper one stalls the step at the swaps
bptat vptat 0 v='0.3*(temper+273.15)/310.15'
bcmp cmpi 0 v='v(vdd)*0.5*(1 + tanh((v(ramp) - v(vptat) + 0.04*v(cmp)/v(vdd))/1m))'
rcmpo cmpi cmp 100k
ccmpo cmp 0 10f

* ready and speed
vrdy rdys 0 pwl(0 0 1u 0 1.1u {vdd})
rrdy rdys rdy 10k
crdy rdy 0 5f
vspeed speeds 0 dc 0 pwl(0 0 1 0)
rspeed speeds speed 10k
cspeed speed 0 5f

.control
set num_threads=1
set bad = 0

foreach speed 1 4
  reset
  if $speed = 4
    alter vspeed dc = $vsupply
    alter @vspeed[pwl] = [ 0 $vsupply 1 $vsupply ]
  end

* operating point with the default current tolerance, for the ramp time and the
* transient's start; at the slow corner it needs ngspice's transient fallback
  option abstol=1e-12
  op
  if $speed = 1
    let vsupply = v(vdd)
    let half = vsupply/2
    set vsupply = "$&vsupply"
    set half = "$&half"
  end
  let vp = v(vptat)
  let is0 = i(vis)
  if is0 le 0
    set bad = 1
    let is0 = 1e-12
  end
  let tramp = 0.505e-12*$speed*vp/is0
* the step limit is 1/800 of the 1x period, as the whole-sensor runs need at the slow
* corner, and half that share of the 4x period
  let tstep = tramp/400
  if $speed = 4
    let tstep = tramp/800
  end
  let tstop = 20*tramp
  let tsup = tramp/50
  let trdy = tramp/10
  let trdy_end = trdy + 100e-9
  let vcas = v(vcasr)
  let vspeed = v(speeds)
  let tguard = tramp/20
  set tguard = "$&tguard"
  set vp = "$&vp"
  set tstep = "$&tstep"
  set tstop = "$&tstop"
  alter @vsup[pwl] = [ 0 0 $&tsup $vsupply ]
  alter @vcasr[pwl] = [ 0 0 $&tsup $&vcas ]
  alter @vspeed[pwl] = [ 0 0 $&tsup $&vspeed ]
  alter @vrdy[pwl] = [ 0 0 $&trdy 0 $&trdy_end $vsupply ]

* a tight current tolerance keeps the picoampere nodes from stalling the step,
* but it fails the operating point at the slow corner, so it is set here only, and
* the transient starts from the dead supply
  option abstol=1e-15
  save v(ramp) v(cmp) v(ga) v(gb) i(vis)
  + @n.xbank.xsa1.nsg13_lv_nmos[ids] @n.xbank.xsb1.nsg13_lv_nmos[ids]
  + @n.xbank.xra1.nsg13_lv_nmos[ids] @n.xbank.xrb1.nsg13_lv_nmos[ids]
  + @n.xbank.xja1.nsg13_lv_nmos[ids] @n.xbank.xjb1.nsg13_lv_nmos[ids]
  + @n.xbank.xha1.nsg13_lv_nmos[ids] @n.xbank.xhb1.nsg13_lv_nmos[ids]
  + @n.xbank.xcl1.nsg13_lv_nmos[ids]

* three ramp ends, then the swap after the last
  stop when v(cmp) > $half
  tran $tstep $tstop 0 $tstep
  repeat 2
    delete all
    stop when v(cmp) < $half
    resume
    delete all
    stop when v(cmp) > $half
    resume
  end
  delete all
  stop when v(cmp) < $half
  resume
  delete all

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
