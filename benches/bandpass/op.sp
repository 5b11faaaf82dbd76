* op: supply current of the band-pass
* The current from the 1.8 V source holds the ideal PTAT reference on ibias,
* which is fed from vdd, and every branch of the block. vout drives the rated
* load. The DC levels of the section nodes are printed for reading.

Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vin in 0 dc {vcm}
Vscale scale 0 1
Bib vdd ib i = iref * v(scale) * (temper + 273.15) / 300.15
Xdut vdd 0 ib cm in out emg_bandpass
Cload out cm 20p
Rload out cm 10meg

.control
op
let idd = -i(vdd) * 1e6
echo "idd_ua = $&idd"
let offset = (v(out) - v(cm)) * 1000
echo "vout_offset_mv = $&offset"
foreach node lp_x lp_y lp_out hp_x hp_y hp_out
  let level = v(xdut.$node) * 1000
  echo "$node at $&level mV"
end
.endc
.end
