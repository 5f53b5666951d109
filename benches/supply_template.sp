* supply bench: current drawn from VDD and VDD to VSS capacitance of the template's strip cells
Vstrip1 VDD_1 0 dc {vdd} ac 1
Vstrip2 VDD_2 0 dc {vdd} ac 1
Vstrip16 VDD_16 0 dc {vdd} ac 1
Vstrip25 VDD_25 0 dc {vdd} ac 1
Vstrip26 VDD_26 0 dc {vdd} ac 1
Vstrip48 VDD_48 0 dc {vdd} ac 1
Xstrip1 VDD_1 0 ek_strip_1
Xstrip2 VDD_2 0 ek_strip_2
Xstrip16 VDD_16 0 ek_strip_16
Xstrip25 VDD_25 0 ek_strip_25
Xstrip26 VDD_26 0 ek_strip_26
Xstrip48 VDD_48 0 ek_strip_48

.control
set num_threads=1

* DC CURRENT FROM VDD
op
let ek_strip_1_leak_pa = 0 - i(vstrip1) * 1e12
let ek_strip_2_leak_pa = 0 - i(vstrip2) * 1e12
let ek_strip_16_leak_pa = 0 - i(vstrip16) * 1e12
let ek_strip_25_leak_pa = 0 - i(vstrip25) * 1e12
let ek_strip_26_leak_pa = 0 - i(vstrip26) * 1e12
let ek_strip_48_leak_pa = 0 - i(vstrip48) * 1e12
print ek_strip_1_leak_pa ek_strip_2_leak_pa ek_strip_16_leak_pa ek_strip_25_leak_pa ek_strip_26_leak_pa ek_strip_48_leak_pa

* VDD TO VSS CAPACITANCE
* A 1 V AC source on VDD draws I = j 2 pi f C, so C is the imaginary part over 2 pi f.
ac lin 1 1meg 1meg
let ek_strip_1_decap_ff = imag(0 - i(vstrip1)) / (2 * pi * 1e6) * 1e15
let ek_strip_2_decap_ff = imag(0 - i(vstrip2)) / (2 * pi * 1e6) * 1e15
let ek_strip_16_decap_ff = imag(0 - i(vstrip16)) / (2 * pi * 1e6) * 1e15
let ek_strip_25_decap_ff = imag(0 - i(vstrip25)) / (2 * pi * 1e6) * 1e15
let ek_strip_26_decap_ff = imag(0 - i(vstrip26)) / (2 * pi * 1e6) * 1e15
let ek_strip_48_decap_ff = imag(0 - i(vstrip48)) / (2 * pi * 1e6) * 1e15
print ek_strip_1_decap_ff ek_strip_2_decap_ff ek_strip_16_decap_ff ek_strip_25_decap_ff ek_strip_26_decap_ff ek_strip_48_decap_ff
.endc
.end
