* mim: capacitance of each gallery array against the kit's unit
* The top plate of one capacitor takes 1 V AC while every other port sits at
* AC ground through a 0 V source, so the current into its bottom plate is the
* plate-to-plate capacitance alone. A kit unit is measured the same way.

Vdd vdd 0 {vdd}

* kit unit, 10 um by 10 um
Vt0 t0 0 dc 0 ac 1
Vb0 b0 0 0
XC0 t0 b0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1

* one capacitor of 16 units
Vt1 t1 0 dc 0 ac 1
Vb1 b1 0 0
Vd1 d1 0 0
X1 t1 b1 d1 mim_16_w10_l10

* 8:8, capacitor a driven
Vt2 t2 0 dc 0 ac 1
Vb2 b2 0 0
Vu2 u2 0 0
Vc2 c2 0 0
Vd2 d2 0 0
X2 t2 b2 u2 c2 d2 mim_8to8_w10_l10

* 8:8, capacitor b driven
Vt3 t3 0 0
Vb3 b3 0 0
Vu3 u3 0 dc 0 ac 1
Vc3 c3 0 0
Vd3 d3 0 0
X3 t3 b3 u3 c3 d3 mim_8to8_w10_l10

* 4:8, capacitor a driven
Vt4 t4 0 dc 0 ac 1
Vb4 b4 0 0
Vu4 u4 0 0
Vc4 c4 0 0
Vd4 d4 0 0
X4 t4 b4 u4 c4 d4 mim_4to8_w10_l10

* 4:8, capacitor b driven
Vt5 t5 0 0
Vb5 b5 0 0
Vu5 u5 0 dc 0 ac 1
Vc5 c5 0 0
Vd5 d5 0 0
X5 t5 b5 u5 c5 d5 mim_4to8_w10_l10

.control
ac lin 1 1k 1k
let unit = abs(i(vb0)) / (2 * pi * 1k)
let c16 = abs(i(vb1)) / (2 * pi * 1k)
let c8a = abs(i(vb2)) / (2 * pi * 1k)
let c8b = abs(i(vc3)) / (2 * pi * 1k)
let c4a = abs(i(vb4)) / (2 * pi * 1k)
let c4b = abs(i(vc5)) / (2 * pi * 1k)
let unitf = unit * 1e15
echo "kit unit $&unitf fF"
let err = 100 * (c16 / (16 * unit) - 1)
echo "cell mim_16_w10_l10 capacitor a"
echo "c_err_pct = $&err"
let err = 100 * (c8a / (8 * unit) - 1)
echo "cell mim_8to8_w10_l10 capacitor a"
echo "c_err_pct = $&err"
let err = 100 * (c8b / (8 * unit) - 1)
echo "cell mim_8to8_w10_l10 capacitor b"
echo "c_err_pct = $&err"
let err = 100 * ((c8b / c8a) - 1)
echo "ratio_err_pct = $&err"
let err = 100 * (c4a / (4 * unit) - 1)
echo "cell mim_4to8_w10_l10 capacitor a"
echo "c_err_pct = $&err"
let err = 100 * (c4b / (8 * unit) - 1)
echo "cell mim_4to8_w10_l10 capacitor b"
echo "c_err_pct = $&err"
let err = 100 * ((c4b / c4a) / 2 - 1)
echo "ratio_err_pct = $&err"
.endc
.end
