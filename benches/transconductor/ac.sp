* ac: transconductance and output conductance of each transconductor
* The inputs sit at vcm with the differential signal split between them, and
* the output is held at vcm through a 0 V source whose current is the output
* current. A second copy of each cell, inputs at vcm, takes the signal on its
* output for the output conductance, and a third takes the signal on one input
* alone for its input capacitance. Each bias is an ideal PTAT current. The
* chosen cell runs at the low-pass current and at the high-pass gm1 and gm2
* currents (h1 and h2).

* vcm and the chosen cell's currents (ib_gm1l, ib_gm1h and ib_gm2h) are read from
* renlet/sizing/bandpass_params.spice, which the configuration includes ahead of
* this deck. The other forms' currents are set here.
.param ib_split=1.442n ib_stacked=3.46n
* Each cell is held against its own gm at tt_27, which is kept in the lines
* below (86.325 nS, 29.037 nS and 14.448 nS for the chosen cell at its three
* currents, 56.292 nS and 44.933 nS for the other forms).
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vd d 0 dc 0 ac 1
Ep inp cm d 0 0.5
En inn cm d 0 -0.5

* chosen cell: gm, then go
B1 vdd b1 i = ib_gm1l * (temper + 273.15) / 300.15
X1 inp inn o1 b1 vdd 0 gm_triplet
V1 cm o1 0
B2 vdd b2 i = ib_gm1l * (temper + 273.15) / 300.15
X2 cm cm o2 b2 vdd 0 gm_triplet
V2 o2d o2 0
Vo2 o2d cm dc 0 ac 1

* input capacitance of the chosen cell
B7 vdd b7 i = ib_gm1l * (temper + 273.15) / 300.15
Vi7 i7 cm dc 0 ac 1
X7 i7 cm o7 b7 vdd 0 gm_triplet
V7 cm o7 0

* chosen cell at the high-pass gm1 current: gm, go, input capacitance
Bh1 vdd bh1 i = ib_gm1h * (temper + 273.15) / 300.15
Xh1 inp inn oh1 bh1 vdd 0 gm_triplet
Vh1 cm oh1 0
Bh1o vdd bh1o i = ib_gm1h * (temper + 273.15) / 300.15
Xh1o cm cm oh1o bh1o vdd 0 gm_triplet
Vh1o oh1od oh1o 0
Voh1 oh1od cm dc 0 ac 1
Bh1i vdd bh1i i = ib_gm1h * (temper + 273.15) / 300.15
Vih1 ih1 cm dc 0 ac 1
Xh1i ih1 cm oh1i bh1i vdd 0 gm_triplet
Vh1i cm oh1i 0

* chosen cell at the high-pass gm2 current: gm, go, input capacitance
Bh2 vdd bh2 i = ib_gm2h * (temper + 273.15) / 300.15
Xh2 inp inn oh2 bh2 vdd 0 gm_triplet
Vh2 cm oh2 0
Bh2o vdd bh2o i = ib_gm2h * (temper + 273.15) / 300.15
Xh2o cm cm oh2o bh2o vdd 0 gm_triplet
Vh2o oh2od oh2o 0
Voh2 oh2od cm dc 0 ac 1
Bh2i vdd bh2i i = ib_gm2h * (temper + 273.15) / 300.15
Vih2 ih2 cm dc 0 ac 1
Xh2i ih2 cm oh2i bh2i vdd 0 gm_triplet
Vh2i cm oh2i 0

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
let target = 86.325e-9
let gm_ns = gm1 * 1e9
let gm_err_pct = 100 * (gm1 / target - 1)
let gm_over_go = gm1 / go1
echo "gm_ns = $&gm_ns"
echo "gm_err_pct = $&gm_err_pct"
echo "gm_over_go = $&gm_over_go"

* high-pass currents, each against its own gm at tt_27
let gmh1 = abs(i(vh1)[0])
let gmh1f = abs(i(vh1))
meas ac f3h1 when gmh1f=0.7071*gmh1
let value = f3h1 / 1000
echo "bandwidth_khz_h1 = $&value"
let value = abs(imag(i(vih1))) / (2 * pi * frequency)
let value = value[40] * 1e12
echo "cin_pf_h1 = $&value"
let value = gmh1 * 1e9
echo "gm_ns_h1 = $&value"
let value = 100 * (gmh1 / 29.037e-9 - 1)
echo "gm_err_pct_h1 = $&value"
let value = gmh1 / abs(i(vh1o)[0])
echo "gm_over_go_h1 = $&value"
let gmh2 = abs(i(vh2)[0])
let gmh2f = abs(i(vh2))
meas ac f3h2 when gmh2f=0.7071*gmh2
let value = f3h2 / 1000
echo "bandwidth_khz_h2 = $&value"
let value = abs(imag(i(vih2))) / (2 * pi * frequency)
let value = value[40] * 1e12
echo "cin_pf_h2 = $&value"
let value = gmh2 * 1e9
echo "gm_ns_h2 = $&value"
let value = 100 * (gmh2 / 14.448e-9 - 1)
echo "gm_err_pct_h2 = $&value"
let value = gmh2 / abs(i(vh2o)[0])
echo "gm_over_go_h2 = $&value"

let value = gm3 * 1e9
echo "split_gm_ns = $&value"
let value = 100 * (gm3 / 56.292e-9 - 1)
echo "split_gm_err_pct = $&value"
let value = gm3 / go3
echo "split_gm_over_go = $&value"
let value = gm5 * 1e9
echo "stacked_gm_ns = $&value"
let value = 100 * (gm5 / 44.933e-9 - 1)
echo "stacked_gm_err_pct = $&value"
let value = gm5 / go5
echo "stacked_gm_over_go = $&value"
.endc
.end
