* ek_strip_1: strip-only template test cell, 1 sites, no devices
.SUBCKT ek_strip_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
