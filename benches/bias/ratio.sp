* ratio: each output's current against its design ratio of ibias, and the supply current
* ibias is an ideal PTAT current from vdd, iref at 27 C. The design ratio of
* each output is its current over iref, both taken from the configuration's
* renlet/sizing/bandpass_params.spice. Each transconductor output is held at
* 0.325 V and each follower output at 0.55 V, the middle of the range of its
* load's bias pin, through a 0 V source that reads its current. The supply
* current is the whole current from vdd, ibias included.

.param pin_gm=0.325 pin_f=0.55
Vdd vdd 0 {vdd}
Bref vdd ref i = iref * (temper + 273.15) / 300.15
Vref ref ibias 0
Vgm gm 0 {pin_gm}
Vf f 0 {pin_f}
Xdut ibias gm1l gm2la gm2lb gm1h gm2h flp fhp fout vdd 0 bias_branches
Vgm1l gm1l gm 0
Vgm2la gm2la gm 0
Vgm2lb gm2lb gm 0
Vgm1h gm1h gm 0
Vgm2h gm2h gm 0
Vflp flp f 0
Vfhp fhp f 0
Vfout fout f 0

* Design ratios of the outputs to ibias, passed to the control block by
* .csparam, because a .param cannot be read there
.csparam r_gm1l={ib_gm1l/iref}
.csparam r_gm2la={ib_gm2la/iref}
.csparam r_gm2lb={ib_gm2lb/iref}
.csparam r_gm1h={ib_gm1h/iref}
.csparam r_gm2h={ib_gm2h/iref}
.csparam r_flp={ib_flp/iref}
.csparam r_fhp={ib_fhp/iref}
.csparam r_fout={ib_fout/iref}

.control
op

let reference = i(vref)
let err_gm1l_pct = 100 * (i(vgm1l) / (r_gm1l * reference) - 1)
let err_gm2la_pct = 100 * (i(vgm2la) / (r_gm2la * reference) - 1)
let err_gm2lb_pct = 100 * (i(vgm2lb) / (r_gm2lb * reference) - 1)
let err_gm1h_pct = 100 * (i(vgm1h) / (r_gm1h * reference) - 1)
let err_gm2h_pct = 100 * (i(vgm2h) / (r_gm2h * reference) - 1)
let err_flp_pct = 100 * (i(vflp) / (r_flp * reference) - 1)
let err_fhp_pct = 100 * (i(vfhp) / (r_fhp * reference) - 1)
let err_fout_pct = 100 * (i(vfout) / (r_fout * reference) - 1)
echo "err_gm1l_pct = $&err_gm1l_pct"
echo "err_gm2la_pct = $&err_gm2la_pct"
echo "err_gm2lb_pct = $&err_gm2lb_pct"
echo "err_gm1h_pct = $&err_gm1h_pct"
echo "err_gm2h_pct = $&err_gm2h_pct"
echo "err_flp_pct = $&err_flp_pct"
echo "err_fhp_pct = $&err_fhp_pct"
echo "err_fout_pct = $&err_fout_pct"
let idd_na = -i(vdd) * 1e9
echo "idd_na = $&idd_na"

* Headroom of the nfet branch under the pfet master's gate
let branch_vds_mv = v(xdut.pgate) * 1000
echo "branch_vds_mv = $&branch_vds_mv"
.endc
.end
