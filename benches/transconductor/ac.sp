* ac: transconductance and output conductance of each transconductor
* The inputs sit at vcm with the differential signal split between them, and
* the output is held at vcm through a 0 V source whose current is the output
* current. A second copy of each cell, inputs at vcm, takes the signal on its
* output for the output conductance, and a third takes the signal on one input
* alone for its input capacitance. Each bias is an ideal PTAT current.

.param vcm=0.87 ib_triplet=4.717n ib_split=1.442n ib_stacked=3.46n
* The other forms are held against their own values at tt_27 in this bench
* (55.944 nS and 62.634 nS), which are kept in the lines below.
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vd d 0 dc 0 ac 1
Ep inp cm d 0 0.5
En inn cm d 0 -0.5

* chosen cell: gm, then go
B1 vdd b1 i = ib_triplet * (temper + 273.15) / 300.15
X1 inp inn o1 b1 vdd 0 gm_triplet
V1 cm o1 0
B2 vdd b2 i = ib_triplet * (temper + 273.15) / 300.15
X2 cm cm o2 b2 vdd 0 gm_triplet
V2 o2d o2 0
Vo2 o2d cm dc 0 ac 1

* input capacitance of the chosen cell
B7 vdd b7 i = ib_triplet * (temper + 273.15) / 300.15
Vi7 i7 cm dc 0 ac 1
X7 i7 cm o7 b7 vdd 0 gm_triplet
V7 cm o7 0

* split-tail form at the same supply current
B3 vdd b3 i = ib_split * (temper + 273.15) / 300.15
X3 inp inn o3 b3 vdd 0 gm_split
V3 cm o3 0
B4 vdd b4 i = ib_split * (temper + 273.15) / 300.15
X4 cm cm o4 b4 vdd 0 gm_split
V4 o4d o4 0
Vo4 o4d cm dc 0 ac 1

* stacked form at the same supply current
B5 vdd b5 i = ib_stacked * (temper + 273.15) / 300.15
X5 inp inn o5 b5 vdd 0 gm_stacked
V5 cm o5 0
B6 vdd b6 i = ib_stacked * (temper + 273.15) / 300.15
X6 cm cm o6 b6 vdd 0 gm_stacked
V6 o6d o6 0
Vo6 o6d cm dc 0 ac 1

.control
ac dec 20 10 1meg
let gm1 = abs(i(v1)[0])
let go1 = abs(i(v2)[0])
let gm3 = abs(i(v3)[0])
let go3 = abs(i(v4)[0])
let gm5 = abs(i(v5)[0])
let go5 = abs(i(v6)[0])
let gmf = abs(i(v1))
meas ac f3 when gmf=0.7071*gm1
let bandwidth_khz = f3 / 1000
echo "bandwidth_khz = $&bandwidth_khz"
let cin = abs(imag(i(vi7))) / (2 * pi * frequency)
let cin_pf = cin[40] * 1e12
echo "cin_pf = $&cin_pf"
let target = 82.17e-9
let gm_ns = gm1 * 1e9
let gm_err_pct = 100 * (gm1 / target - 1)
let gm_over_go = gm1 / go1
echo "gm_ns = $&gm_ns"
echo "gm_err_pct = $&gm_err_pct"
echo "gm_over_go = $&gm_over_go"
let value = gm3 * 1e9
echo "split_gm_ns = $&value"
let value = 100 * (gm3 / 55.944e-9 - 1)
echo "split_gm_err_pct = $&value"
let value = gm3 / go3
echo "split_gm_over_go = $&value"
let value = gm5 * 1e9
echo "stacked_gm_ns = $&value"
let value = 100 * (gm5 / 62.634e-9 - 1)
echo "stacked_gm_err_pct = $&value"
let value = gm5 / go5
echo "stacked_gm_over_go = $&value"
.endc
.end
