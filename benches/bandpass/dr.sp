* dr: dynamic range, output rms at 1 % THD over the output noise
* The noise at vout is integrated from 100 Hz to 2 kHz by .noise. The output
* amplitude at 1 % THD (-40 dB) at 490 Hz is searched with at most five
* transients, each set as in the thd bench (8 ms of settling, 4 whole periods
* at 128 steps a period, harmonics 2 to 10). The first runs at 200 mVpp out.
* The second runs where THD would reach 1 % if it rose with the square of the
* amplitude, as HD3 does, but at no more than 290 mVpp out, because a cell
* that clips reaches 1 % sooner, with the gain that the first run measured. The search works on the input amplitude, on
* which THD rises steadily even where the output clips. Until a pass and a
* fail bracket 1 %, each further run steps along the slope of the last two,
* 3 % beyond it and by no more than 25 %. Once bracketed, each run
* bisects the bracket on a log scale, and the search stops when the bracket
* is within 2 %. The output amplitude at 1 % is interpolated between the
* bracket's two runs on log scales. A search that never brackets 1 % prints
* no dr_db.

Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vin in 0 dc {vcm} ac 1 sin({vcm} 0.1 490)
Vscale scale 0 1
Bib vdd ib i = iref * v(scale) * (temper + 273.15) / 300.15
Xdut vdd 0 ib cm in out emg_bandpass
Cload out cm 20p
Rload out cm 10meg

.control
* Gain at 490 Hz and the centre of vin
ac lin 1 490 490
let gain = abs(v(out))
set gain = "$&gain"
let centre = @vin[dc]
set centre = "$&centre"

* Integrate the output noise from 100 Hz to 2 kHz
noise v(out, cm) vin dec 50 100 2000
let noise = onoise_total
set noise = "$&noise"

* Search for 1 % THD on the input drive, keeping the bracket in variables across plots
set nfreqs = 41
set fourgridsize = 1024
let drive = 0.1 / $gain
set drive = "$&drive"
set lo = 0
set lo_amp = 0
set lo_thd = 0
set hi = 0
set hi_amp = 0
set hi_thd = 0
set last = 0
set last_thd = 0
foreach pass 1 2 3 4 5
  alter @vin[sin] = [ $centre $drive 490 ]
  tran 15.943878u 16.163265m 7.9m 15.943878u
  fourier 122.5 v(out)
  let lines = fourier{$pass}1[1]
  let fundamental = lines[4]
  let power = 0
  let k = 2
  while k <= 10
    let power = power + lines[4 * k] ^ 2
    let k = k + 1
  end
  let thd = 10 * log10(power / fundamental ^ 2)
  let swing = 2 * fundamental
  set amp = "$&swing"
  set thd = "$&thd"
  let value = 1000 * swing
  echo "pass $pass: $&value mVpp out, THD $thd dB"

  * Keep the largest drive that passes and the smallest that fails
  if $thd < -40
    if ($lo = 0) | ($drive > $lo)
      set lo = $drive
      set lo_amp = $amp
      set lo_thd = $thd
    end
  else
    if ($hi = 0) | ($drive < $hi)
      set hi = $drive
      set hi_amp = $amp
      set hi_thd = $thd
    end
  end

  * Choose the next drive
  if $pass = 1
    let next = $amp * 10 ^ ((-40 - $thd) / 40)
    if next > 0.29
      let next = 0.29
    end
    let next = next / swing * $drive
  else
    if ($lo > 0) & ($hi > 0)
      if $hi / $lo < 1.02
        break
      end
      let next = sqrt($lo * $hi)
    else
      let slope = ($thd - $last_thd) / log10($drive / $last)
      if slope < 10
        let slope = 40
      end
      let factor = 10 ^ ((-40 - $thd) / slope)
      if factor > 1
        let factor = factor * 1.03
      else
        let factor = factor * 0.97
      end
      if factor > 1.25
        let factor = 1.25
      end
      if factor < 0.8
        let factor = 0.8
      end
      let next = $drive * factor
    end
  end
  set last = $drive
  set last_thd = $thd
  set drive = "$&next"
end

* Interpolate the bracket and print the ratio
let noise_uv = $noise * 1e6
echo "noise_uv = $&noise_uv"
if ($lo > 0) & ($hi > 0)
  let at = $lo_amp * 10 ^ ((-40 - $lo_thd) * log10($hi_amp / $lo_amp) / ($hi_thd - $lo_thd))
  let at_mvpp = 1000 * at
  let dr = 20 * log10(at / (2 * sqrt(2)) / $noise)
  echo "vpp_1pct_mv = $&at_mvpp"
  echo "dr_db = $&dr"
else
  echo "the search did not bracket 1 % THD"
end
.endc
.end
