* pair: input offset of each gallery pair with ideal matched loads
* An ideal tail current and two equal drain voltages leave only the layout's
* own asymmetry. The differential input is swept, and the offset is the input
* at which the two drain currents cross.

Vdd vdd 0 {vdd}
Vd d 0 0
Vcm cm 0 0.9
Ep inp cm d 0 0.5
En inn cm d 0 -0.5

* nfet pair, 1 uA tail, drains at 1.2 V
X1 inp inn dp1 dn1 tail1 0 nfet_pair_4_w2_l1
Itail1 tail1 0 1u
Vp1 dp1 0 1.2
Vn1 dn1 0 1.2

* pfet pair, 1 uA tail, drains at 0.5 V
X2 inp inn dp2 dn2 tail2 vdd pfet_pair_4_w2_l1_r2
Itail2 vdd tail2 1u
Vp2 dp2 0 0.5
Vn2 dn2 0 0.5

.control
dc Vd -2m 2m 4u
let delta1 = i(vp1) - i(vn1)
let delta2 = i(vp2) - i(vn2)
meas dc vos1 when delta1=0
meas dc vos2 when delta2=0
let offset1 = vos1 * 1e6
let offset2 = vos2 * 1e6
echo "cell nfet_pair_4_w2_l1 tail 1 uA at vcm 0.9 V"
echo "offset_uv = $&offset1"
echo "cell pfet_pair_4_w2_l1_r2 tail 1 uA at vcm 0.9 V"
echo "offset_uv = $&offset2"
.endc
.end
