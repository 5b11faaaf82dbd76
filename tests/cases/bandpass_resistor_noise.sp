* resistor band-pass noise: thermal noise of the Sallen-Key resistors at the high-pass output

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

.temp 27

.control
* Integrate the output noise over the band
* A decade sweep from 100 Hz ends at 1995 Hz, one step short of 2 kHz, so the sweep runs in 1 Hz steps.
noise v(o2) vin lin 1901 100 2000
let band_start = noise1.frequency[0]
let band_stop = noise1.frequency[length(noise1.frequency) - 1]
let band_points = length(noise1.frequency)
let noise_rms = noise2.onoise_total
echo "band_start = $&band_start"
echo "band_stop = $&band_stop"
echo "band_points = $&band_points"
echo "noise_rms = $&noise_rms"
.endc
