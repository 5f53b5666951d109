* DICE latch ek_dice_dlhq_1 from its schematic plan, holding while hits land
.lib cornerMOSlv.lib mos_tt
.option temp=25

* SETTINGS
* split 2: the plan's local clock halves (X1 and X2, X3 and X4). split 4: one inverter pair per node.
* stored 0 holds X1..X4 = 0101, stored 1 holds 1010.
.param vdd = 1.2
.param split = 2
.param wiring = 0
.param stored = 0
.param t_hit = 2n

* Hit charge per net in fC. A positive charge pulls the net up, a negative one pulls it down.
.param q_x1 = 0
.param q_x2 = 0
.param q_x3 = 0
.param q_x4 = 0
.param q_g12 = 0
.param q_gb12 = 0
.param q_g34 = 0
.param q_gb34 = 0
.param q_g1 = 0
.param q_gb1 = 0
.param q_g2 = 0
.param q_gb2 = 0
.param q_g3 = 0
.param q_gb3 = 0
.param q_g4 = 0
.param q_gb4 = 0

.subckt inv in out vdd vss wn=0.3u wp=0.5u
XN out in vss vss sg13_lv_nmos w={wn} l=0.13u
XP out in vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends

.subckt tgate a b en en_b vdd vss
XN a en b vss sg13_lv_nmos w=0.5u l=0.13u
XP a en_b b vdd sg13_lv_pmos w=0.5u l=0.13u
.ends

* STORAGE LOOP
* wiring 0: each node's PMOS is gated by the node before it and its NMOS by the node after it.
* wiring 1 runs the ring the other way.
.if (wiring == 0)
XP1 x1 x4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XN1 x1 x2 0 0 sg13_lv_nmos w=0.3u l=0.13u
XP2 x2 x1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XN2 x2 x3 0 0 sg13_lv_nmos w=0.3u l=0.13u
XP3 x3 x2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XN3 x3 x4 0 0 sg13_lv_nmos w=0.3u l=0.13u
XP4 x4 x3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XN4 x4 x1 0 0 sg13_lv_nmos w=0.3u l=0.13u
.else
XP1 x1 x2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XN1 x1 x4 0 0 sg13_lv_nmos w=0.3u l=0.13u
XP2 x2 x3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XN2 x2 x1 0 0 sg13_lv_nmos w=0.3u l=0.13u
XP3 x3 x4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XN3 x3 x2 0 0 sg13_lv_nmos w=0.3u l=0.13u
XP4 x4 x1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XN4 x4 x3 0 0 sg13_lv_nmos w=0.3u l=0.13u
.endif

* DATA BUFFERS, TWO HALVES
Xd12a d db12 vdd 0 inv
Xd12b db12 d12 vdd 0 inv
Xd34a d db34 vdd 0 inv
Xd34b db34 d34 vdd 0 inv

* LOCAL CLOCK AND WRITE GATES
.if (split == 2)
Xg12a gate gb12 vdd 0 inv
Xg12b gb12 g12 vdd 0 inv
Xg34a gate gb34 vdd 0 inv
Xg34b gb34 g34 vdd 0 inv
Xt1 d12 x1 g12 gb12 vdd 0 tgate
Xt2 db12 x2 g12 gb12 vdd 0 tgate
Xt3 d34 x3 g34 gb34 vdd 0 tgate
Xt4 db34 x4 g34 gb34 vdd 0 tgate
Ig12 0 g12 EXP(0 {q_g12*1e-15/45e-12} {t_hit} 5p {t_hit} 50p)
Igb12 0 gb12 EXP(0 {q_gb12*1e-15/45e-12} {t_hit} 5p {t_hit} 50p)
Ig34 0 g34 EXP(0 {q_g34*1e-15/45e-12} {t_hit} 5p {t_hit} 50p)
Igb34 0 gb34 EXP(0 {q_gb34*1e-15/45e-12} {t_hit} 5p {t_hit} 50p)
.else
Xg1a gate gb1 vdd 0 inv
Xg1b gb1 g1 vdd 0 inv
Xg2a gate gb2 vdd 0 inv
Xg2b gb2 g2 vdd 0 inv
Xg3a gate gb3 vdd 0 inv
Xg3b gb3 g3 vdd 0 inv
Xg4a gate gb4 vdd 0 inv
Xg4b gb4 g4 vdd 0 inv
Xt1 d12 x1 g1 gb1 vdd 0 tgate
Xt2 db12 x2 g2 gb2 vdd 0 tgate
Xt3 d34 x3 g3 gb3 vdd 0 tgate
Xt4 db34 x4 g4 gb4 vdd 0 tgate
Ig1 0 g1 EXP(0 {q_g1*1e-15/45e-12} {t_hit} 5p {t_hit} 50p)
Igb1 0 gb1 EXP(0 {q_gb1*1e-15/45e-12} {t_hit} 5p {t_hit} 50p)
Ig2 0 g2 EXP(0 {q_g2*1e-15/45e-12} {t_hit} 5p {t_hit} 50p)
Igb2 0 gb2 EXP(0 {q_gb2*1e-15/45e-12} {t_hit} 5p {t_hit} 50p)
Ig3 0 g3 EXP(0 {q_g3*1e-15/45e-12} {t_hit} 5p {t_hit} 50p)
Igb3 0 gb3 EXP(0 {q_gb3*1e-15/45e-12} {t_hit} 5p {t_hit} 50p)
Ig4 0 g4 EXP(0 {q_g4*1e-15/45e-12} {t_hit} 5p {t_hit} 50p)
Igb4 0 gb4 EXP(0 {q_gb4*1e-15/45e-12} {t_hit} 5p {t_hit} 50p)
.endif

* OUTPUT
Xq1 x1 qn vdd 0 inv
Xq2 qn q vdd 0 inv wn=0.5u wp=0.8u
Xload3 x3 x3n vdd 0 inv
Cq q 0 2f

* STORAGE HITS
Ix1 0 x1 EXP(0 {q_x1*1e-15/45e-12} {t_hit} 5p {t_hit} 50p)
Ix2 0 x2 EXP(0 {q_x2*1e-15/45e-12} {t_hit} 5p {t_hit} 50p)
Ix3 0 x3 EXP(0 {q_x3*1e-15/45e-12} {t_hit} 5p {t_hit} 50p)
Ix4 0 x4 EXP(0 {q_x4*1e-15/45e-12} {t_hit} 5p {t_hit} 50p)

* STIMULUS
* The latch closes at 1 ns with D = stored, and D moves to the complement before the hit.
VDD vdd 0 {vdd}
VGATE gate 0 PWL(0 {vdd} 0.95n {vdd} 1.05n 0)
VD d 0 PWL(0 {stored*vdd} 1.45n {stored*vdd} 1.55n {(1-stored)*vdd})

.control
set num_threads=1
save all @ix1[current]
tran 1p 6n 0 10p
meas tran x1_before find v(x1) at=1.9n
meas tran x2_before find v(x2) at=1.9n
meas tran x3_before find v(x3) at=1.9n
meas tran x4_before find v(x4) at=1.9n
meas tran q_before find v(q) at=1.9n
meas tran x1_after find v(x1) at=4n
meas tran x2_after find v(x2) at=4n
meas tran x3_after find v(x3) at=4n
meas tran x4_after find v(x4) at=4n
meas tran q_after find v(q) at=4n
meas tran x1_end find v(x1) at=6n
meas tran x2_end find v(x2) at=6n
meas tran x3_end find v(x3) at=6n
meas tran x4_end find v(x4) at=6n
meas tran charge_x1 integ @ix1[current] from=0 to=6n
.endc
.end
