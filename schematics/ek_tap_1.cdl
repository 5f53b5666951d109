* ek_tap_1: one site of solid tie diffusion, no devices
.SUBCKT ek_tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
