.subckt cap_bank VSS RAMP GA GB RA RB JA JB HA HB CLR

* banks
xca1 CA VSS cap_cmim w=18.3u l=18.3u $ 0.5 pf unit, 18.3 um square
xca2 CAX VSS cap_cmim w=18.3u l=18.3u $ units 2 to 4 share one join switch, one leakage path
xca3 CAX VSS cap_cmim w=18.3u l=18.3u $ same unit
xca4 CAX VSS cap_cmim w=18.3u l=18.3u $ same unit
xcb1 CB VSS cap_cmim w=18.3u l=18.3u $ 0.5 pf unit, 18.3 um square
xcb2 CBX VSS cap_cmim w=18.3u l=18.3u $ units 2 to 4 share one join switch, one leakage path
xcb3 CBX VSS cap_cmim w=18.3u l=18.3u $ same unit
xcb4 CBX VSS cap_cmim w=18.3u l=18.3u $ same unit

* switches, each a stack of two minimum nmos for the lowest off leakage
xsa1 RAMP GA sam VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.02p pd=0.98u ps=0.26u $ steers bank a onto the ramp
xsa2 sam GA CA VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.02p as=0.05p pd=0.26u ps=0.98u $ second half of the stack
xsb1 RAMP GB sbm VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.02p pd=0.98u ps=0.26u $ steers bank b onto the ramp
xsb2 sbm GB CB VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.02p as=0.05p pd=0.26u ps=0.98u $ second half of the stack
xra1 CA RA ram VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.02p pd=0.98u ps=0.26u $ resets bank a
xra2 ram RA VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.02p as=0.05p pd=0.26u ps=0.98u $ second half of the stack
xrb1 CB RB rbm VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.02p pd=0.98u ps=0.26u $ resets bank b
xrb2 rbm RB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.02p as=0.05p pd=0.26u ps=0.98u $ second half of the stack
xja1 CA JA jam VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.02p pd=0.98u ps=0.26u $ joins the 4x units to bank a
xja2 jam JA CAX VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.02p as=0.05p pd=0.26u ps=0.98u $ second half of the stack
xjb1 CB JB jbm VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.02p pd=0.98u ps=0.26u $ joins the 4x units to bank b
xjb2 jbm JB CBX VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.02p as=0.05p pd=0.26u ps=0.98u $ second half of the stack
xha1 CAX HA ham VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.02p pd=0.98u ps=0.26u $ holds the unused units of bank a at vss in 1x
xha2 ham HA VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.02p as=0.05p pd=0.26u ps=0.98u $ second half of the stack
xhb1 CBX HB hbm VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.02p pd=0.98u ps=0.26u $ holds the unused units of bank b at vss in 1x
xhb2 hbm HB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.02p as=0.05p pd=0.26u ps=0.98u $ second half of the stack
xcl1 RAMP CLR clm VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.02p pd=0.98u ps=0.26u $ clamps the ramp while rdy is low
xcl2 clm CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.02p as=0.05p pd=0.26u ps=0.98u $ second half of the stack
.ends
