* op: headroom, supply current and offset of each follower
* Every follower runs in unity gain into its own load, its bias an ideal PTAT
* current from its own supply branch. The input is stepped to vcm - 170 mV, vcm
* and vcm + 170 mV. The headroom is the least drain-source voltage over the
* outer steps of every device that must stay saturated, a self-cascode counted
* from its drain to its source. The supply current, bias included, and the
* output offset are read at vcm.

* vcm and each cell's current (ib_flp, ib_fhp and ib_fout) are read from
* renlet/sizing/bandpass_params.spice, which the configuration includes ahead of
* this deck.
.param swing=0.17
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}

.subckt step vdd cm params: sign=0
Vin in 0 {vcm + sign * swing}

* low-pass follower into 35.41 pF
Vslp vlp vdd 0
Blp vlp blp i = ib_flp * (temper + 273.15) / 300.15
Xlp in olp olp blp vlp 0 follower_lp
Clp olp 0 35.41p

* high-pass follower into 1 pF
Vshp vhp vdd 0
Bhp vhp bhp i = ib_fhp * (temper + 273.15) / 300.15
Xhp in ohp ohp bhp vhp 0 follower_hp
Chp ohp 0 1p

* output buffer into 21 pF and 10 MOhm to vcm
Vsout vout vdd 0
Bout vout bout i = ib_fout * (temper + 273.15) / 300.15
Xout in oout oout bout vout 0 buffer_out
Cout oout 0 21p
Rout oout cm 10meg
.ends step

Xlow vdd cm step sign=-1
Xmid vdd cm step sign=0
Xhigh vdd cm step sign=1

.control
op

* Read supply current and offset at vcm
foreach cell lp hp out
  unlet idd offset
  let idd = -i(v.xmid.vs{$cell}) * 1e9
  echo "idd_na_{$cell} = $&idd"
  let offset = (v(xmid.o{$cell}) - v(cm)) * 1000
  echo "offset_mv_{$cell} = $&offset"
end

* Keep each device's least drain-source voltage over both steps
foreach cell lp hp out
  unlet least s headroom
  let least = vector(6) * 0 + 10
  foreach step low high
    let s = vector(6)
    let s[0] = v(x{$step}.x{$cell}.d1) - v(x{$step}.x{$cell}.tail)
    let s[1] = v(x{$step}.o{$cell}) - v(x{$step}.x{$cell}.tail)
    let s[2] = v(x{$step}.x{$cell}.tail)
    let s[3] = v(x{$step}.b{$cell})
    let s[4] = v(x{$step}.v{$cell}) - v(x{$step}.x{$cell}.d1)
    let s[5] = v(x{$step}.v{$cell}) - v(x{$step}.o{$cell})
    let least = (s + least - abs(s - least)) / 2
  end
  let k = 0
  foreach name in1 in2 tail ref load1 load2
    let value = least[k] * 1000
    echo "{$cell} device $name least vds $&value mV"
    let k = k + 1
  end
  let headroom = vecmin(least) * 1000
  echo "headroom_mv_{$cell} = $&headroom"
end
.endc
.end
