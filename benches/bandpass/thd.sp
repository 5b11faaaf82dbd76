* thd: distortion of the band-pass at 490 Hz and 200 mVpp out
* The input amplitude is 100 mV peak over the gain at 490 Hz from a one-point
* AC sweep, so vout swings near 200 mVpp into the rated load. The transient
* starts from the operating point, settles for a counted 8 ms and keeps the
* next 4 whole periods, 128 steps a period. fourier takes those 4 periods as
* one period of 122.5 Hz, so harmonic k of 490 Hz is its line 4 k. THD sums
* harmonics 2 to 10, and HD2 and HD3 are printed beside it.

Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vin in 0 dc {vcm} ac 1 sin({vcm} 0.1 490)
Vscale scale 0 1
Bib vdd ib i = iref * v(scale) * (temper + 273.15) / 300.15
Xdut vdd 0 ib cm in out emg_bandpass
Cload out cm 20p
Rload out cm 10meg

.control
* Set the input for 100 mV peak at vout
ac lin 1 490 490
let drive = 0.1 / abs(v(out))
let centre = @vin[dc]
alter @vin[sin] = [ $&centre $&drive 490 ]

* Settle 8 ms, then keep 4 periods at 128 steps a period
set nfreqs = 41
set fourgridsize = 1024
tran 15.943878u 16.163265m 7.9m 15.943878u
fourier 122.5 v(out)

* Sum the harmonics of 490 Hz
let lines = fourier11[1]
let fundamental = lines[4]
let power = 0
let k = 2
while k <= 10
  let power = power + lines[4 * k] ^ 2
  let k = k + 1
end
let thd = 10 * log10(power / fundamental ^ 2)
let hd2 = 20 * log10(lines[8] / fundamental)
let hd3 = 20 * log10(lines[12] / fundamental)
let swing = 2000 * fundamental
echo "thd_db = $&thd"
echo "hd2_db = $&hd2"
echo "hd3_db = $&hd3"
echo "out_mvpp = $&swing"
.endc
.end
