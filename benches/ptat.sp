ptat_gen start-up, loop gain and bias figures

* device under test and its loads
* the vptat load is a comparator input pmos with its source near vptat + 0.4 v
* dc values serve the operating point, where a dead cell at 0 v stalls convergence;
* the ramp starts from 0 v all the same
xdut vdd 0 vptat vcas rdy ptat_gen
vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
vtail tail 0 dc 0.7 pwl(0 0 100u 0.7)
xload ld vptat tail tail sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
vld ld 0 0.1
vcs csrc 0 dc {vdd-0.25} pwl(0 0 100u {vdd-0.25})
xcas1 cd1 vcas csrc csrc sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcas2 cd2 vcas csrc csrc sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
vcd1 cd1 0 0.15
vcd2 cd2 0 0.15

* full replica of the cell and its loads, broken at the gates of the ratio device
* every device of the cell is copied so that both share one operating point;
* the deck compares them and prints no loop gain when they differ
vlg lvdd 0 {vdd}
vrtail rtail 0 0.7
xrload rld rvptat rtail rtail sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
vrld rld 0 0.1
vrcs rcsrc 0 {vdd-0.25}
xrcas1 rcd1 rvcas rcsrc rcsrc sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrcas2 rcd2 rvcas rcsrc rcsrc sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
vrcd1 rcd1 0 0.15
vrcd2 rcd2 0 0.15
xrp2 rn2 rn2 lvdd lvdd sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrp1 rn1c rn2 lvdd lvdd sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrpc1 rn1 rvb rn1c lvdd sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrm1a rn1 rn1 rn1m 0 sg13_lv_nmos w=0.3u l=0.7u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrm1b rn1m rn1 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrm2a rn2 rg rn2m 0 sg13_lv_nmos w=0.6u l=0.7u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xrm2b rn2m rg rx 0 sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xrd1 0 rx rx rx sg13_lv_pmos w=50u l=0.3u ng=4 ad=8.5p as=12.8p pd=51.4u ps=77u
xrp3 rv3c rn2 lvdd lvdd sg13_lv_pmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xrpc3 rvptat rvb rv3c lvdd sg13_lv_pmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xrq1 rv1 rv1 rvptat rvptat sg13_lv_pmos w=0.75u l=14u ng=5 ad=0.153p as=0.153p pd=2.94u ps=2.94u
xrq2 0 0 rv1 rv1 sg13_lv_pmos w=13.5u l=0.3u ng=3 ad=3.06p as=3.06p pd=19.4u ps=19.4u
xrcv rvptat 0 cap_cmim w=3u l=3u
xrpb1 rvbm rvbm lvdd lvdd sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrpb2 rvb rvb rvbm rvbm sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrm4a rvb rn1 rn4m 0 sg13_lv_nmos w=0.3u l=0.7u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrm4b rn4m rn1 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrm3a rvcas rn1 rn3m 0 sg13_lv_nmos w=0.3u l=0.7u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrm3b rn3m rn1 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrc1 rc rc lvdd lvdd sg13_lv_pmos w=0.5u l=7u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrc2 rvcas rvcas rc rc sg13_lv_pmos w=0.5u l=7u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrs1 rsm lvdd lvdd lvdd sg13_lv_pmos w=14u l=0.5u ng=2 ad=2.38p as=4.76p pd=14.7u ps=29.4u
xrs2 rn1 rn1 rsm lvdd sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xrm5a rsm rn1 rn5m 0 sg13_lv_nmos w=0.9u l=0.7u ad=0.306p as=0.306p pd=2.48u ps=2.48u
xrm5b rn5m rn1 0 0 sg13_lv_nmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u
xrp5 rsd rn2 lvdd lvdd sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrcd rsd 0 cap_cmim w=6u l=6u
xrk1 rkk lvdd rsd rsd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xrk2 rkk 0 0 0 sg13_lv_nmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xrk3 rsd rkk 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xri1p rrb rsd lvdd lvdd sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xri1n rrb rsd 0 0 sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xri2p rrdy rrb lvdd lvdd sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xri2n rrdy rrb 0 0 sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
crw1 rn1 0 2f
crw2 rn1c 0 2f
crw3 rn2 0 2f
crw4 rn1m 0 2f
crw5 rn2m 0 2f
crw6 rx 0 2f
crw7 rv3c 0 2f
crw8 rv1 0 2f
crw9 rvbm 0 2f
crw10 rvb 0 2f
crw11 rn4m 0 2f
crw12 rn3m 0 2f
crw13 rc 0 2f
crw14 rsm 0 2f
crw15 rn5m 0 2f
crw16 rsd 0 2f
crw17 rkk 0 2f
crw18 rrb 0 2f
lbreak rn1 rg 1e18
cinj rg inj 1e3
vinj inj 0 dc 0 ac 1
.nodeset v(rn1)=0.19 v(rg)=0.19 v(rx)=0.03 v(rn2)={vdd-0.15} v(rn1c)={vdd-0.13} v(rv3c)={vdd-0.13}
.nodeset v(rvbm)={vdd-0.15} v(rvb)={vdd-0.3} v(rc)={vdd-0.2} v(rvcas)={vdd-0.45} v(rvptat)=0.3
.nodeset v(rsm)=0 v(rsd)={vdd} v(rrb)=0 v(rrdy)={vdd}

