* load: midband gain and corners of the band-pass under each vout load and
* at both ends of the ibias rating
* The gain and corners are measured as in the ac bench, first with the rated
* load on vout (20 pF in parallel with 10 MOhm to vcm), then with vout
* unloaded, with 20 pF alone, with 10 MOhm alone, and with the rated load and
* ibias at 0.98 and 1.02 times its value. load_shift_pct is the largest move
* of either corner from the rated case over the three other load cases.

Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vin in 0 dc {vcm} ac 1
Vscale scale 0 1
Bib vdd ib i = iref * v(scale) * (temper + 273.15) / 300.15
Xdut vdd 0 ib cm in out emg_bandpass
Cload out cm 20p
Rload out cm 10meg

.control
* Cases: load capacitance, load resistance and ibias scale, the rated case first
set cases = ( rated unloaded c_only r_only ib_low ib_high )
set cloads = ( 20e-12 1e-21 20e-12 1e-21 20e-12 20e-12 )
set rloads = ( 10e6 1e15 1e15 10e6 10e6 10e6 )
set scales = ( 1 1 1 1 0.98 1.02 )
foreach k 1 2 3 4 5 6
  alter cload $cloads[$k]
  alter rload $rloads[$k]
  alter @vscale[dc] = $scales[$k]

  * Read the midband gain, then both corners
  ac lin 1 489.9 489.9
  let mid = vdb(out)
  set mid = "$&mid"
  ac dec 100 100 3k
  let level = $mid - 3
  meas ac lower when vdb(out)=$&level rise=1
  meas ac upper when vdb(out)=$&level fall=1

  if $k = 1
    set rated_low = "$&lower"
    set rated_high = "$&upper"
    set shift = 0
  else
    echo "gain_mid_db_$cases[$k] = $mid"
    echo "f_low_hz_$cases[$k] = $&lower"
    echo "f_high_hz_$cases[$k] = $&upper"
  end

  * Keep the largest move of a corner over the load cases
  if ($k > 1) & ($k < 5)
    let moved = 100 * abs(lower / $rated_low - 1)
    if moved > $shift
      set shift = "$&moved"
    end
    let moved = 100 * abs(upper / $rated_high - 1)
    if moved > $shift
      set shift = "$&moved"
    end
  end
end
echo "load_shift_pct = $shift"
.endc
.end
