* op: headroom and supply current of each transconductor
* Each input is set to vcm plus or minus the peak of the largest node swing
* (170 mV), one case for each combination, with the output at vcm, its DC
* level, and the least drain-source voltage of every device that must stay
* saturated is kept. A self-cascode counts as one device from its drain to its
* source. The chosen cell runs at the low-pass current (x1) and at the
* high-pass gm1 and gm2 currents (x4 and x5). The supply current is taken with
* everything at vcm, bias included, from a 0 V source on each cell's vdd.

* vcm and the chosen cell's currents (ib_gm1l, ib_gm1h and ib_gm2h) are read from
* renlet/sizing/bandpass_params.spice, which the configuration includes ahead of
* this deck. The other forms' currents are set here.
.param peak=0.170 ib_split=1.442n ib_stacked=3.46n
Vdd vdd 0 {vdd}

.subckt case vdd params: p=0 n=0 o=0
Vp inp 0 {vcm + p * peak}
Vn inn 0 {vcm + n * peak}
Vo out 0 {vcm + o * peak}
Vs1 vdd1 vdd 0
B1 vdd1 b1 i = ib_gm1l * (temper + 273.15) / 300.15
X1 inp inn out b1 vdd1 0 gm_triplet
Vs2 vdd2 vdd 0
B2 vdd2 b2 i = ib_split * (temper + 273.15) / 300.15
X2 inp inn out b2 vdd2 0 gm_split
Vs3 vdd3 vdd 0
B3 vdd3 b3 i = ib_stacked * (temper + 273.15) / 300.15
X3 inp inn out b3 vdd3 0 gm_stacked
Vs4 vdd4 vdd 0
B4 vdd4 b4 i = ib_gm1h * (temper + 273.15) / 300.15
X4 inp inn out b4 vdd4 0 gm_triplet
Vs5 vdd5 vdd 0
B5 vdd5 b5 i = ib_gm2h * (temper + 273.15) / 300.15
X5 inp inn out b5 vdd5 0 gm_triplet
.ends case

Xc0 vdd case p=0 n=0 o=0
Xc1 vdd case p=-1 n=-1 o=0
Xc2 vdd case p=-1 n=1 o=0
Xc3 vdd case p=1 n=-1 o=0
Xc4 vdd case p=1 n=1 o=0

.control
op
let idd_na = -i(v.xc0.vs1) * 1e9
echo "idd_na = $&idd_na"
let value = -i(v.xc0.vs4) * 1e9
echo "idd_na_h1 = $&value"
let value = -i(v.xc0.vs5) * 1e9
echo "idd_na_h2 = $&value"
let value = -i(v.xc0.vs2) * 1e9
echo "split_idd_na = $&value"
let value = -i(v.xc0.vs3) * 1e9
echo "stacked_idd_na = $&value"

* Keep each device's least drain-source voltage over the cases, for the chosen
* cell at each of its three currents
foreach x 1 4 5
  let least = vector(12) * 0 + 10
  foreach c 1 2 3 4
    let s = vector(12)
    let s[0] = v(xc{$c}.x{$x}.d1) - v(xc{$c}.x{$x}.sa)
    let s[1] = v(xc{$c}.out) - v(xc{$c}.x{$x}.sa)
    let s[2] = v(xc{$c}.x{$x}.d1) - v(xc{$c}.x{$x}.sb)
    let s[3] = v(xc{$c}.out) - v(xc{$c}.x{$x}.sb)
    let s[4] = v(xc{$c}.x{$x}.d1) - v(xc{$c}.x{$x}.sc)
    let s[5] = v(xc{$c}.out) - v(xc{$c}.x{$x}.sc)
    let s[6] = v(xc{$c}.x{$x}.sa)
    let s[7] = v(xc{$c}.x{$x}.sb)
    let s[8] = v(xc{$c}.x{$x}.sc)
    let s[9] = v(xc{$c}.b{$x})
    let s[10] = v(vdd) - v(xc{$c}.x{$x}.d1)
    let s[11] = v(vdd) - v(xc{$c}.out)
    let least = (s + least - abs(s - least)) / 2
  end
  let least{$x} = least
end
let least2 = vector(14) * 0 + 10
let least3 = vector(7) * 0 + 10
foreach c 1 2 3 4
  let t = vector(14)
  let t[0] = v(xc{$c}.x2.d1) - v(xc{$c}.x2.s1)
  let t[1] = v(xc{$c}.out) - v(xc{$c}.x2.s2)
  let t[2] = v(xc{$c}.x2.d3) - v(xc{$c}.x2.s3)
  let t[3] = v(xc{$c}.x2.s1)
  let t[4] = v(xc{$c}.x2.s2)
  let t[5] = v(xc{$c}.x2.s3)
  let t[6] = v(xc{$c}.x2.pd)
  let t[7] = v(xc{$c}.x2.g) - v(xc{$c}.x2.s3)
  let t[8] = v(vdd) - v(xc{$c}.x2.g)
  let t[9] = v(xc{$c}.b2)
  let t[10] = v(vdd) - v(xc{$c}.x2.d1)
  let t[11] = v(vdd) - v(xc{$c}.out)
  let t[12] = v(vdd) - v(xc{$c}.x2.d3)
  let t[13] = v(vdd) - v(xc{$c}.x2.pd)
  let least2 = (t + least2 - abs(t - least2)) / 2
  let u = vector(7)
  let u[0] = v(xc{$c}.x3.d1) - v(xc{$c}.x3.s1)
  let u[1] = v(xc{$c}.out) - v(xc{$c}.x3.s2)
  let u[2] = v(xc{$c}.x3.t)
  let u[3] = v(xc{$c}.b3)
  let u[4] = v(vdd) - v(xc{$c}.x3.d1)
  let u[5] = v(vdd) - v(xc{$c}.out)
  let u[6] = v(xc{$c}.x3.s1) - v(xc{$c}.x3.t)
  let least3 = (u + least3 - abs(u - least3)) / 2
end

* Report every device, then the least of all
let k = 0
foreach name a1 a2 b1 b2 c1 c2 tail_a tail_b tail_c reference load1 load2
  let value = least1[k] * 1000
  echo "device $name least vds $&value mV"
  let value = least4[k] * 1000
  echo "device_h1 $name least vds $&value mV"
  let value = least5[k] * 1000
  echo "device_h2 $name least vds $&value mV"
  let k = k + 1
end
let headroom_mv = vecmin(least1) * 1000
echo "headroom_mv = $&headroom_mv"
let value = vecmin(least4) * 1000
echo "headroom_mv_h1 = $&value"
let value = vecmin(least5) * 1000
echo "headroom_mv_h2 = $&value"
let k = 0
foreach name input1 input2 replica_inputs tail1 tail2 tail3 replica_reference replica replica_source reference load1 load2 replica_load replica_mirror
  let value = least2[k] * 1000
  echo "split device $name least vds $&value mV"
  let k = k + 1
end
let value = vecmin(least2) * 1000
echo "split_headroom_mv = $&value"
let k = 0
foreach name input1 input2 tail reference load1 load2 diode1
  let value = least3[k] * 1000
  echo "stacked device $name least vds $&value mV"
  let k = k + 1
end
let value = vecmin(least3) * 1000
echo "stacked_headroom_mv = $&value"
.endc
.end
