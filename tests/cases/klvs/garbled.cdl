.SUBCKT ek_inv_2 A Y VDD VSS
MN0 Y A VSS sg13_lv_nmos w=1.48u l=(0.13u ng=2
MP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
.ENDS
