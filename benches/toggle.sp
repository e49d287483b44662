pingpong toggle bench

vdd vdd 0 {vdd}

* second-order gear stalls at the clock edges beside the large, nearly floating bank nodes
.option maxord=1

* ramp current
vcasr vcasr 0 {vdd-0.42}
rcas vcasr vcas 1meg
ccas vcas 0 1p
xsrc vdd 0 vcas isns icmp sense_src
vis isns ramp 0
xicmp icmp icmp 0 0 sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u

xdut vdd 0 ramp cmp rdy spd phi pingpong

vrdy rdy 0 pwl(0 0 20u 0 20.1u {vdd})
vspd spds 0 pwl(0 0 1 0 1.0000001 {vdd})
rspd spds spd 10k

* comparator against 0.3 V, bench only
vref vref 0 0.3
itail vdd ctail 20n
xc1 cx ramp ctail vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xc2 cy vref ctail vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xc3 cx cx 0 0 sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xc4 cy cx 0 0 sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xc5 cz cy vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xc6 cz cy 0 0 sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xc7 cdrv cz vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xc8 cdrv cz 0 0 sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
* 100 kohm and 1 pF give the 100 ns edges of the real comparator output
rcmp cdrv cmp 100k
ccmp cmp 0 1p

* held copies for switch leakage, ramp held at the highest vptat
vha1 hsa1 0 0.33
rha1 hsa1 ha1 10k
xha1 vdd 0 ha1 0 rdy 0 pha1 pingpong
vhb1 hsb1 0 0.33
rhb1 hsb1 hb1 10k
xhb1 vdd 0 hb1 cmph rdy 0 phb1 pingpong
vha4 hsa4 0 0.33
rha4 hsa4 ha4 10k
xha4 vdd 0 ha4 0 rdy vdd pha4 pingpong
vhb4 hsb4 0 0.33
rhb4 hsb4 hb4 10k
xhb4 vdd 0 hb4 cmph rdy vdd phb4 pingpong
vcmph cmphs 0 pwl(0 0 25u 0 25.1u {vdd} 27u {vdd} 27.1u 0)
rcmph cmphs cmph 100k
ccmph cmph 0 1p

.control
set num_threads=1

* half-period estimate from the current at ramp = 0 while rdy is low
op
let vsup = v(vdd)
let thalf = 1.2 * 505f * 0.3 / i(vis)
let tspd = 20u + 12 * thalf
let tstop = tspd + 12 * 4 * thalf
let tstep = thalf / 400
let tspd1 = tspd + 100n
set thalfs = "$&thalf"
set tspds = "$&tspd"
set tstops = "$&tstop"
alter @vspd[pwl] = [ 0 0 $&tspd 0 $&tspd1 $&vsup ]
tran $&tstep $&tstop

let thalf = $thalfs
let tspd = $tspds
let tstop = $tstops

let vh = mean(v(vdd)) / 2
set vhs = "$&vh"

* edge counts per speed, each cmp rise paired with the phi edge that follows it
let n = length(time)
let tt = time[1,n-1]
let dc = v(cmp) gt vh
let dp = v(phi) gt vh
let rc = dc[1,n-1] * (1 - dc[0,n-2])
let ep = abs(dp[1,n-1] - dp[0,n-2])
let guard = thalf / 4
let ta = 20.1u
let tc1 = vecmax(tt * rc * (tt lt (tspd - guard)))
let tb = tc1 + guard
let nc1 = mean(rc * (tt gt ta) * (tt le tb)) * length(rc)
let np1 = mean(ep * (tt gt ta) * (tt le tb)) * length(ep)
let tc4 = vecmax(tt * rc * (tt lt (tstop - guard)))
let te = tc4 + guard
let nc4 = mean(rc * (tt gt tb) * (tt le te)) * length(rc)
let np4 = mean(ep * (tt gt tb) * (tt le te)) * length(ep)
let epc1 = np1 / nc1
let epc4 = np4 / nc4
let epc = epc1
if abs(epc4 - 1) > abs(epc1 - 1)
  let epc = epc4
end

* 1x ramps: a from r1 to f2 and r2 to f3, b from f2 to r2 and f3 to r3
meas tran r1 when v(phi)=$vhs rise=1 td=20.2u
meas tran r2 when v(phi)=$vhs rise=2 td=20.2u
meas tran r3 when v(phi)=$vhs rise=3 td=20.2u
meas tran f2 when v(phi)=$vhs fall=2 td=20.2u
meas tran f3 when v(phi)=$vhs fall=3 td=20.2u
set r1s = "$&r1"
set r2s = "$&r2"
set r3s = "$&r3"
set f2s = "$&f2"
set f3s = "$&f3"
meas tran qa1 integ i(vis) from=$r1s to=$f2s
meas tran qa2 integ i(vis) from=$r2s to=$f3s
meas tran qb1 integ i(vis) from=$f2s to=$r2s
meas tran qb2 integ i(vis) from=$f3s to=$r3s
meas tran va1 max v(ramp) from=$r1s to=$f2s
meas tran va2 max v(ramp) from=$r2s to=$f3s
meas tran vb1 max v(ramp) from=$f2s to=$r2s
meas tran vb2 max v(ramp) from=$f3s to=$r3s
let ca1 = (qa1 / va1 + qa2 / va2) / 2
let cb1 = (qb1 / vb1 + qb2 / vb2) / 2
let duty = 100 * (f2 - r1 + f3 - r2) / (r3 - r1)
let is = (qa1 + qa2 + qb1 + qb2) / (r3 - r1)

* 4x ramps, two edges after the speed change
meas tran r4a when v(phi)=$vhs rise=2 td=$tspds
set r4as = "$&r4a"
meas tran f4a when v(phi)=$vhs fall=1 td=$r4as
set f4as = "$&f4a"
meas tran r4b when v(phi)=$vhs rise=1 td=$f4as
set r4bs = "$&r4b"
meas tran qa4 integ i(vis) from=$r4as to=$f4as
meas tran qb4 integ i(vis) from=$f4as to=$r4bs
meas tran va4 max v(ramp) from=$r4as to=$f4as
meas tran vb4 max v(ramp) from=$f4as to=$r4bs
let ca4 = qa4 / va4
let cb4 = qb4 / vb4

let c1x = ca1
if cb1 > ca1
  let c1x = cb1
end
let c4x = ca4
if cb4 > ca4
  let c4x = cb4
end

* leakage of the held copies over the last tenth of the run
let tl = 0.9 * tstop
set tls = "$&tl"
meas tran la1 avg i(vha1) from=$tls to=$tstops
meas tran lb1 avg i(vhb1) from=$tls to=$tstops
meas tran la4 avg i(vha4) from=$tls to=$tstops
meas tran lb4 avg i(vhb4) from=$tls to=$tstops
let leak = -la1
if -lb1 > leak
  let leak = -lb1
end
if -la4 > leak
  let leak = -la4
end
if -lb4 > leak
  let leak = -lb4
end

echo "edges_per_cmp = $&epc"
echo "cmp_rises_1x = $&nc1"
echo "cmp_rises_4x = $&nc4"
let c1f = c1x * 1e15
let c4f = c4x * 1e15
let cr = c4x / c1x
echo "ceff_1x_ff = $&c1f"
echo "ceff_4x_ff = $&c4f"
echo "ceff_ratio = $&cr"
echo "duty_pct = $&duty"
let lp = 100 * leak / is
echo "leak_pct = $&lp"
let isp = is * 1e12
echo "is_pa = $&isp"
.endc
.end
