* ek_strip_1 with a line that ngspice cannot read
.subckt ek_strip_1 VDD VSS
Cw0 VDD VSS 2.2159e-16
Qbroken VDD
.ends ek_strip_1
