comparator delay, offset and current in a relaxation loop
* the blocks inside the drawn core, as schematics
.include $ROOT/cells/sense_src.spice
.include $ROOT/cells/comparator.spice

* second-order gear loses the timestep at the regenerative edges
.option maxord=1

vsup vdd 0 {vdd}
vcasr vcasr 0 {vdd-0.42}
rcas vcasr vcas 1meg
ccas vcas 0 1p

* ramp source and comparator
xsrc vdd 0 vcas isns icmp sense_src
vis isns ramp 0
vic vdd vddc 0
xdut vddc 0 ramp inn icmp cmp comparator
cl cmp 0 5f

* ramp capacitor, three extra units grounded by sspd for 4x
xcr1 ramp 0 cap_cmim w=18.3u l=18.3u
xcr2 ramp cbot cap_cmim w=18.3u l=18.3u
xcr3 ramp cbot cap_cmim w=18.3u l=18.3u
xcr4 ramp cbot cap_cmim w=18.3u l=18.3u
sspd cbot 0 spd 0 swspd
vspd spd 0 0
.model swspd sw vt=0.5 vh=0.1 ron=1k roff=1e15

* vptat stand-in
vinn innr 0 0.3
rinn innr inn 1meg
xci inn 0 cap_cmim w=5.75u l=5.75u

* reset switch driven by cmp through two inverters
xan rb cmp 0 0 sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xap rb cmp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbn rg rb 0 0 sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xbp rg rb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xsw rsw rg 0 0 sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* slows the ramp collapse, since a collapse within a few ns stalls the
* timestep inside sense_src
rsw ramp rsw 100k

* holds ramp at 0 V for the operating point, released after 1 ns
shold ramp 0 hold 0 swhold
vhold hold 0 pwl(0 1 1n 0)
.model swhold sw vt=0.5 vh=0.1 ron=1k roff=1e15

.control
set num_threads=1
op
let vh = v(vdd)/2
set vh = "$&vh"
let tguess = 505e-15*0.3/abs(i(vis))
let tceil = 1000*tguess
set tguess = "$&tguess"
set tceil = "$&tceil"

* at the slow corner the operating point of sense_src may not converge and the
* sensing current then settles during the run, so the ramp time is taken from
* the slope of the first ramp and only ramps 3 to 5 are measured

* a tight current tolerance keeps the pA nodes of sense_src from stalling the
* timestep, but it hinders the operating point, so it is set only here
option abstol=1e-15

save v(ramp) v(inn) v(cmp) v(rg) i(vic)
stop when v(ramp) > 0.12
tran $tguess $tceil
delete all
let t1 = -1
let t2 = -1
meas tran t1 when v(ramp)=0.06 rise=1
meas tran t2 when v(ramp)=0.12 rise=1
if t2 <= t1
  quit 1
end
let tramp = 0.3*(t2 - t1)/0.06
let tmax1 = tramp/400
let tmax4 = tramp/100
let tstop1 = 8*tramp
let tstop4 = 32*tramp
set tmax1 = "$&tmax1"
set tmax4 = "$&tmax4"
set tstop1 = "$&tstop1"
set tstop4 = "$&tstop4"

set bad = 0
foreach speed 1 4
  if $speed = 4
    alter vspd dc=1
    set tmaxs = $tmax4
    set tstops = $tstop4
  else
    set tmaxs = $tmax1
    set tstops = $tstop1
  end

* eight estimated ramps, of which 3 to 5 are measured
* a run that ends early, when the step collapses at a regenerative edge, is
* repeated with a smaller step
  set tmx = $tmaxs
  repeat 3
    tran $tmx $tstops 0 $tmx
    let tend = time[length(time)-1]
    let tsp = $tstops
    if tend > 0.999*tsp
      break
    end
    let tmx = 0.6*$tmx
    set tmx = "$&tmx"
  end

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
    meas tran ts when v(rg)=$vh fall=$km
    if ts < 0
      set bad = 1
      let ts = 0
    end
    meas tran t1 when v(ramp)=0.2 rise=1 td=$&ts
    meas tran t2 when v(ramp)=0.27 rise=1 td=$&ts
    meas tran tc when v(cmp)=$vh rise=1 td=$&ts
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
    let slope = 0.07/(t2 - t1)
    let tx = t2 + (vi - 0.27)/slope
    let tdsum = tdsum + tc - tx
    let thsum = thsum + tx - ts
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
    meas tran ta when v(rg)=$vh fall=2
    meas tran tb when v(rg)=$vh fall=5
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
