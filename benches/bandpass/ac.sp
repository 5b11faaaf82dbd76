* ac: midband gain, corners and attenuation of the band-pass
* vin carries 1 V AC about vcm, ibias is an ideal PTAT current from vdd, and vout
* drives the rated load, 20 pF in parallel with 10 MOhm to vcm. The gain at
* 489.9 Hz is read from a one-point sweep, and each corner is the first crossing
* of the level 3 dB below it, interpolated between the points of a sweep at
* 100 points a decade, rising below the midband and falling above it. The
* attenuation at 10 kHz is read from a one-point sweep. The load bench repeats
* these with other loads and reference currents.

Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vin in 0 dc {vcm} ac 1
Vscale scale 0 1
Bib vdd ib i = iref * v(scale) * (temper + 273.15) / 300.15
Xdut vdd 0 ib cm in out emg_bandpass
Cload out cm 20p
Rload out cm 10meg

.control
* Read the midband gain, then both corners and the gain at 10 kHz
ac lin 1 489.9 489.9
let mid = vdb(out)
set mid = "$&mid"
ac dec 100 100 3k
let level = $mid - 3
meas ac lower when vdb(out)=$&level rise=1
meas ac upper when vdb(out)=$&level fall=1
set lower = "$&lower"
set upper = "$&upper"
ac lin 1 10k 10k
let att = $mid - vdb(out)
echo "gain_mid_db = $mid"
echo "f_low_hz = $lower"
echo "f_high_hz = $upper"
echo "att_10k_db = $&att"
.endc
.end
