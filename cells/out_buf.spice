.subckt out_buf VDD VSS IN OUT
xp1 mid IN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u $ first stage light on phi
xn1 mid IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=1u ps=1u $ minimum
xp2 OUT mid VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.9u ps=1.9u $ twice the first stage for the counter input and 20 ff of wire
xn2 OUT mid VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u $ half the pmos width for balanced edges
.ends
