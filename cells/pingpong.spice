.subckt pingpong VDD VSS RAMP CMP RDY SPEED PHI

* banks
xca1 CA VSS cap_cmim w=18.3u l=18.3u $ 0.5 pf unit, 18.3 um square
xca2 CAX VSS cap_cmim w=18.3u l=18.3u $ units 2 to 4 share one join switch, one leakage path
xca3 CAX VSS cap_cmim w=18.3u l=18.3u $ same unit
xca4 CAX VSS cap_cmim w=18.3u l=18.3u $ same unit
xcb1 CB VSS cap_cmim w=18.3u l=18.3u $ 0.5 pf unit, 18.3 um square
xcb2 CBX VSS cap_cmim w=18.3u l=18.3u $ units 2 to 4 share one join switch, one leakage path
xcb3 CBX VSS cap_cmim w=18.3u l=18.3u $ same unit
xcb4 CBX VSS cap_cmim w=18.3u l=18.3u $ same unit

* bank switches
xsa1 RAMP ga sam VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.02p pd=0.98u ps=0.26u $ stacked minimum devices, lowest off leakage
xsa2 sam ga CA VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.02p as=0.05p pd=0.26u ps=0.98u $ second half of the stack
xsb1 RAMP gb sbm VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.02p pd=0.98u ps=0.26u $ stacked minimum devices, lowest off leakage
xsb2 sbm gb CB VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.02p as=0.05p pd=0.26u ps=0.98u $ second half of the stack
xra1 CA ra ram VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.02p pd=0.98u ps=0.26u $ stacked minimum devices, lowest off leakage
xra2 ram ra VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.02p as=0.05p pd=0.26u ps=0.98u $ second half of the stack
xrb1 CB rb rbm VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.02p pd=0.98u ps=0.26u $ stacked minimum devices, lowest off leakage
xrb2 rbm rb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.02p as=0.05p pd=0.26u ps=0.98u $ second half of the stack
xja1 CA ja jam VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.02p pd=0.98u ps=0.26u $ stacked minimum devices, lowest off leakage
xja2 jam ja CAX VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.02p as=0.05p pd=0.26u ps=0.98u $ second half of the stack
xjb1 CB jb jbm VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.02p pd=0.98u ps=0.26u $ stacked minimum devices, lowest off leakage
xjb2 jbm jb CBX VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.02p as=0.05p pd=0.26u ps=0.98u $ second half of the stack
xha1 CAX ha ham VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.02p pd=0.98u ps=0.26u $ stacked minimum devices, lowest off leakage
xha2 ham ha VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.02p as=0.05p pd=0.26u ps=0.98u $ second half of the stack
xhb1 CBX hb hbm VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.02p pd=0.98u ps=0.26u $ stacked minimum devices, lowest off leakage
xhb2 hbm hb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.02p as=0.05p pd=0.26u ps=0.98u $ second half of the stack
xcl1 RAMP rdyb clm VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.02p pd=0.98u ps=0.26u $ stacked minimum devices, lowest off leakage
xcl2 clm rdyb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.02p as=0.05p pd=0.26u ps=0.98u $ second half of the stack

* input conditioning
xir1p rdyb RDY VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xir1n rdyb RDY VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xir2p rdyi rdyb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xir2n rdyi rdyb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xic0p ckn CMP VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xic0n ckn CMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xic1p ck ckn VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xic1n ck ckn VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit

* toggle flip-flop, edge-triggered nand type, preset to phi high while rdy is low
xf1p1 f1 rdyi VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xf1p2 f1 f4 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xf1p3 f1 f2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xf1n1 f1 rdyi f1x VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xf1n2 f1x f4 f1y VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xf1n3 f1y f2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xf2p1 f2 f1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xf2p2 f2 ck VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xf2n1 f2 f1 f2x VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xf2n2 f2x ck VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xf3p1 f3 f2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xf3p2 f3 ck VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xf3p3 f3 f4 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xf3n1 f3 f2 f3x VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xf3n2 f3x ck f3y VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xf3n3 f3y f4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xf4p1 f4 f3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xf4p2 f4 qb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xf4n1 f4 f3 f4x VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xf4n2 f4x qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xfqp1 q rdyi VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xfqp2 q f2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xfqp3 q qb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xfqn1 q rdyi fqx VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xfqn2 fqx f2 fqy VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xfqn3 fqy qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xfqbp1 qb q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xfqbp2 qb f3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xfqbn1 qb q fqbx VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xfqbn2 fqbx f3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xio1p phib q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xio1n phib q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xio2p phii qb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xio2n phii qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xio3p PHI phib VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xio3n PHI phib VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xdm1 VSS phii VSS VSS sg13_lv_nmos w=0.15u l=0.6u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ matches the phi output inverter on phib

