* hd3: third harmonic of each transconductor's output current
* The differential input is a 200 Hz sine of 104.6 mV peak, the swing that the
* high-pass's grounded transconductor sees at 200 mVpp out, with the output held
* at vcm. After four settling periods, one whole period is projected onto the
* first and third harmonics. The chosen cell runs at the low-pass current and
* at the high-pass gm1 and gm2 currents.

* vcm and the chosen cell's currents (ib_gm1l, ib_gm1h and ib_gm2h) are read from
* renlet/sizing/bandpass_params.spice, which the configuration includes ahead of
* this deck. The other forms' currents are set here.
.param peak=0.1046 freq=200 ib_split=1.442n ib_stacked=3.46n
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vd d 0 sin(0 {peak} {freq})
Ep inp cm d 0 0.5
En inn cm d 0 -0.5

* chosen cell
B1 vdd b1 i = ib_gm1l * (temper + 273.15) / 300.15
X1 inp inn o1 b1 vdd 0 gm_triplet
V1 cm o1 0
Bh1 vdd bh1 i = ib_gm1h * (temper + 273.15) / 300.15
Xh1 inp inn oh1 bh1 vdd 0 gm_triplet
Vh1 cm oh1 0
Bh2 vdd bh2 i = ib_gm2h * (temper + 273.15) / 300.15
Xh2 inp inn oh2 bh2 vdd 0 gm_triplet
Vh2 cm oh2 0

* split-tail and stacked forms at the same supply current
B3 vdd b3 i = ib_split * (temper + 273.15) / 300.15
X3 inp inn o3 b3 vdd 0 gm_split
V3 cm o3 0
B5 vdd b5 i = ib_stacked * (temper + 273.15) / 300.15
X5 inp inn o5 b5 vdd 0 gm_stacked
V5 cm o5 0

.control
tran 10u 25m 20m
linearize i(v1) i(vh1) i(vh2) i(v3) i(v5)
let w = 2 * pi * 200
let s1 = sin(w * time)
let c1 = cos(w * time)
let s3 = sin(3 * w * time)
let c3 = cos(3 * w * time)
let x = i(v1)
let h1 = sqrt(mean(x * s1) ^ 2 + mean(x * c1) ^ 2)
let h3 = sqrt(mean(x * s3) ^ 2 + mean(x * c3) ^ 2)
let hd3_db = 20 * log10(h3 / h1)
echo "hd3_db = $&hd3_db"
let x = i(vh1)
let value = 20 * log10(sqrt(mean(x * s3) ^ 2 + mean(x * c3) ^ 2) / sqrt(mean(x * s1) ^ 2 + mean(x * c1) ^ 2))
echo "hd3_db_h1 = $&value"
let x = i(vh2)
let value = 20 * log10(sqrt(mean(x * s3) ^ 2 + mean(x * c3) ^ 2) / sqrt(mean(x * s1) ^ 2 + mean(x * c1) ^ 2))
echo "hd3_db_h2 = $&value"
let x = i(v3)
let value = 20 * log10(sqrt(mean(x * s3) ^ 2 + mean(x * c3) ^ 2) / sqrt(mean(x * s1) ^ 2 + mean(x * c1) ^ 2))
echo "split_hd3_db = $&value"
let x = i(v5)
let value = 20 * log10(sqrt(mean(x * s3) ^ 2 + mean(x * c3) ^ 2) / sqrt(mean(x * s1) ^ 2 + mean(x * c1) ^ 2))
echo "stacked_hd3_db = $&value"
.endc
.end
