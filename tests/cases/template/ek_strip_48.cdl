* ek_strip_48: strip-only template test cell, 48 sites, no devices
.SUBCKT ek_strip_48 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
