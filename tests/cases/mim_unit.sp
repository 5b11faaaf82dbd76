* MIM unit capacitor: one 10 um x 10 um sky130_fd_pr__cap_mim_m3_1 driven by a 1 V AC source at 1 kHz

VTOP top 0 dc 0 ac 1
XC top 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10

.control
* Read the capacitance from the source current
ac lin 1 1k 1k
let capacitance = mag(i(vtop))/(2*pi*real(frequency))
echo "capacitance = $&capacitance"
.endc
