* lin: linear range of the degenerated form
* The differential input is swept with the output held at vcm, and the linear
* range is the least input, either side of zero, at which the incremental gm
* has fallen 10 % from its value at zero. The sweep runs to +-200 mV in 2 mV
* steps, because every point of the long triode stacks costs Newton iterations.

* vcm and the currents (ib_gm1l, ib_gm1h and ib_gm2h) are read from
* renlet/sizing/bandpass_params.spice, which the configuration includes ahead of
* this deck. gm_servo runs at the low-pass current, gm_servo_h1 and gm_servo_h2
* at the high-pass gm1 and gm2 currents, and the high-pass figures carry the
* suffixes _h1 and _h2.
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vd d 0 0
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
dc Vd -0.2 0.2 2m
let zero = 100
let gs = deriv(i(vs))
let ns = gs / gs[zero]
meas dc ups when ns=0.9 fall=1 from=0
meas dc downs when ns=0.9 rise=last to=0
let value = (ups - downs - abs(ups + downs)) / 2 * 1000
echo "linear_range_mv = $&value"
let gsh1 = deriv(i(vsh1))
let nsh1 = gsh1 / gsh1[zero]
meas dc upsh1 when nsh1=0.9 fall=1 from=0
meas dc downsh1 when nsh1=0.9 rise=last to=0
let value = (upsh1 - downsh1 - abs(upsh1 + downsh1)) / 2 * 1000
echo "linear_range_mv_h1 = $&value"
let gsh2 = deriv(i(vsh2))
let nsh2 = gsh2 / gsh2[zero]
meas dc upsh2 when nsh2=0.9 fall=1 from=0
meas dc downsh2 when nsh2=0.9 rise=last to=0
let value = (upsh2 - downsh2 - abs(upsh2 + downsh2)) / 2 * 1000
echo "linear_range_mv_h2 = $&value"
.endc
.end
