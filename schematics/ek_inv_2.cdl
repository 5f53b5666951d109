* ek_inv_2: Y = !A, sized to the drive of sg13g2_inv_2
.SUBCKT ek_inv_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
.ENDS
