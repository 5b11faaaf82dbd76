* mirror: ratio error of each gallery mirror at its design current
* The input takes its design current, and a unity VCVS holds the output at
* the input's voltage through a 0 V ammeter, so only the units' ratio shows.

Vdd vdd 0 {vdd}

* nfet mirror 1:4 at 100 nA
Iin1 vdd in1 100n
X1 in1 out1 0 nfet_mirror_1to4_w2_l2
Ehold1 hold1 0 in1 0 1
Vout1 hold1 out1 0

* pfet mirror 2:3 at 1 uA
Iin2 in2 0 1u
X2 in2 out2 vdd pfet_mirror_2to3_w2_l2
Ehold2 hold2 0 in2 0 1
Vout2 out2 hold2 0

.control
op
let err1 = 100 * (i(vout1) / (4 * 100n) - 1)
let err2 = 100 * (i(vout2) / (1.5 * 1u) - 1)
let vin1 = v(in1)
let vin2 = v(vdd) - v(in2)
echo "cell nfet_mirror_1to4_w2_l2 input 100 nA, vgs $&vin1 V"
echo "ratio_err_pct = $&err1"
echo "cell pfet_mirror_2to3_w2_l2 input 1 uA, vsg $&vin2 V"
echo "ratio_err_pct = $&err2"
.endc
.end
