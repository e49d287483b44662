.subckt ptat_gen VDD VSS VPTAT VCAS RDY

* self-biased loop
xp2 n2 n2 VDD VDD sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small gates keep the mirror node fast at the slow corner
xp1 n1c n2 VDD VDD sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches p2, the loop mirror
xpc1 n1 vb n1c VDD sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ cascode holds the drain of p1 over the supply
xm1a n1 n1 n1m VSS sg13_lv_nmos w=0.3u l=0.7u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long upper device cuts dibl, the short lower one keeps the leakage floor low
xm1b n1m n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ short lower device keeps the leakage floor low
xm2a n2 n1 n2m VSS sg13_lv_nmos w=0.6u l=0.7u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ density ratio 2 leaves d1 partly linear, which damps the loop
xm2b n2m n1 x VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ short lower device, same width as m2a
xd1 VSS x x x sg13_lv_pmos w=50u l=0.3u ng=4 ad=8.5p as=12.8p pd=51.4u ps=77u $ zero-vgs degeneration sets the loop current, short l keeps node x fast

* vptat
xp3 v3c n2 VDD VDD sg13_lv_pmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ three times the loop current
xpc3 VPTAT vb v3c VDD sg13_lv_pmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ cascode as pc1, three times its width
xq1 v1 v1 VPTAT VPTAT sg13_lv_pmos w=0.75u l=14u ng=5 ad=0.153p as=0.153p pd=2.94u ps=2.94u $ density sets the ptat step
xq2 VSS VSS v1 v1 sg13_lv_pmos w=13.5u l=0.3u ng=3 ad=3.06p as=3.06p pd=19.4u ps=19.4u $ wide short diode, its density against q1 sets the step
xcv VPTAT VSS cap_cmim w=3u l=3u $ kickback decoupling, small for start-up

* internal cascode bias
xpb1 vbm vbm VDD VDD sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ two mirror diodes leave one vsg across p1 and p3
xpb2 vb vb vbm vbm sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ second diode of the cascode bias
xm4a vb n1 n4m VSS sg13_lv_nmos w=0.3u l=0.7u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long upper device cuts dibl in the bias copy
xm4b n4m n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ short lower device keeps the leakage floor low

* cascode bias
xm3a VCAS n1 n3m VSS sg13_lv_nmos w=0.3u l=0.7u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long upper device cuts dibl in the cascode copy
xm3b n3m n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ short lower device keeps the leakage floor low
xc1 c c VDD VDD sg13_lv_pmos w=0.5u l=7u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ two diodes give about 0.42 v
xc2 VCAS VCAS c c sg13_lv_pmos w=0.5u l=7u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ second long diode of the vcas drop

* start-up
xs1 sm VDD VDD VDD sg13_lv_pmos w=14u l=0.5u ng=2 ad=2.38p as=4.76p pd=14.7u ps=29.4u $ zero-vgs injection below the loop current
xs2 n1 n1 sm VDD sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ reverse biased once the loop runs
xm5a sm n1 n5m VSS sg13_lv_nmos w=0.9u l=0.7u ad=0.306p as=0.306p pd=2.48u ps=2.48u $ three loop copies take over the injection as the loop comes up
xm5b n5m n1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u $ short lower device of the take-over sink

* ready delay
xp5 sdc n2 VDD VDD sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one loop copy charges the ready delay
xpc5 sd vb sdc VDD sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ cascode keeps the schmitt kick on sd off the mirror node n2
xcd sd VSS cap_cmim w=6u l=6u $ sets the ready delay against the loop current
xk1 kk VDD sd sd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ conducts when the supply sags below sd
xk2 kk VSS VSS VSS sg13_lv_nmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ zero-vgs pull-down holds kk low while the supply is up
xk3 sd kk VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ clears the delay after a supply sag
xt1p tpm sd VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ schmitt gives ready one clean edge, a slow edge stalls the simulator
xt2p rb sd tpm VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ schmitt pull-up stack, minimum
xt1n tnm sd VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ schmitt pull-down stack, minimum
xt2n rb sd tnm VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ schmitt pull-down stack, minimum
xtfp tpm rb VSS VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ feedback sets the hysteresis
xtfn tnm rb VDD VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ feedback sets the hysteresis
xi2p RDY rb VDD VDD sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak driver and xcr slew ready over about 0.1 us, so the toggle sees a clean release
xi2n RDY rb VSS VSS sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak pull-down slews ready
xcr RDY VSS cap_cmim w=5u l=5u $ 37 ff load sets the ready slew

* wiring
cw1 n1 VSS 2f
cw2 n1c VSS 2f
cw3 n2 VSS 2f
cw4 n1m VSS 2f
cw5 n2m VSS 2f
cw6 x VSS 2f
cw7 v3c VSS 2f
cw8 v1 VSS 2f
cw9 vbm VSS 2f
cw10 vb VSS 2f
cw11 n4m VSS 2f
cw12 n3m VSS 2f
cw13 c VSS 2f
cw14 sm VSS 2f
cw15 n5m VSS 2f
cw16 sd VSS 2f
cw17 kk VSS 2f
cw18 rb VSS 2f
cw19 tpm VSS 1f
cw20 tnm VSS 1f
cw21 sdc VSS 2f
.ends