* the default gmin of 1e-12 s across every junction adds currents of the size of the
* loop current at the slow corner and leaves the ramped transient off its operating point
.option gmin=1e-15
.control
set num_threads=1
set wr_singlescale
let bad = 0

* loop gain at the operating point
op
set lg_n1 = $&v(rn1)
ac dec 20 1m 1g
let lg = vdb(rn1) - vdb(rg)
let lg_max = 1000
meas ac lg_max max lg
set lg_max = $&lg_max

* start-up from a supply ramp
save v(vdd) v(vptat) v(vcas) v(rdy) i(vdd) v(xdut.n1) @n.xdut.xs2.nsg13_lv_pmos[ids] @n.xdut.xp1.nsg13_lv_pmos[ids]
tran 0.1u 12m
let vfinal = -1
let ifinal = 1
let iinj = 1
let iloop = 0
let vcas_final = -1
let n1_final = -1
let vdd_final = -1
meas tran vdd_final avg v(vdd) from=11m to=12m
let vmid = vdd_final / 2
meas tran vfinal avg v(vptat) from=11m to=12m
meas tran vcas_final avg v(vcas) from=11m to=12m
meas tran ifinal avg i(vdd) from=10m to=12m
meas tran n1_final avg v(xdut.n1) from=11m to=12m
meas tran iinj avg @n.xdut.xs2.nsg13_lv_pmos[ids] from=11m to=12m
meas tran iloop avg @n.xdut.xp1.nsg13_lv_pmos[ids] from=11m to=12m
if ( vfinal le 0 )
  let bad = bad + 1
end
if ( vdd_final le 0 )
  let bad = bad + 1
end
if ( abs(iloop) le 0 )
  let bad = bad + 1
end

* vptat settling: last sample outside 1 % of its final value
let outside = abs(v(vptat) - vfinal) gt 0.01 * vfinal
let tout = time * outside
let tlast = vecmax(tout)
let settle = (tlast - 100u) * 1e6
if ( tlast ge 11m )
  let bad = bad + 1
end
if ( settle lt 0 )
  let settle = 0
end

* ready: first rise through half the final supply, and no fall afterwards
* a rise before the end of the ramp counts as zero
let trdy = -1
meas tran trdy when v(rdy)=$&vmid rise=1
let rdy_low = 0
let rdy_min = -1
if ( trdy gt 0 )
  let trdy_after = trdy + 1e-6
  meas tran rdy_min min v(rdy) from=$&trdy_after to=12m
  if ( rdy_min lt vmid )
    let rdy_low = 1
  end
end

* replica and cell must share an operating point, within 1 % of n1
let n1_diff = abs($lg_n1 - n1_final)
let n1_tol = 0.01 * n1_final

if ( bad eq 0 )
  if ( n1_diff lt n1_tol )
    if ( $lg_max lt 1000 )
      echo "loop_gain_db = $lg_max"
    end
  end
  echo "settle_us = $&settle"
  if ( trdy gt 0 )
    if ( rdy_low eq 0 )
      let rdy_us = (trdy - 100u) * 1e6
      if ( rdy_us lt 0 )
        let rdy_us = 0
      end
      echo "rdy_us = $&rdy_us"
    end
  end
  let leak_pct = 100 * abs(iinj) / abs(iloop)
  echo "leak_pct = $&leak_pct"
  let vptat_mv = vfinal * 1e3
  echo "vptat_mv = $&vptat_mv"
  let vcas_drop_mv = (vdd_final - vcas_final) * 1e3
  echo "vcas_drop_mv = $&vcas_drop_mv"
  let idd_na = -ifinal * 1e9
  echo "idd_na = $&idd_na"
end
echo "replica n1 $lg_n1, cell n1 $&n1_final"
.endc
.end
