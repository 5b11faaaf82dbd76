* noise: output current noise of the degenerated form against a resistor
* The output is held at vcm, and a noiseless 1 Ohm transresistance turns the
* output current into the voltage that .noise integrates from 100 Hz to 2 kHz.
* The excess is that noise power over 4 k T gm of a resistor of the same gm.

* vcm and the currents (ib_gm1l, ib_gm1h and ib_gm2h) are read from
* renlet/sizing/bandpass_params.spice, which the configuration includes ahead of
* this deck. gm_servo runs at the low-pass current, gm_servo_h1 and gm_servo_h2
* at the high-pass gm1 and gm2 currents, and the high-pass figures carry the
* suffixes _h1 and _h2.
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vd d 0 dc 0 ac 1
Ep inp cm d 0 0.5
En inn cm d 0 -0.5

Bs vdd bs i = ib_gm1l * (temper + 273.15) / 300.15
Xs inp inn os bs vdd 0 gm_servo
Vs cm os 0
Hs ns 0 Vs 1
Bsh1 vdd bsh1 i = ib_gm1h * (temper + 273.15) / 300.15
Xsh1 inp inn osh1 bsh1 vdd 0 gm_servo_h1
Vsh1 cm osh1 0
Hsh1 nsh1 0 Vsh1 1
Bsh2 vdd bsh2 i = ib_gm2h * (temper + 273.15) / 300.15
Xsh2 inp inn osh2 bsh2 vdd 0 gm_servo_h2
Vsh2 cm osh2 0
Hsh2 nsh2 0 Vsh2 1

* absolute temperature as a node voltage, for 4 k T
Btk tk 0 v = temper + 273.15

.control
op
let kt4 = 4 * 1.380649e-23 * v(tk)
let band = 2000 - 100
ac lin 1 10 10
let gms = abs(i(vs))
let gmsh1 = abs(i(vsh1))
let gmsh2 = abs(i(vsh2))
noise v(ns) vd lin 400 100 2000
setplot noise2
let value = onoise_total ^ 2 / (op1.kt4 * ac1.gms * op1.band)
echo "noise_excess = $&value"
noise v(nsh1) vd lin 400 100 2000
setplot noise4
let value = onoise_total ^ 2 / (op1.kt4 * ac1.gmsh1 * op1.band)
echo "noise_excess_h1 = $&value"
noise v(nsh2) vd lin 400 100 2000
setplot noise6
let value = onoise_total ^ 2 / (op1.kt4 * ac1.gmsh2 * op1.band)
echo "noise_excess_h2 = $&value"
.endc
.end
