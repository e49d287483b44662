.subckt toggle VDD VSS CMP RDY SPEED PHI GA GB RA RB JA JB HA HB CLR

* input conditioning
* logic throughout: minimum-width nmos at l=0.13 um leak least in this kit, and pmos at
* l=0.5 um keep their leakage low
xir1p CLR RDY VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xir1n CLR RDY VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xir2p rdyi CLR VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xir2n rdyi CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xic0p ckn CMP VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xic0n ckn CMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xic1p ck ckn VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xic1n ck ckn VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u

* flip-flop, edge-triggered nand type, preset to phi high while rdy is low
xf1p1 f1 rdyi VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xf1p2 f1 f4 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xf1p3 f1 f2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xf1n1 f1 rdyi f1x VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xf1n2 f1x f4 f1y VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xf1n3 f1y f2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xf2p1 f2 f1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xf2p2 f2 ck VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xf2n1 f2 f1 f2x VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xf2n2 f2x ck VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xf3p1 f3 f2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xf3p2 f3 ck VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xf3p3 f3 f4 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xf3n1 f3 f2 f3x VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xf3n2 f3x ck f3y VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xf3n3 f3y f4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xf4p1 f4 f3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xf4p2 f4 qb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xf4n1 f4 f3 f4x VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xf4n2 f4x qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xfqp1 q rdyi VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xfqp2 q f2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xfqp3 q qb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xfqn1 q rdyi fqx VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xfqn2 fqx f2 fqy VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xfqn3 fqy qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xfqbp1 qb q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xfqbp2 qb f3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xfqbn1 qb q fqbx VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xfqbn2 fqbx f3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xio1p phib q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xio1n phib q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xio2p phii qb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xio2n phii qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xio3p PHI phib VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xio3n PHI phib VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xdm1 VSS phii VSS VSS sg13_lv_nmos w=0.15u l=0.6u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ matches the phi output inverter on phib

* break-before-make phases
xnap1 nax CLR VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xnap2 rab GB nax VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xnan1 rab GB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xnan2 rab CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xinap RA rab VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xinan RA rab VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xgap1 gax RA VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xgap2 GA phib gax VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xgan1 GA phib VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xgan2 GA RA VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xnbp1 nbx CLR VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xnbp2 rbb GA nbx VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xnbn1 rbb GA VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xnbn2 rbb CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xinbp RB rbb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xinbn RB rbb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xgbp1 gbx RB VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xgbp2 GB phii gbx VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xgbn1 GB phii VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xgbn2 GB RB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u

* speed latches, transparent during their bank's reset
xtlan SPEED RA la1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xtlap SPEED rab la1 VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xilap HA la1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xilan HA la1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xflap1 flap HA VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xflap2 la1 RA flap VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xflan2 la1 rab flan VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xflan1 flan HA VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xcla la1 VSS cap_cmim w=3u l=3u $ 14 ff holds the latch node while ra and rab cross at the ready edge
xijap JA HA VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xijan JA HA VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xtlbn SPEED RB lb1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xtlbp SPEED rbb lb1 VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xilbp HB lb1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xilbn HB lb1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xflbp1 flbp HB VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xflbp2 lb1 RB flbp VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xflbn2 lb1 rbb flbn VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xflbn1 flbn HB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xclb lb1 VSS cap_cmim w=3u l=3u $ as xcla
xijbp JB HB VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xijbn JB HB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u

* wiring
cw1 CLR VSS 1f
cw2 rdyi VSS 1f
cw3 ckn VSS 1f
cw4 ck VSS 1f
cw5 f1 VSS 1f
cw6 f2 VSS 1f
cw7 f3 VSS 1f
cw8 f4 VSS 1f
cw9 q VSS 1f
cw10 qb VSS 1f
cw11 phib VSS 1f
cw12 phii VSS 1f
cw13 rab VSS 1f
cw14 RA VSS 1f
cw15 GA VSS 1f
cw16 rbb VSS 1f
cw17 RB VSS 1f
cw18 GB VSS 1f
cw19 la1 VSS 1f
cw20 HA VSS 1f
cw21 JA VSS 1f
cw22 lb1 VSS 1f
cw23 HB VSS 1f
cw24 JB VSS 1f
cw25 f1x VSS 0.5f
cw26 f1y VSS 0.5f
cw27 f2x VSS 0.5f
cw28 f3x VSS 0.5f
cw29 f3y VSS 0.5f
cw30 f4x VSS 0.5f
cw31 fqx VSS 0.5f
cw32 fqy VSS 0.5f
cw33 fqbx VSS 0.5f
cw34 flan VSS 0.5f
cw35 flap VSS 0.5f
cw36 flbn VSS 0.5f
cw37 flbp VSS 0.5f
cw38 nax VSS 0.5f
cw39 nbx VSS 0.5f
cw40 gax VSS 0.5f
cw41 gbx VSS 0.5f
.ends
