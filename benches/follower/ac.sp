* ac: open-loop gain, gain-bandwidth and phase margin of each follower
* Each follower's inn is fed from its output through a buffered RC of 1 GOhm and
* 1 F to vcm, so the loop is closed at DC and open from well under 1 Hz. The
* open-loop gain is then v(out) for 1 V on inp. It is read at 0.1 Hz for the
* gain at DC, and its unity-gain frequency and the phase margin there are taken
* into each follower's own load. A second buffer without its 10 MOhm gives the
* buffer's own gain at DC, and the loaded figure is printed beside it.

* vcm and each cell's current (ib_flp, ib_fhp and ib_fout) are read from
* renlet/sizing/bandpass_params.spice, which the configuration includes ahead of
* this deck.
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vin in cm dc 0 ac 1

* low-pass follower into 35.41 pF
Blp vdd blp i = ib_flp * (temper + 273.15) / 300.15
Xlp in nlp olp blp vdd 0 follower_lp
Clp olp 0 35.41p
Elp flp 0 olp 0 1
Rlp flp nlp 1g
Cnlp nlp cm 1

* high-pass follower into 1 pF
Bhp vdd bhp i = ib_fhp * (temper + 273.15) / 300.15
Xhp in nhp ohp bhp vdd 0 follower_hp
Chp ohp 0 1p
Ehp fhp 0 ohp 0 1
Rhp fhp nhp 1g
Cnhp nhp cm 1

* output buffer into 21 pF and 10 MOhm to vcm
Bout vdd bout i = ib_fout * (temper + 273.15) / 300.15
Xout in nout oout bout vdd 0 buffer_out
Cout oout 0 21p
Rout oout cm 10meg
Eout fout 0 oout 0 1
Rfout fout nout 1g
Cnout nout cm 1

* output buffer into 21 pF alone, for its own gain at DC
Bown vdd bown i = ib_fout * (temper + 273.15) / 300.15
Xown in nown oown bown vdd 0 buffer_out
Cown oown 0 21p
Eown fown 0 oown 0 1
Rown fown nown 1g
Cnown nown cm 1

.control
ac dec 40 0.1 100meg

* Read the gain at DC
let value = db(v(olp))[0]
echo "gain_db_lp = $&value"
let value = db(v(ohp))[0]
echo "gain_db_hp = $&value"
let value = db(v(oown))[0]
echo "gain_db_out = $&value"
let value = db(v(oout))[0]
echo "gain_db_out_loaded = $&value"

* Find the unity-gain frequency and the phase there
foreach cell lp hp out
  unlet ugf lag gbw margin
  let gain = db(v(o{$cell}))
  let phase = 180 / pi * cph(v(o{$cell}))
  meas ac ugf when gain=0 cross=1
  meas ac lag find phase at=ugf
  let gbw = ugf / 1000
  echo "gbw_khz_{$cell} = $&gbw"
  let margin = 180 + lag
  echo "pm_deg_{$cell} = $&margin"
end
.endc
.end
