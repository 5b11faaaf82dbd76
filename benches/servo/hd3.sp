* hd3: third harmonic of the degenerated form's output current
* The differential input is a 200 Hz sine of 104.6 mV peak with the output
* held at vcm. After four settling periods, one whole period is projected onto
* the first and third harmonics.

* vcm and the currents (ib_gm1l, ib_gm1h and ib_gm2h) are read from
* renlet/sizing/bandpass_params.spice, which the configuration includes ahead of
* this deck. gm_servo runs at the low-pass current, gm_servo_h1 and gm_servo_h2
* at the high-pass gm1 and gm2 currents, and the high-pass figures carry the
* suffixes _h1 and _h2.
.param peak=0.1046 freq=200
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vd d 0 sin(0 {peak} {freq})
Ep inp cm d 0 0.5
En inn cm d 0 -0.5

Bs vdd bs i = ib_gm1l * (temper + 273.15) / 300.15
Xs inp inn os bs vdd 0 gm_servo
Vs cm os 0
Bsh1 vdd bsh1 i = ib_gm1h * (temper + 273.15) / 300.15
Xsh1 inp inn osh1 bsh1 vdd 0 gm_servo_h1
Vsh1 cm osh1 0
Bsh2 vdd bsh2 i = ib_gm2h * (temper + 273.15) / 300.15
Xsh2 inp inn osh2 bsh2 vdd 0 gm_servo_h2
Vsh2 cm osh2 0

.control
tran 10u 25m 20m
linearize i(vs) i(vsh1) i(vsh2)
let w = 2 * pi * 200
let s1 = sin(w * time)
let c1 = cos(w * time)
let s3 = sin(3 * w * time)
let c3 = cos(3 * w * time)
let x = i(vs)
let value = 20 * log10(sqrt(mean(x * s3) ^ 2 + mean(x * c3) ^ 2) / sqrt(mean(x * s1) ^ 2 + mean(x * c1) ^ 2))
echo "hd3_db = $&value"
let x = i(vsh1)
let value = 20 * log10(sqrt(mean(x * s3) ^ 2 + mean(x * c3) ^ 2) / sqrt(mean(x * s1) ^ 2 + mean(x * c1) ^ 2))
echo "hd3_db_h1 = $&value"
let x = i(vsh2)
let value = 20 * log10(sqrt(mean(x * s3) ^ 2 + mean(x * c3) ^ 2) / sqrt(mean(x * s1) ^ 2 + mean(x * c1) ^ 2))
echo "hd3_db_h2 = $&value"
.endc
.end
