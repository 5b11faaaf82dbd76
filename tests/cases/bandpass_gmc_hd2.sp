* gm-C band-pass second harmonic: a square-law term in the high-pass gm2 alone, real followers and the rated load at 489.9 Hz

* ngspice pastes a brace group into a B-source expression without brackets, so each one is bracketed here.
* Every cell but the high-pass gm2 is linear, so the output's second harmonic is that cell's alone.

* Low-pass section
G1L 0 x1 in x1 {gm_low}
R1L x1 0 {gm_over_go/gm_low}
G2La 0 y1 x1 y1 {gm_low}
R2La y1 0 {gm_over_go/gm_low}
G2Lb 0 x1 y1 x1 {gm_low}
R2Lb x1 0 {gm_over_go/gm_low}
C1L x1 o1 {c1_low}
C2L y1 0 {c2_low}
GF1 0 o1 y1 o1 {gm_f1}
RF1 o1 0 {follower_gain/gm_f1}
CwL o1 0 {wiring_c}

* High-pass section
C1H o1 x2 {c_high}
C2H x2 y2 {c_high}
G1H 0 x2 o2 x2 {gm1_high}
R1H x2 0 {gm_over_go/gm1_high}
B2H 0 y2 I = ({gm2_high})*((0 - v(y2)) + ({square})*(0 - v(y2))*(0 - v(y2)))
R2H y2 0 {gm_over_go/gm2_high}
GF2 0 o2 y2 o2 {gm_f2}
RF2 o2 0 {follower_gain/gm_f2}
CwH o2 0 {wiring_c}

* Output buffer and rated load
GF3 0 out o2 out {gm_f3}
RF3 out 0 {follower_gain/gm_f3}
Cw out 0 {wiring_c}
Cload out 0 {load_c}
Rload out 0 {load_r}

VIN in 0 dc 0 ac 1 sin(0 {amplitude} 489.9)

.control
* Find the small-signal gain at 489.9 Hz
ac lin 1 489.9 489.9
let gain_db = db(v(out))
echo "gain_db = $&gain_db"

* Settle for 8 ms, then keep four whole periods at a 2 us maximum step
tran 4.082465809348847e-06 16.164931618697694e-3 8e-3 2e-6

* Resample on 500 points a period
linearize v(out)

* Project the window onto the fundamental and the second harmonic
* The last grid point starts a fifth period, so the sums leave it out.
let last = length(time) - 2
let t = time[0, last]
let x = v(out)[0, last]
let w = 2*pi*489.9
let a1 = 2*mean(x*cos(w*t))
let b1 = 2*mean(x*sin(w*t))
let a2 = 2*mean(x*cos(2*w*t))
let b2 = 2*mean(x*sin(2*w*t))
let fundamental = sqrt(a1^2 + b1^2)
let hd2 = sqrt(a2^2 + b2^2)/fundamental
let window_start = time[0]
let window_stop = time[length(time) - 1]
let window_points = length(t)
echo "window_start = $&window_start"
echo "window_stop = $&window_stop"
echo "window_points = $&window_points"
echo "fundamental = $&fundamental"
echo "hd2 = $&hd2"
.endc
