* ek_strip_16: strip-only template test cell, 16 sites, no devices
.SUBCKT ek_strip_16 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
