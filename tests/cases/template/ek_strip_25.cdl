* ek_strip_25: strip-only template test cell, 25 sites, no devices
.SUBCKT ek_strip_25 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
