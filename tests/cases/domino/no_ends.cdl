* footed OR4 without its .ENDS
.SUBCKT ek_dor4_foot_1 A B C D CLK X VDD VSS
*.PININFO A:I B:I C:I D:I CLK:I X:O VDD:B VSS:B
MPRE DYN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MKEEP DYN X VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
MNA DYN A FOOT VSS sg13_lv_nmos w=0.65u l=0.13u ng=1 m=1
MNB DYN B FOOT VSS sg13_lv_nmos w=0.65u l=0.13u ng=1 m=1
MNC DYN C FOOT VSS sg13_lv_nmos w=0.65u l=0.13u ng=1 m=1
MND DYN D FOOT VSS sg13_lv_nmos w=0.65u l=0.13u ng=1 m=1
MFOOT FOOT CLK VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2 m=1
MPOUT X DYN VDD VDD sg13_lv_pmos w=1.88u l=0.13u ng=1 m=1
MNOUT X DYN VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
