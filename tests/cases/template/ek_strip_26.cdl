* ek_strip_26: strip-only template test cell, 26 sites, no devices
.SUBCKT ek_strip_26 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
