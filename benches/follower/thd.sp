* thd: distortion of each follower in unity gain
* The input is a 490 Hz sine about vcm, 100 mV peak for the followers and
* 103.5 mV for the buffer, whose gain into its 10 MOhm is near 0.97, so that each
* output carries about 200 mVpp into its own load (201.3 to 201.5 mVpp for the
* buffer in the run of 2026-12-25). After four periods of settling, four
* whole periods are sampled in 4000 equal steps and projected onto harmonics
* 1 to 10. The last sample is dropped, so the window holds whole periods only.

* vcm and each cell's current (ib_flp, ib_fhp and ib_fout) are read from
* renlet/sizing/bandpass_params.spice, which the configuration includes ahead of
* this deck.
.param peak=0.1 peak_out=0.1035 freq=490
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vin in 0 sin({vcm} {peak} {freq})
Vinout inout 0 sin({vcm} {peak_out} {freq})

* low-pass follower into 35.41 pF
Blp vdd blp i = ib_flp * (temper + 273.15) / 300.15
Xlp in olp olp blp vdd 0 follower_lp
Clp olp 0 35.41p

* high-pass follower into 1 pF
Bhp vdd bhp i = ib_fhp * (temper + 273.15) / 300.15
Xhp in ohp ohp bhp vdd 0 follower_hp
Chp ohp 0 1p

* output buffer into 21 pF and 10 MOhm to vcm
Bout vdd bout i = ib_fout * (temper + 273.15) / 300.15
Xout inout oout oout bout vdd 0 buffer_out
Cout oout 0 21p
Rout oout cm 10meg

.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.control
* Settle for 4 periods, then keep 4 in 4000 steps
tran 2.0408163u 16.3265306m 8.1632653m 2.0408163u
linearize v(olp) v(ohp) v(oout)
let last = length(time) - 2
let t = time[0,last]
let w = 2 * pi * 490
foreach cell lp hp out
  unlet x power fundamental thd swing
  let x = v(o{$cell})[0,last]
  let x = x - mean(x)
  let power = 0
  let k = 1
  while k <= 10
    let a = mean(x * sin(k * w * t))
    let b = mean(x * cos(k * w * t))
    if k = 1
      let fundamental = a ^ 2 + b ^ 2
    else
      let power = power + a ^ 2 + b ^ 2
    end
    let k = k + 1
  end
  let thd = 10 * log10(power / fundamental)
  echo "thd_db_{$cell} = $&thd"
  let swing = 4000 * sqrt(fundamental)
  echo "out_mvpp_{$cell} = $&swing"
end
.endc
.end
