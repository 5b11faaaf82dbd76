* op: headroom and supply current of the degenerated form
* Each input is set to vcm plus or minus the peak of the largest node swing
* (170 mV), one case for each combination, with the output at vcm, and the
* least drain-source voltage of every device that must stay saturated is kept.
* A self-cascode counts as one device from its drain to its source. The supply
* current is taken with everything at vcm, bias included, from a 0 V source on
* each cell's vdd.

* vcm and the currents (ib_gm1l, ib_gm1h and ib_gm2h) are read from
* renlet/sizing/bandpass_params.spice, which the configuration includes ahead of
* this deck. gm_servo runs at the low-pass current, gm_servo_h1 and gm_servo_h2
* at the high-pass gm1 and gm2 currents, and the high-pass figures carry the
* suffixes _h1 and _h2.
.param peak=0.170
Vdd vdd 0 {vdd}

.subckt case vdd params: p=0 n=0 o=0
Vp inp 0 {vcm + p * peak}
Vn inn 0 {vcm + n * peak}
Vo out 0 {vcm + o * peak}
Vs1 vdd1 vdd 0
B1 vdd1 b1 i = ib_gm1l * (temper + 273.15) / 300.15
X1 inp inn out b1 vdd1 0 gm_servo
Vs2 vdd2 vdd 0
B2 vdd2 b2 i = ib_gm1h * (temper + 273.15) / 300.15
X2 inp inn out b2 vdd2 0 gm_servo_h1
Vs3 vdd3 vdd 0
B3 vdd3 b3 i = ib_gm2h * (temper + 273.15) / 300.15
X3 inp inn out b3 vdd3 0 gm_servo_h2
.ends case

Xc0 vdd case p=0 n=0 o=0
Xc1 vdd case p=-1 n=-1 o=0
Xc2 vdd case p=-1 n=1 o=0
Xc3 vdd case p=1 n=-1 o=0
Xc4 vdd case p=1 n=1 o=0

.control
op
let value = -i(v.xc0.vs1) * 1e9
echo "idd_na = $&value"
let value = -i(v.xc0.vs2) * 1e9
echo "idd_na_h1 = $&value"
let value = -i(v.xc0.vs3) * 1e9
echo "idd_na_h2 = $&value"

* Keep each device's least drain-source voltage over the cases, for each cell
foreach x 1 2 3
  let least = vector(13) * 0 + 10
  foreach c 1 2 3 4
    let t = vector(13)
    let t[0] = v(xc{$c}.x{$x}.d1) - v(xc{$c}.x{$x}.s1)
    let t[1] = v(xc{$c}.out) - v(xc{$c}.x{$x}.s2)
    let t[2] = v(xc{$c}.x{$x}.s1)
    let t[3] = v(xc{$c}.x{$x}.s2)
    let t[4] = v(xc{$c}.x{$x}.p) - v(xc{$c}.x{$x}.mid)
    let t[5] = v(xc{$c}.x{$x}.g) - v(xc{$c}.x{$x}.b)
    let t[6] = v(xc{$c}.x{$x}.pd)
    let t[7] = v(vdd) - v(xc{$c}.x{$x}.pd)
    let t[8] = v(vdd) - v(xc{$c}.x{$x}.p)
    let t[9] = v(vdd) - v(xc{$c}.x{$x}.g)
    let t[10] = v(xc{$c}.b{$x})
    let t[11] = v(vdd) - v(xc{$c}.x{$x}.d1)
    let t[12] = v(vdd) - v(xc{$c}.out)
    let least = (t + least - abs(t - least)) / 2
  end
  let least{$x} = least
end

* Report every device, then the least of all
let k = 0
foreach name input1 input2 tail1 tail2 servo_a servo_b copy source_d source_a source_b reference load1 load2
  let value = least1[k] * 1000
  echo "device $name least vds $&value mV"
  let value = least2[k] * 1000
  echo "device_h1 $name least vds $&value mV"
  let value = least3[k] * 1000
  echo "device_h2 $name least vds $&value mV"
  let k = k + 1
end
let value = vecmin(least1) * 1000
echo "headroom_mv = $&value"
let value = vecmin(least2) * 1000
echo "headroom_mv_h1 = $&value"
let value = vecmin(least3) * 1000
echo "headroom_mv_h2 = $&value"
.endc
.end
