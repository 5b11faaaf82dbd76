* lin: linear range of each transconductor against a plain pair
* The differential input is swept with the output held at vcm, and the linear
* range is the least input, either side of zero, at which the incremental gm
* has fallen 10 % from its value at zero. The plain pair has the chosen cell's
* input unit, two a side, on an ideal tail equal to the cell's total tail at
* the low-pass current. The chosen cell also runs at the high-pass gm1 and gm2
* currents.

* vcm and the chosen cell's currents (ib_gm1l, ib_gm1h and ib_gm2h) are read from
* renlet/sizing/bandpass_params.spice, which the configuration includes ahead of
* this deck. The other forms' currents are set here.
.param ib_split=1.442n ib_stacked=3.46n
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vd d 0 0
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

* plain pair, tail 8/3 of the chosen cell's bias
XP1 p1 inp tp 0 sky130_fd_pr__nfet_01v8 W=2 L=8 mult=2 m=2
XP2 p2 inn tp 0 sky130_fd_pr__nfet_01v8 W=2 L=8 mult=2 m=2
Bt tp 0 i = 8 / 3 * ib_gm1l * (temper + 273.15) / 300.15
Vp1 vdd p1 0
Vp2 vdd p2 0

* split-tail and stacked forms at the same supply current
B3 vdd b3 i = ib_split * (temper + 273.15) / 300.15
X3 inp inn o3 b3 vdd 0 gm_split
V3 cm o3 0
B5 vdd b5 i = ib_stacked * (temper + 273.15) / 300.15
X5 inp inn o5 b5 vdd 0 gm_stacked
V5 cm o5 0

.control
dc Vd -0.4 0.4 1m
let zero = 400
let g1 = deriv(i(v1))
let n1 = g1 / g1[zero]
meas dc up1 when n1=0.9 fall=1 from=0
meas dc down1 when n1=0.9 rise=last to=0
let gh1 = deriv(i(vh1))
let nh1 = gh1 / gh1[zero]
meas dc uph1 when nh1=0.9 fall=1 from=0
meas dc downh1 when nh1=0.9 rise=last to=0
let gh2 = deriv(i(vh2))
let nh2 = gh2 / gh2[zero]
meas dc uph2 when nh2=0.9 fall=1 from=0
meas dc downh2 when nh2=0.9 rise=last to=0
let gp = deriv(i(vp1) - i(vp2))
let np = gp / gp[zero]
meas dc upp when np=0.9 fall=1 from=0
meas dc downp when np=0.9 rise=last to=0
* The other forms may never reach 10 % where their sources run out of room, and
* then their ranges read 0
let up3 = 0
let down3 = 0
let up5 = 0
let down5 = 0
let g3 = deriv(i(v3))
let n3 = g3 / g3[zero]
meas dc up3 when n3=0.9 fall=1 from=0
meas dc down3 when n3=0.9 rise=last to=0
let g5 = deriv(i(v5))
let n5 = g5 / g5[zero]
meas dc up5 when n5=0.9 fall=1 from=0
meas dc down5 when n5=0.9 rise=last to=0

let lr = (up1 - down1 - abs(up1 + down1)) / 2
let plain = (upp - downp - abs(upp + downp)) / 2
let linear_range_mv = lr * 1000
let plain_range_mv = plain * 1000
let range_ratio = lr / plain
echo "linear_range_mv = $&linear_range_mv"
echo "plain_range_mv = $&plain_range_mv"
echo "range_ratio = $&range_ratio"
let value = (uph1 - downh1 - abs(uph1 + downh1)) / 2 * 1000
echo "linear_range_mv_h1 = $&value"
let value = (uph2 - downh2 - abs(uph2 + downh2)) / 2 * 1000
echo "linear_range_mv_h2 = $&value"
let value = (up3 - down3 - abs(up3 + down3)) / 2 * 1000
echo "split_linear_range_mv = $&value"
let value = (up5 - down5 - abs(up5 + down5)) / 2 * 1000
echo "stacked_linear_range_mv = $&value"
.endc
.end
