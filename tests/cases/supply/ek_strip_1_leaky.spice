* ek_strip_1 as extracted by Magic, with 1 Mohm added from VDD to VSS
.subckt ek_strip_1 VDD VSS
Cw0 VDD VSS 2.2159e-16
Rleak VDD VSS 1meg
.ends ek_strip_1
