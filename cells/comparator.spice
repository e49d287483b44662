.subckt comparator VDD VSS INP INN ICMP CMP

* bias from icmp
xnb1 ICMP ICMP nbm1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of three short nmos, since long nmos leak nA at ff and one short device has strong dibl
xnb2 nbm1 ICMP nbm2 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ unit stack, 1 x icmp
xnb3 nbm2 ICMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ unit stack
xnp1 pb ICMP npm1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ unit stack, 1 x icmp into the pmos diode
xnp2 npm1 ICMP npm2 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ unit stack
xnp3 npm2 ICMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ unit stack
xpb pb pb VDD VDD sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit pmos, long for matching
xps ns pb VDD VDD sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit pmos feeding a separate sink bias, which keeps switching kicks off icmp
xns1 ns ns nsm1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ unit stack
xns2 nsm1 ns nsm2 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ unit stack
xns3 nsm2 ns VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ unit stack

* input stage
xpt tail pb VDD VDD sg13_lv_pmos w=8u l=2u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u $ 8 x icmp, the gain-bandwidth of node a sets the delay
xm1 d1 INP tail VDD sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 1 um2 gate, bulk at vdd so no gate-bulk charge follows the tail into inn
xm2 a INN tail VDD sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches xm1
xd1a d1 d1 d1m VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two in series for output resistance, about 0.2 V vgs at 4 x icmp
xd1b d1m d1 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches xd1a
xl1a a d1 l1m VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ mirror of xd1a
xl1b l1m d1 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ mirror of xd1b

* gain stages, each off before the crossing and drawing no current
xn2a x a n2m VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half the mirror width at half its current, so it trips at the balance of node a
xn2b n2m a VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches xn2a
xp2 x pb VDD VDD sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2 x icmp load
xp3 w x VDD VDD sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ turns on about 0.2 V below vdd, so x needs only a short swing
xn3l1 w ns n3lm1 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2 x icmp sink
xn3l2 n3lm1 ns n3lm2 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2 x icmp sink
xn3l3 n3lm2 ns VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2 x icmp sink
xn4a v w n4m VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ turns on about 0.2 V above vss
xn4b n4m w VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ second of the stack keeps leakage low at ff
xp4 v pb VDD VDD sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2 x icmp load

* schmitt stage
xsl sp pb VDD VDD sg13_lv_pmos w=12u l=2u ng=6 ad=2.04p as=2.72p pd=14.04u ps=18.72u $ 12 x icmp input limit, conducts only while v is between the thresholds
xsf sp z VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ bypasses the limit once z falls, which makes the edge regenerative
xsi y v sp VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum size input
xni y v sn VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum size input
xnf sn z VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ bypasses the limit while z is high
xnl1 sn ns nlm1 VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 12 x icmp input limit
xnl2 nlm1 ns nlm2 VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 12 x icmp input limit
xnl3 nlm2 ns VSS VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 12 x icmp input limit

* feedback inverter
xzp z y VDD VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak, bounds the crowbar while y slews at the limit current
xzn1 z y znm VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak pair of minimum nmos
xzn2 znm y VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak pair of minimum nmos

* output
xcn CMP z VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives about 10 fF in a few ns
xcp CMP z VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ twice the nmos width for a balanced edge

.ends
