* on-current per um of the thin-oxide devices, |VGS| = VDD and |VDS| = VDD/2
.lib cornerMOSlv.lib mos_tt
.temp 25
VDD vdd 0 1.2
VGN gn 0 1.2
VDN dn 0 0.6
XN dn gn 0 0 sg13_lv_nmos w=1u l=0.13u
VGP gp 0 0
VDP dp 0 0.6
XP dp gp vdd vdd sg13_lv_pmos w=1u l=0.13u
.control
set num_threads=1
op
let nmos_per_um = -i(vdn)
let pmos_per_um = i(vdp)
echo "nmos_per_um = $&nmos_per_um"
echo "pmos_per_um = $&pmos_per_um"
.endc
.end
