* ac: transconductance, output conductance and input capacitance of the degenerated form
* The inputs sit at vcm with the differential signal split between them, and
* the output is held at vcm through a 0 V source whose current is the output
* current. A second copy of each cell, inputs at vcm, takes the signal on its
* output for the output conductance, and a third takes the signal on one input
* alone for its input capacitance. Each bias is an ideal PTAT current.

* vcm and the currents (ib_gm1l, ib_gm1h and ib_gm2h) are read from
* renlet/sizing/bandpass_params.spice, which the configuration includes ahead of
* this deck. gm_servo runs at the low-pass current, gm_servo_h1 and gm_servo_h2
* at the high-pass gm1 and gm2 currents, and the high-pass figures carry the
* suffixes _h1 and _h2.
* Each cell is held against its own gm at tt_27, kept in the lines below
* (88.651 nS, 29.623 nS and 14.668 nS).
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vd d 0 dc 0 ac 1
Ep inp cm d 0 0.5
En inn cm d 0 -0.5

* gm_servo: gm, go, input capacitance
Bs vdd bs i = ib_gm1l * (temper + 273.15) / 300.15
Xs inp inn os bs vdd 0 gm_servo
Vs cm os 0
Bso vdd bso i = ib_gm1l * (temper + 273.15) / 300.15
Xso cm cm oso bso vdd 0 gm_servo
Vso osod oso 0
Vos osod cm dc 0 ac 1
Bsi vdd bsi i = ib_gm1l * (temper + 273.15) / 300.15
Vis is cm dc 0 ac 1
Xsi is cm osi bsi vdd 0 gm_servo
Vsi cm osi 0

* gm_servo_h1: gm, go, input capacitance
Bsh1 vdd bsh1 i = ib_gm1h * (temper + 273.15) / 300.15
Xsh1 inp inn osh1 bsh1 vdd 0 gm_servo_h1
Vsh1 cm osh1 0
Bsh1o vdd bsh1o i = ib_gm1h * (temper + 273.15) / 300.15
Xsh1o cm cm osh1o bsh1o vdd 0 gm_servo_h1
Vsh1o osh1od osh1o 0
Vosh1 osh1od cm dc 0 ac 1
Bsh1i vdd bsh1i i = ib_gm1h * (temper + 273.15) / 300.15
Vish1 ish1 cm dc 0 ac 1
Xsh1i ish1 cm osh1i bsh1i vdd 0 gm_servo_h1
Vsh1i cm osh1i 0

* gm_servo_h2: gm, go, input capacitance
Bsh2 vdd bsh2 i = ib_gm2h * (temper + 273.15) / 300.15
Xsh2 inp inn osh2 bsh2 vdd 0 gm_servo_h2
Vsh2 cm osh2 0
Bsh2o vdd bsh2o i = ib_gm2h * (temper + 273.15) / 300.15
Xsh2o cm cm osh2o bsh2o vdd 0 gm_servo_h2
Vsh2o osh2od osh2o 0
Vosh2 osh2od cm dc 0 ac 1
Bsh2i vdd bsh2i i = ib_gm2h * (temper + 273.15) / 300.15
Vish2 ish2 cm dc 0 ac 1
Xsh2i ish2 cm osh2i bsh2i vdd 0 gm_servo_h2
Vsh2i cm osh2i 0

.control
ac dec 20 10 1meg
* gm may rise again through the triodes' gate capacitance before it has
* fallen 3 dB, and the bandwidth then reads 0
let gms = abs(i(vs)[0])
let gmsf = abs(i(vs))
let f3s = 0
meas ac f3s when gmsf=0.7071*gms
let value = f3s / 1000
echo "bandwidth_khz = $&value"
let value = abs(imag(i(vis))) / (2 * pi * frequency)
let value = value[40] * 1e12
echo "cin_pf = $&value"
let value = gms * 1e9
echo "gm_ns = $&value"
let value = 100 * (gms / 88.651e-9 - 1)
echo "gm_err_pct = $&value"
let value = gms / abs(i(vso)[0])
echo "gm_over_go = $&value"
let gmsh1 = abs(i(vsh1)[0])
let gmsh1f = abs(i(vsh1))
let f3sh1 = 0
meas ac f3sh1 when gmsh1f=0.7071*gmsh1
let value = f3sh1 / 1000
echo "bandwidth_khz_h1 = $&value"
let value = abs(imag(i(vish1))) / (2 * pi * frequency)
let value = value[40] * 1e12
echo "cin_pf_h1 = $&value"
let value = gmsh1 * 1e9
echo "gm_ns_h1 = $&value"
let value = 100 * (gmsh1 / 29.623e-9 - 1)
echo "gm_err_pct_h1 = $&value"
let value = gmsh1 / abs(i(vsh1o)[0])
echo "gm_over_go_h1 = $&value"
let gmsh2 = abs(i(vsh2)[0])
let gmsh2f = abs(i(vsh2))
let f3sh2 = 0
meas ac f3sh2 when gmsh2f=0.7071*gmsh2
let value = f3sh2 / 1000
echo "bandwidth_khz_h2 = $&value"
let value = abs(imag(i(vish2))) / (2 * pi * frequency)
let value = value[40] * 1e12
echo "cin_pf_h2 = $&value"
let value = gmsh2 * 1e9
echo "gm_ns_h2 = $&value"
let value = 100 * (gmsh2 / 14.668e-9 - 1)
echo "gm_err_pct_h2 = $&value"
let value = gmsh2 / abs(i(vsh2o)[0])
echo "gm_over_go_h2 = $&value"
.endc
.end
