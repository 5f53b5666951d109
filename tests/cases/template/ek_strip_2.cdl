* ek_strip_2: strip-only template test cell, 2 sites, no devices
.SUBCKT ek_strip_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
