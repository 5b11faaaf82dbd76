* psrr: gain from vin over gain from vdd, both to vout at 1 kHz
* One sweep point with 1 V AC on vin, then one with 1 V AC on vdd alone. The
* PTAT reference and vcm are ideal, so the supply reaches vout through the
* block's own branches only.

Vdd vdd 0 dc {vdd} ac 0
Vcm cm 0 {vcm}
Vin in 0 dc {vcm} ac 1
Vscale scale 0 1
Bib vdd ib i = iref * v(scale) * (temper + 273.15) / 300.15
Xdut vdd 0 ib cm in out emg_bandpass
Cload out cm 20p
Rload out cm 10meg

.control
ac lin 1 1k 1k
let signal = abs(v(out))
set signal = "$&signal"
alter @vin[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 1k 1k
let supply = abs(v(out))
let psrr = 20 * log10($signal / supply)
echo "psrr_1k_db = $&psrr"
.endc
.end
