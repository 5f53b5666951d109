* inverter at one DC point
.lib cornerMOSlv.lib mos_tt
.temp 25
VDD vdd 0 1.2
VIN a 0 0
XP y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XN y a 0 0 sg13_lv_nmos w=0.74u l=0.13u
.control
set num_threads=1
op
let out = v(y)
echo "out = $&out"
.endc
.end
