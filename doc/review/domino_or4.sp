* Footed domino OR4 ek_dor4_foot_1 from its schematic plan, input A falling near the CLK rise
.lib cornerMOSlv.lib mos_tt
.option temp=25

* SETTINGS
* Edges are placed by their 50% points. A ramp of 161 ps is a 20-80% slew of 96.6 ps.
.param vdd = 1.2
.param ramp = 161p
.param clk_rise = 1n
.param clk_fall = 6n
.param a_fall = 1.2n
.param load = 10f

* GATE
XPRE dyn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XNA dyn a foot 0 sg13_lv_nmos w=0.5u l=0.13u
XNB dyn b foot 0 sg13_lv_nmos w=0.5u l=0.13u
XNC dyn c foot 0 sg13_lv_nmos w=0.5u l=0.13u
XND dyn d foot 0 sg13_lv_nmos w=0.5u l=0.13u
XFOOT foot clk 0 0 sg13_lv_nmos w=1.0u l=0.13u
XPOUT x dyn vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XNOUT x dyn 0 0 sg13_lv_nmos w=0.4u l=0.13u
XKEEP dyn x vdd vdd sg13_lv_pmos w=0.15u l=0.13u
CL x 0 {load}

* STIMULUS
* A is high from the cycle before and falls at a_fall. B, C and D stay low.
VDD vdd 0 {vdd}
VCLK clk 0 PWL(0 0 {clk_rise-ramp/2} 0 {clk_rise+ramp/2} {vdd} {clk_fall-ramp/2} {vdd} {clk_fall+ramp/2} 0)
VA a 0 PWL(0 {vdd} {a_fall-ramp/2} {vdd} {a_fall+ramp/2} 0)
VB b 0 0
VC c 0 0
VD d 0 0

.control
set num_threads=1
tran 1p 7n 0 5p
meas tran x_peak max v(x) from=0 to=5.9n
meas tran x_1p5 find v(x) at=1.5n
meas tran x_end find v(x) at=5.9n
meas tran dyn_low min v(dyn) from=0 to=5.9n
meas tran dyn_end find v(dyn) at=5.9n
meas tran x_after_precharge find v(x) at=7n
.endc
.end