* break-before-make phases
xnap1 nax rdyb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xnap2 rab gb nax VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xnan1 rab gb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xnan2 rab rdyb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xinap ra rab VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xinan ra rab VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xgap1 gax ra VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xgap2 ga phib gax VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xgan1 ga phib VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xgan2 ga ra VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xnbp1 nbx rdyb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xnbp2 rbb ga nbx VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xnbn1 rbb ga VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xnbn2 rbb rdyb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xinbp rb rbb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xinbn rb rbb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xgbp1 gbx rb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xgbp2 gb phii gbx VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xgbn1 gb phii VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xgbn2 gb rb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit

* speed latches, transparent during their bank's reset
xtlan SPEED ra la1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xtlap SPEED rab la1 VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xilap ha la1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xilan ha la1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xflap1 flap ha VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xflap2 la1 ra flap VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xflan2 la1 rab flan VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xflan1 flan ha VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xijap ja ha VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xijan ja ha VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xtlbn SPEED rb lb1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xtlbp SPEED rbb lb1 VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xilbp hb lb1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xilbn hb lb1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xflbp1 flbp hb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xflbp2 lb1 rb flbp VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xflbn2 lb1 rbb flbn VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xflbn1 flbn hb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit
xijbp jb hb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ long pmos keeps logic leakage low
xijbn jb hb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ minimum nmos, least leakage in this kit

* wiring
cw1 CA VSS 1f
cw2 CB VSS 1f
cw3 CAX VSS 2f
cw4 CBX VSS 2f
cw5 rdyb VSS 1f
cw6 rdyi VSS 1f
cw7 ckn VSS 1f
cw8 ck VSS 1f
cw9 f1 VSS 1f
cw10 f2 VSS 1f
cw11 f3 VSS 1f
cw12 f4 VSS 1f
cw13 q VSS 1f
cw14 qb VSS 1f
cw15 phib VSS 1f
cw16 phii VSS 1f
cw17 rab VSS 1f
cw18 ra VSS 1f
cw19 ga VSS 1f
cw20 rbb VSS 1f
cw21 rb VSS 1f
cw22 gb VSS 1f
cw23 la1 VSS 1f
cw24 ha VSS 1f
cw25 ja VSS 1f
cw26 lb1 VSS 1f
cw27 hb VSS 1f
cw28 jb VSS 1f
cw29 sam VSS 1f $ stack mid nodes, also tame the gate feedthrough of the off switch
cw30 sbm VSS 1f
cw31 ram VSS 1f
cw32 rbm VSS 1f
cw33 jam VSS 1f
cw34 jbm VSS 1f
cw35 ham VSS 1f
cw36 hbm VSS 1f
cw37 clm VSS 1f
cw38 f1x VSS 0.5f
cw39 f1y VSS 0.5f
cw40 f2x VSS 0.5f
cw41 f3x VSS 0.5f
cw42 f3y VSS 0.5f
cw43 f4x VSS 0.5f
cw44 fqx VSS 0.5f
cw45 fqy VSS 0.5f
cw46 fqbx VSS 0.5f
cw47 flan VSS 0.5f
cw48 flap VSS 0.5f
cw49 flbn VSS 0.5f
cw50 flbp VSS 0.5f
cw51 nax VSS 0.5f
cw52 nbx VSS 0.5f
cw53 gax VSS 0.5f
cw54 gbx VSS 0.5f
.ends
