* supply bench: current drawn from VDD and VDD to VSS capacitance of ek_tap_1
Vtap VDD_TAP 0 dc {vdd} ac 1
Xtap VDD_TAP 0 ek_tap_1

.control
set num_threads=1

* DC CURRENT FROM VDD
op
let ek_tap_1_leak_pa = 0 - i(vtap) * 1e12
print ek_tap_1_leak_pa

* VDD TO VSS CAPACITANCE
* A 1 V AC source on VDD draws I = j 2 pi f C, so C is the imaginary part over 2 pi f.
ac lin 1 1meg 1meg
let ek_tap_1_decap_ff = imag(0 - i(vtap)) / (2 * pi * 1e6) * 1e15
print ek_tap_1_decap_ff
.endc
.end
