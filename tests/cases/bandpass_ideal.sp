* ideal band-pass cascade: resistor Sallen-Key sections with unity followers

* Low-pass section
R1L in x1 {r_low}
R2L x1 y1 {r_low}
C1L x1 o1 {c1_low}
C2L y1 0 {c2_low}
E1 o1 0 y1 0 1

* High-pass section
C1H o1 x2 {c_high}
C2H x2 y2 {c_high}
R1H x2 o2 {r1_high}
R2H y2 0 {r2_high}
E2 o2 0 y2 0 1

VIN in 0 dc 0 ac 1

.control
* Sweep densely and find the corners
ac dec 2000 10 100k
meas ac gain_mid find vdb(o2) at=489.9
let level = gain_mid - 3
meas ac f_low when vdb(o2)=$&level rise=1
meas ac f_high when vdb(o2)=$&level fall=1
echo "gain_mid_db = $&gain_mid"
.endc
