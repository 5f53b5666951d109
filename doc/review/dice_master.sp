* Master DICE stage of ek_dice_dfrq_1 from its schematic plan, reset while CLK is low
.lib cornerMOSlv.lib mos_tt
.option temp=25

* SETTINGS
* fix 0: the plan's data buffers. fix 1: each node's data buffer is gated by its own reset net.
.param vdd = 1.2
.param fix = 0
.param d_level = 1
.param clk_level = 0
.param w_reset_n = 0.15u
.param w_reset_p = 0.15u

.subckt inv in out vdd vss wn=0.3u wp=0.5u
XN out in vss vss sg13_lv_nmos w={wn} l=0.13u
XP out in vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends

.subckt nand2 a b out vdd vss
XNA out a mid vss sg13_lv_nmos w=0.5u l=0.13u
XNB mid b vss vss sg13_lv_nmos w=0.5u l=0.13u
XPA out a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XPB out b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends

.subckt nor2 a b out vdd vss
XNA out a vss vss sg13_lv_nmos w=0.3u l=0.13u
XNB out b vss vss sg13_lv_nmos w=0.3u l=0.13u
XPA mid a vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XPB out b mid vdd sg13_lv_pmos w=0.8u l=0.13u
.ends

.subckt tgate a b en en_b vdd vss
XN a en b vss sg13_lv_nmos w=0.5u l=0.13u
XP a en_b b vdd sg13_lv_pmos w=0.5u l=0.13u
.ends

* STORAGE LOOP
XP1 m1 m4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XN1 m1 m2 0 0 sg13_lv_nmos w=0.3u l=0.13u
XP2 m2 m1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XN2 m2 m3 0 0 sg13_lv_nmos w=0.3u l=0.13u
XP3 m3 m2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XN3 m3 m4 0 0 sg13_lv_nmos w=0.3u l=0.13u
XP4 m4 m3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XN4 m4 m1 0 0 sg13_lv_nmos w=0.3u l=0.13u

* LOCAL CLOCK, TWO HALVES
* The master is transparent while CLK is low.
Xc12a clk cb12 vdd 0 inv
Xc12b cb12 c12 vdd 0 inv
Xc34a clk cb34 vdd 0 inv
Xc34b cb34 c34 vdd 0 inv

* RESET BUFFERS, TWO HALVES
Xr12a reset_b r12 vdd 0 inv
Xr12b r12 rb12 vdd 0 inv
Xr34a reset_b r34 vdd 0 inv
Xr34b r34 rb34 vdd 0 inv

* RESET DEVICES
* Reset takes M1 and M3 to 0 and M2 and M4 to 1. The 0 V sources carry each device's current.
XR1 r1 r12 0 0 sg13_lv_nmos w={w_reset_n} l=0.13u
VR1 m1 r1 0
XR2 r2 rb12 vdd vdd sg13_lv_pmos w={w_reset_p} l=0.13u
VR2 r2 m2 0
XR3 r3 r34 0 0 sg13_lv_nmos w={w_reset_n} l=0.13u
VR3 m3 r3 0
XR4 r4 rb34 vdd vdd sg13_lv_pmos w={w_reset_p} l=0.13u
VR4 r4 m4 0

* DATA BUFFERS AND WRITE GATES
Xd12a d db12 vdd 0 inv
Xd34a d db34 vdd 0 inv
.if (fix == 0)
Xd12b db12 in1 vdd 0 inv
Xd34b db34 in3 vdd 0 inv
Xt1 in1 m1 cb12 c12 vdd 0 tgate
Xt2 db12 m2 cb12 c12 vdd 0 tgate
Xt3 in3 m3 cb34 c34 vdd 0 tgate
Xt4 db34 m4 cb34 c34 vdd 0 tgate
.else
Xg1 db12 r12 in1 vdd 0 nor2
Xg2 d rb12 in2 vdd 0 nand2
Xg3 db34 r34 in3 vdd 0 nor2
Xg4 d rb34 in4 vdd 0 nand2
Xt1 in1 m1 cb12 c12 vdd 0 tgate
Xt2 in2 m2 cb12 c12 vdd 0 tgate
Xt3 in3 m3 cb34 c34 vdd 0 tgate
Xt4 in4 m4 cb34 c34 vdd 0 tgate
.endif

* STIMULUS
* D is written first, CLK moves to its level at 0.5 ns and RESET_B falls at 1 ns.
VDD vdd 0 {vdd}
VDATA d 0 {d_level*vdd}
VCLK clk 0 PWL(0 0 0.45n 0 0.55n {clk_level*vdd})
VRESET reset_b 0 PWL(0 {vdd} 0.95n {vdd} 1.05n 0)

.control
set num_threads=1
tran 1p 4n 0 10p
meas tran i_before avg i(vdd) from=0.8n to=0.95n
meas tran i_reset avg i(vdd) from=3n to=4n
meas tran i_m1 find i(vr1) at=4n
meas tran i_m2 find i(vr2) at=4n
meas tran i_m3 find i(vr3) at=4n
meas tran i_m4 find i(vr4) at=4n
meas tran m1_before find v(m1) at=0.95n
meas tran m2_before find v(m2) at=0.95n
meas tran m3_before find v(m3) at=0.95n
meas tran m4_before find v(m4) at=0.95n
meas tran m1_reset find v(m1) at=4n
meas tran m2_reset find v(m2) at=4n
meas tran m3_reset find v(m3) at=4n
meas tran m4_reset find v(m4) at=4n
.endc
.end
