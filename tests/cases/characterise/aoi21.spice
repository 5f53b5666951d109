* aoi21: Y = !(A | B & C), a side-state case for the characteriser
.subckt aoi21 A B C Y VDD VSS
XPA Y A mid VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPB mid B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPC mid C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XNA Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNB Y B stack VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNC stack C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends aoi21
