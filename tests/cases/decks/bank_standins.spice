* behavioural stand-ins for the bank bench's measurement tests
* one ideal capacitor a bank and speed, single switches with a fixed off current
.param standin_unit=500f standin_skew=0 standin_leak=0 standin_is=300p standin_ramp=0

.subckt sense_src VDD VSS VCAS ISNS ICMP
bs VDD ISNS i='standin_is'
bc VDD ICMP i='1n'
* the pair's inner nodes, which the bench presets
rsmid smid VSS 1g
rscas scas VSS 1g
rrmid rmid VSS 1g
rrcas rcas VSS 1g
.ends

* trips about 2 mV short of inn, with 40 mV of hysteresis fed back from its output
.subckt comparator VDD VSS INP INN ICMP CMP
rbias ICMP VSS 1meg
bcmp cmpi VSS v='v(VDD)*0.5*(1 + tanh((v(INP) - v(INN) + 0.04*v(CMP)/v(VDD))/1m))'
rcmpo cmpi CMP 100k
ccmpo CMP VSS 10f
.ends

.subckt sg13_lv_nmos d g s b
bsw d s i='v(d,s)*1e-4*0.5*(1 + tanh((v(g,b) - 0.6)/0.05)) + standin_leak*tanh(v(d,s)/1m)'
.ends

.subckt cap_bank VSS RAMP GA GB RA RB JA JB HA HB CLR
ca CA VSS 'standin_unit'
cax CAX VSS '3*standin_unit'
cb CB VSS 'standin_unit*(1 + standin_skew)'
cbx CBX VSS '3*standin_unit*(1 + standin_skew)'
cramp RAMP VSS 'standin_ramp + 1f'
xsa1 RAMP GA CA VSS sg13_lv_nmos
xsb1 RAMP GB CB VSS sg13_lv_nmos
xra1 CA RA VSS VSS sg13_lv_nmos
xrb1 CB RB VSS VSS sg13_lv_nmos
xja1 CA JA CAX VSS sg13_lv_nmos
xjb1 CB JB CBX VSS sg13_lv_nmos
xha1 CAX HA VSS VSS sg13_lv_nmos
xhb1 CBX HB VSS VSS sg13_lv_nmos
xcl1 RAMP CLR VSS VSS sg13_lv_nmos
.ends

* digital nets carry a d prefix, because names are not case-sensitive
* flip-flop on rising cmp, both banks in reset while rdy is low; the gates turn on
* 20 ns after they turn off, which gives break-before-make
.subckt toggle VDD VSS CMP RDY SPEED PHI GA GB RA RB JA JB HA HB CLR
ain [CMP RDY SPEED] [dck drdy dspeed] standin_adc
ardyn drdy drdyn standin_inv
aone done standin_one
azero dzero standin_zero
aff done dck dzero drdyn dq dqn standin_tff
aga [dq drdy] dga standin_and
agb [dqn drdy] dgb standin_and
ara [dq drdy] dra standin_nand
arb [dqn drdy] drb standin_nand
aha dspeed dha standin_inv
aout [dq dga dgb dra drb dspeed dspeed dha dha drdyn] [PHI GA GB RA RB JA JB HA HB CLR] standin_dac
.model standin_adc adc_bridge(in_low=0.4 in_high=0.5)
.model standin_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10n t_fall=10n)
.model standin_inv d_inverter(rise_delay=1n fall_delay=1n)
.model standin_one d_pullup
.model standin_zero d_pulldown
.model standin_tff d_tff(clk_delay=1n set_delay=1n reset_delay=1n)
.model standin_and d_and(rise_delay=20n fall_delay=1n)
.model standin_nand d_nand(rise_delay=20n fall_delay=1n)
.ends
