* noise: output current noise of each transconductor against a resistor
* The output is held at vcm, and a noiseless 1 Ohm transresistance turns the
* output current into the voltage that .noise integrates from 100 Hz to 2 kHz.
* The excess is that noise power over 4 k T gm of a resistor of the same gm.
* The chosen cell runs at the low-pass current and at the high-pass gm1 and
* gm2 currents.

* vcm and the chosen cell's currents (ib_gm1l, ib_gm1h and ib_gm2h) are read from
* renlet/sizing/bandpass_params.spice, which the configuration includes ahead of
* this deck. The other forms' currents are set here.
.param ib_split=1.442n ib_stacked=3.46n
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vd d 0 dc 0 ac 1
Ep inp cm d 0 0.5
En inn cm d 0 -0.5

* chosen cell
B1 vdd b1 i = ib_gm1l * (temper + 273.15) / 300.15
X1 inp inn o1 b1 vdd 0 gm_triplet
V1 cm o1 0
H1 n1 0 V1 1
Bh1 vdd bh1 i = ib_gm1h * (temper + 273.15) / 300.15
Xh1 inp inn oh1 bh1 vdd 0 gm_triplet
Vh1 cm oh1 0
Hh1 nh1 0 Vh1 1
Bh2 vdd bh2 i = ib_gm2h * (temper + 273.15) / 300.15
Xh2 inp inn oh2 bh2 vdd 0 gm_triplet
Vh2 cm oh2 0
Hh2 nh2 0 Vh2 1

* split-tail and stacked forms at the same supply current
B3 vdd b3 i = ib_split * (temper + 273.15) / 300.15
X3 inp inn o3 b3 vdd 0 gm_split
V3 cm o3 0
H3 n3 0 V3 1
B5 vdd b5 i = ib_stacked * (temper + 273.15) / 300.15
X5 inp inn o5 b5 vdd 0 gm_stacked
V5 cm o5 0
H5 n5 0 V5 1

* absolute temperature as a node voltage, for 4 k T
Btk tk 0 v = temper + 273.15

.control
op
let kt4 = 4 * 1.380649e-23 * v(tk)
let band = 2000 - 100
ac lin 1 10 10
let gm1 = abs(i(v1))
let gm3 = abs(i(v3))
let gm5 = abs(i(v5))
let gmh1 = abs(i(vh1))
let gmh2 = abs(i(vh2))
noise v(n1) vd lin 400 100 2000
setplot noise2
let noise_excess = onoise_total ^ 2 / (op1.kt4 * ac1.gm1 * op1.band)
echo "noise_excess = $&noise_excess"
noise v(n3) vd lin 400 100 2000
setplot noise4
let value = onoise_total ^ 2 / (op1.kt4 * ac1.gm3 * op1.band)
echo "split_noise_excess = $&value"
noise v(n5) vd lin 400 100 2000
setplot noise6
let value = onoise_total ^ 2 / (op1.kt4 * ac1.gm5 * op1.band)
echo "stacked_noise_excess = $&value"
noise v(nh1) vd lin 400 100 2000
setplot noise8
let value = onoise_total ^ 2 / (op1.kt4 * ac1.gmh1 * op1.band)
echo "noise_excess_h1 = $&value"
noise v(nh2) vd lin 400 100 2000
setplot noise10
let value = onoise_total ^ 2 / (op1.kt4 * ac1.gmh2 * op1.band)
echo "noise_excess_h2 = $&value"
.endc
.end
