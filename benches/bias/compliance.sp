* compliance: each output's current over the voltage range of its load
* The held voltage of every output is swept together in five steps, from
* 0.20 V to 0.45 V for the transconductor bias pins and from 0.2 V to 0.9 V
* for the follower pins, and each current is compared with its value at the
* middle step. The least and the greatest deviation of each output are
* printed. ibias is an ideal PTAT current from vdd, iref at 27 C as the
* configuration's renlet/sizing/bandpass_params.spice gives it.

.param pin_gm_low=0.20 pin_gm_high=0.45 pin_f_low=0.2 pin_f_high=0.9
Vdd vdd 0 {vdd}
Bref vdd ibias i = iref * (temper + 273.15) / 300.15
Vs s 0 0
Egm gm 0 vol = pin_gm_low + (pin_gm_high - pin_gm_low) * v(s)
Ef f 0 vol = pin_f_low + (pin_f_high - pin_f_low) * v(s)
Xdut ibias gm1l gm2la gm2lb gm1h gm2h flp fhp fout vdd 0 bias_branches
Vgm1l gm1l gm 0
Vgm2la gm2la gm 0
Vgm2lb gm2lb gm 0
Vgm1h gm1h gm 0
Vgm2h gm2h gm 0
Vflp flp f 0
Vfhp fhp f 0
Vfout fout f 0

.control
dc vs 0 1 0.25
foreach name gm1l gm2la gm2lb gm1h gm2h flp fhp fout
  let current = i(v{$name})
  let deviation = 100 * (current / current[2] - 1)
  let least = vecmin(deviation)
  let most = vecmax(deviation)
  echo "comp_{$name}_pct = $&least"
  echo "comp_{$name}_pct = $&most"
end
.endc
.end
