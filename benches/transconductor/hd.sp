* hd: second and third harmonics of each transconductor wired as in the band-pass
* The cell's inp sits at vcm and its inn and out share one node driven with a
* sine of 104.6 mV peak about vcm, as the high-pass gm2 cell sits in the filter,
* so the inputs swing in common mode as well as differentially. The output
* current is read through a 0 V source. The sine runs at 490 Hz and then at
* 1.2 kHz, each for four settling periods and one whole period that is
* projected onto the first three harmonics. The last grid point starts the
* next period, so the sums leave it out. The chosen cell runs at the low-pass
* current and at the high-pass gm1 and gm2 currents.

* vcm and the cell's currents (ib_gm1l, ib_gm1h and ib_gm2h) are read from
* renlet/sizing/bandpass_params.spice, which the configuration includes ahead of
* this deck.
.param peak=0.1046 freq=490
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vd d 0 sin(0 {peak} {freq})
Ed drive cm d 0 1

* chosen cell at its three currents
B1 vdd b1 i = ib_gm1l * (temper + 273.15) / 300.15
X1 cm drive o1 b1 vdd 0 gm_triplet
V1 drive o1 0
Bh1 vdd bh1 i = ib_gm1h * (temper + 273.15) / 300.15
Xh1 cm drive oh1 bh1 vdd 0 gm_triplet
Vh1 drive oh1 0
Bh2 vdd bh2 i = ib_gm2h * (temper + 273.15) / 300.15
Xh2 cm drive oh2 bh2 vdd 0 gm_triplet
Vh2 drive oh2 0

.control
* 490 Hz
alterparam freq = 490
reset
tran 7.971939e-06 1.020408e-02 8.163265e-03 7.971939e-06
linearize i(v1) i(vh1) i(vh2)
let w = 2 * pi * 490
let last = length(time) - 2
let t = time[0, last]
let x = i(v1)[0, last]
let h1 = sqrt(mean(x * sin(w * t)) ^ 2 + mean(x * cos(w * t)) ^ 2)
let value = 20 * log10(sqrt(mean(x * sin(2 * w * t)) ^ 2 + mean(x * cos(2 * w * t)) ^ 2) / h1)
echo "hd2_490_db = $&value"
let value = 20 * log10(sqrt(mean(x * sin(3 * w * t)) ^ 2 + mean(x * cos(3 * w * t)) ^ 2) / h1)
echo "hd3_490_db = $&value"
let x = i(vh1)[0, last]
let h1 = sqrt(mean(x * sin(w * t)) ^ 2 + mean(x * cos(w * t)) ^ 2)
let value = 20 * log10(sqrt(mean(x * sin(2 * w * t)) ^ 2 + mean(x * cos(2 * w * t)) ^ 2) / h1)
echo "hd2_490_db_h1 = $&value"
let value = 20 * log10(sqrt(mean(x * sin(3 * w * t)) ^ 2 + mean(x * cos(3 * w * t)) ^ 2) / h1)
echo "hd3_490_db_h1 = $&value"
let x = i(vh2)[0, last]
let h1 = sqrt(mean(x * sin(w * t)) ^ 2 + mean(x * cos(w * t)) ^ 2)
let value = 20 * log10(sqrt(mean(x * sin(2 * w * t)) ^ 2 + mean(x * cos(2 * w * t)) ^ 2) / h1)
echo "hd2_490_db_h2 = $&value"
let value = 20 * log10(sqrt(mean(x * sin(3 * w * t)) ^ 2 + mean(x * cos(3 * w * t)) ^ 2) / h1)
echo "hd3_490_db_h2 = $&value"
* 1200 Hz
alterparam freq = 1200
reset
tran 3.255208e-06 4.166667e-03 3.333333e-03 3.255208e-06
linearize i(v1) i(vh1) i(vh2)
let w = 2 * pi * 1200
let last = length(time) - 2
let t = time[0, last]
let x = i(v1)[0, last]
let h1 = sqrt(mean(x * sin(w * t)) ^ 2 + mean(x * cos(w * t)) ^ 2)
let value = 20 * log10(sqrt(mean(x * sin(2 * w * t)) ^ 2 + mean(x * cos(2 * w * t)) ^ 2) / h1)
echo "hd2_1k2_db = $&value"
let value = 20 * log10(sqrt(mean(x * sin(3 * w * t)) ^ 2 + mean(x * cos(3 * w * t)) ^ 2) / h1)
echo "hd3_1k2_db = $&value"
let x = i(vh1)[0, last]
let h1 = sqrt(mean(x * sin(w * t)) ^ 2 + mean(x * cos(w * t)) ^ 2)
let value = 20 * log10(sqrt(mean(x * sin(2 * w * t)) ^ 2 + mean(x * cos(2 * w * t)) ^ 2) / h1)
echo "hd2_1k2_db_h1 = $&value"
let value = 20 * log10(sqrt(mean(x * sin(3 * w * t)) ^ 2 + mean(x * cos(3 * w * t)) ^ 2) / h1)
echo "hd3_1k2_db_h1 = $&value"
let x = i(vh2)[0, last]
let h1 = sqrt(mean(x * sin(w * t)) ^ 2 + mean(x * cos(w * t)) ^ 2)
let value = 20 * log10(sqrt(mean(x * sin(2 * w * t)) ^ 2 + mean(x * cos(2 * w * t)) ^ 2) / h1)
echo "hd2_1k2_db_h2 = $&value"
let value = 20 * log10(sqrt(mean(x * sin(3 * w * t)) ^ 2 + mean(x * cos(3 * w * t)) ^ 2) / h1)
echo "hd3_1k2_db_h2 = $&value"
.endc
.end
