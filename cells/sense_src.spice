.subckt sense_src VDD VSS VCAS ISNS ICMP

* sensing pseudo-resistor
xs1 smid VDD VDD VDD sg13_lv_pmos w=200u l=2u ng=20 ad=38p as=42p pd=420u ps=440u $ 100 squares at 3.8 pa each give about 0.36 na at tt, 37 c; long l keeps dibl low
xs2 scas smid smid smid sg13_lv_pmos w=200u l=2u ng=20 ad=38p as=42p pd=420u ps=440u $ matched second half of the pseudo-resistor, bulk on its own source
xs3 ISNS VCAS scas VDD sg13_lv_pmos w=2u l=1u ad=0.7p as=0.7p pd=4.7u ps=4.7u $ cascode holds the pair at about 0.25 v whatever the ramp and supply

* comparator bias replica
xr1 rmid VDD VDD VDD sg13_lv_pmos w=200u l=2u ng=20 ad=38p as=42p pd=420u ps=440u $ replica of xs1, so icmp equals i_s
xr2 rcas rmid rmid rmid sg13_lv_pmos w=200u l=2u ng=20 ad=38p as=42p pd=420u ps=440u $ replica of xs2
xr3 ICMP VCAS rcas VDD sg13_lv_pmos w=2u l=1u ad=0.7p as=0.7p pd=4.7u ps=4.7u $ replica of xs3

.ends
