* ek_dor4_foot_1 written by hand in the style of an extracted netlist, for the domino characteriser
.subckt ek_dor4_foot_1 A B C D CLK X VDD VSS
XMPRE DYN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMKEEP DYN X VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMA DYN A FOOT VSS sg13_lv_nmos w=0.5u l=0.13u
XMB DYN B FOOT VSS sg13_lv_nmos w=0.5u l=0.13u
XMC DYN C FOOT VSS sg13_lv_nmos w=0.5u l=0.13u
XMD DYN D FOOT VSS sg13_lv_nmos w=0.5u l=0.13u
XMFOOT0 FOOT CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMFOOT1 VSS CLK FOOT VSS sg13_lv_nmos w=0.5u l=0.13u
XMOUTP X DYN VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMOUTN X DYN VSS VSS sg13_lv_nmos w=0.4u l=0.13u
Cw0 DYN VSS 6e-16
Cw1 DYN CLK 1.5e-16
Cw2 FOOT VSS 4e-16
Cw3 X VSS 3e-16
Cw4 X VDD 2e-16
Cw5 DYN X 1e-16
.ends ek_dor4_foot_1
