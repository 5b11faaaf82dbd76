# The sizing study, step by step

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import analysis, area, bandpass, budget, kitdata, mismatch, probe, thesis, window
from .network import corners, gain_db, thermal_voltage
from .targets import SizingError, Targets
from ..blocks.bias import BiasBranches
from ..blocks.follower import FOLLOWERS as FOLLOWER_CELLS
from ..blocks.transconductor import OffsetTriplet
from ..primitives.mim import MimArray

TRANSCONDUCTORS = ("gm1L", "gm2La", "gm2Lb", "gm1H", "gm2H")
FOLLOWERS = ("F1", "F2", "F3")
LOAD_CASES = {"rated (20 pF and 10 MOhm)": (True, True), "unloaded": (False, False),
              "20 pF alone": (True, False), "10 MOhm alone": (False, True)}

# Noise of the first resistor estimate, before the capacitors were doubled
FIRST_ESTIMATE_C = 4e-12


@dataclass
class Study:
    targets: Targets
    steps: dict = field(default_factory=dict)

    def __getitem__(self, key):
        return self.steps[key]


def probe_devices(t: Targets, currents: dict[str, float]) -> list[probe.Device]:
    """Current grids in octaves that hold every branch of the headroom budget with room for the signal."""
    def grid(low, high):
        start = low / 4
        count = max(2, math.ceil(math.log2(high * 4 / start)) + 1)
        return tuple(start * 2**i for i in range(count))

    cells = grid(min(currents["cells"]), max(currents["cells"]))
    followers = grid(min(currents["followers"]), max(currents["followers"]))
    mirror = grid(t.reference_current, t.reference_current)
    return [
        probe.Device("input", "n", t.input_w, t.input_l, cells),
        probe.Device("follower_input", "n", t.follower_input_w, t.follower_input_l, followers),
        probe.Device("mirror", "d", t.mirror_w, t.mirror_l, mirror),
    ]


def run(t: Targets, folder: Path, report=print) -> Study:
    study = Study(t)
    steps = study.steps
    ut = thermal_voltage(t.temperature)

    # Check the thesis's equations
    report("== thesis equations")
    checks = thesis.table_checks() + thesis.band_pass_checks()
    for check in checks:
        report(f"  ({check.equation}) {check.subject}: {'holds' if check.holds else 'does not hold'}")
    failed = [check.equation for check in checks if not check.holds]
    if failed:
        raise SizingError(f"derived forms disagree with the thesis at {', '.join(failed)}")
    steps["checks"] = checks
    steps["unity"] = thesis.unity_gain_conditions()
    report(f"  unity gain: low-pass C1/C2 = {steps['unity']['low_pass_c1_over_c2']}, "
           f"high-pass R2/R1 = {steps['unity']['high_pass_r2_over_r1']} for Q = 0.7071")

    # Rebuild the band-pass from f0 and Q
    report("== band-pass from f0 and Q")
    band = thesis.band_pass(t.f_low_spec, t.f_high_spec)
    steps["band"] = band
    report(f"  f0 = {band.f0:.1f} Hz, Q = {band.q:.4f}, (3.8) gives {band.f_low_rebuilt:.1f} Hz and {band.f_high_rebuilt:.1f} Hz")

    # Compare the discrete prototype with its measurement
    prototype = thesis.Prototype()
    steps["prototype"] = prototype
    report(f"  prototype: 1/(2 pi R1 C) = {prototype.f_high:.1f} Hz against {prototype.measured_high:.0f} Hz measured "
           f"({prototype.f_high / prototype.measured_high - 1:+.1%}), 1/(2 pi R2 C) = {prototype.f_low:.1f} Hz against "
           f"{prototype.measured_low:.0f} Hz ({prototype.f_low / prototype.measured_low - 1:+.1%})")

    # Ideal sections at the specification's corners
    ideal = corners(bandpass.butterworth_cascade(t.f_high_spec, t.f_low_spec), t.f_mid)
    steps["ideal"] = ideal
    report(f"  sections at exactly {t.f_low_spec:.0f} Hz and {t.f_high_spec:.0f} Hz: corners {ideal.f_low:.1f} Hz and "
           f"{ideal.f_high:.1f} Hz, midband {ideal.gain_mid_db:.2f} dB")

    # Read the MIM corners for the unit size
    report("== MIM spread and corner windows")
    mim = kitdata.mim_corners()
    unit = {name: corner.unit(t.mim_unit_um) for name, corner in mim.items()}
    cap_low, cap_high = unit["cap_low"] / unit["cap_nom"], unit["cap_high"] / unit["cap_nom"]
    steps["mim"] = {"corners": mim, "unit": unit, "cap_low": cap_low, "cap_high": cap_high}
    report(f"  {t.mim_unit_um:g} um unit: {unit['cap_nom'] * 1e15:.2f} fF nominal, cap_low {cap_low - 1:+.2%}, cap_high {cap_high - 1:+.2%}")

    # Centre the corners under the stacked shares
    spread = budget.Spread(cap_low, cap_high, t.share_reference, t.share_gm, t.share_mismatch)
    windows = {"f_low": (t.f_low_min, t.f_low_max), "f_high": (t.f_high_min, t.f_high_max)}
    centred = {name: budget.centre(name, *limits, spread) for name, limits in windows.items()}
    edges = budget.stacked_edges(centred["f_low"].nominal, centred["f_high"].nominal, windows, spread)
    steps.update(spread=spread, windows=windows, centred=centred, edges=edges)
    for window in centred.values():
        report(f"  {window.name}: nominal {window.nominal:.1f} Hz within {window.lowest_nominal:.1f} Hz to "
               f"{window.highest_nominal:.1f} Hz, margin {window.margin:.2%} at each edge")
    for edge in edges:
        report(f"  {edge.name}: {edge.value:.1f} Hz against {edge.limit:.0f} Hz ({'inside' if edge.passes else 'OUTSIDE'})")
    if not all(edge.passes for edge in edges):
        raise SizingError("the stacked shares do not fit the corner windows")

    # Place the sections
    report("== sections, capacitors and transconductors")
    sections = bandpass.place_sections(centred["f_low"].nominal, centred["f_high"].nominal, t.f_mid)
    steps["sections"] = sections
    report(f"  Butterworth sections: low-pass {sections.f_low_pass:.1f} Hz, high-pass {sections.f_high_pass:.1f} Hz")

    # Draw the low-pass capacitors around the cells' input capacitance
    cap_unit = unit["cap_nom"]
    # The low-pass cells carry the most current, so their input capacitance is the table's last
    drawn = bandpass.low_pass_units(t.lp_c2_units, cap_unit, t.cell_input_c[-1])
    c1_low, c2_low = drawn.c1_units * cap_unit, drawn.c2_units * cap_unit
    c_high = t.hp_c_units * cap_unit
    units = drawn.c1_units + drawn.c2_units + 2 * t.hp_c_units
    steps["capacitors"] = {"c1_low": c1_low, "c2_low": c2_low, "c_high": c_high, "units": units,
                           "c1_units": drawn.c1_units, "c2_units": drawn.c2_units, "drawn": drawn}
    report(f"  low-pass C1 = {c1_low * 1e12:.3f} pF ({drawn.c1_units} units), C2 = {c2_low * 1e12:.3f} pF "
           f"({drawn.c2_units} units); high-pass C1 = C2 = {c_high * 1e12:.3f} pF ({t.hp_c_units} units each); "
           f"{units} units, {units * cap_unit * 1e12:.1f} pF in all")
    report(f"  the cells put {drawn.c_x * 1e12:.2f} pF on x and {drawn.c_y * 1e12:.2f} pF on y of the low-pass, so C2 loses "
           f"{t.lp_c2_units - drawn.c2_units} units and C1 gains {drawn.c1_units - 2 * t.lp_c2_units} units for Q = 0.7071 "
           f"(Q {drawn.q:.4f} with whole units)")

    # Ideal transconductances of each section
    gm_low = 2 * math.pi * sections.f_low_pass * math.sqrt(c1_low * (c2_low + drawn.c_y))
    gm1_high = 2 * math.pi * sections.f_high_pass * c_high * math.sqrt(2)
    gm2_high = gm1_high / 2

    # Size the followers for their gain-bandwidth
    loads = bandpass.follower_loads(c1_low, c_high, t.wiring_c, t.load_c)
    follower_gm = tuple(2 * math.pi * t.follower_gbw * load for load in loads)
    steps["followers"] = {"loads": loads, "gm": follower_gm}

    # Carry output conductance, followers, load and the cells into gm
    targets_hz = (centred["f_low"].nominal, centred["f_high"].nominal)
    design = bandpass.Design(c1_low, c2_low, c_high, gm_low, gm1_high, gm2_high, t.gm_over_go, follower_gm,
                             t.follower_gain, t.wiring_c, t.load_c, t.load_r, celsius=t.temperature,
                             poles=tuple(zip(t.cell_gm, t.cell_bandwidth)), input_caps=tuple(zip(t.cell_gm, t.cell_input_c)))
    calibrated, scale_low, scale_high = bandpass.calibrate(design, *targets_hz, t.f_mid)
    steps["ideal_gm"] = {"gm_low": gm_low, "gm1_high": gm1_high, "gm2_high": gm2_high}
    steps["design"] = calibrated
    steps["calibration"] = (scale_low, scale_high)
    for name, gm in (("low-pass gm1 = gm2", calibrated.gm_low), ("high-pass gm1", calibrated.gm1_high), ("high-pass gm2", calibrated.gm2_high)):
        report(f"  {name}: {gm * 1e9:.2f} nS, {1 / gm / 1e6:.2f} MOhm")
    report(f"  gm/go, the followers and the cells move gm by {scale_low - 1:+.2%} (low-pass) and {scale_high - 1:+.2%} (high-pass)")

    # Price the cells' input capacitance and bandwidth
    steps["cells"] = cell_cost(t, calibrated, cap_unit, targets_hz)
    for name, cost in steps["cells"]["cases"].items():
        report(f"  {name}: corners {cost['before'].f_low:.1f} Hz and {cost['before'].f_high:.1f} Hz before recentring "
               f"({cost['before'].f_low / targets_hz[0] - 1:+.2%}, {cost['before'].f_high / targets_hz[1] - 1:+.2%}), "
               f"gm {cost['low'] - 1:+.2%} and {cost['high'] - 1:+.2%} to recentre, midband {cost['after'].gain_mid_db:.3f} dB")

    # Gain and corners of the calibrated network
    nominal = corners(bandpass.gm_c_cascade(calibrated), t.f_mid)
    ideal_go = corners(bandpass.gm_c_cascade(replace(calibrated, gm_over_go=math.inf)), t.f_mid)
    steps["nominal"] = nominal
    steps["without_go"] = ideal_go
    report(f"  calibrated: midband {nominal.gain_mid_db:.3f} dB, corners {nominal.f_low:.2f} Hz and {nominal.f_high:.2f} Hz")
    report(f"  same gm without output conductance: midband {ideal_go.gain_mid_db:.3f} dB, corners {ideal_go.f_low:.2f} Hz and {ideal_go.f_high:.2f} Hz")

    # Attenuation at 10 kHz
    network = bandpass.gm_c_cascade(calibrated)
    attenuation = nominal.gain_mid_db - gain_db(network, 10e3)
    above = [(nominal.gain_mid_db - gain_db(network, frequency), frequency) for frequency in np.geomspace(10e3, 100e3, 201)]
    steps["att_10k"] = attenuation
    steps["att_above"] = min(above)
    report(f"  attenuation at 10 kHz: {attenuation:.1f} dB below midband, least from 10 kHz to 100 kHz "
           f"{min(above)[0]:.1f} dB at {min(above)[1] / 1e3:.1f} kHz")

    # Gain against the cells' own gain
    sensitivity = {}
    for ratio in (t.gm_over_go, 2 * t.gm_over_go, 4 * t.gm_over_go):
        for gain in (t.follower_gain, 3 * t.follower_gain):
            trial = replace(calibrated, gm_over_go=ratio, follower_gain=gain)
            sensitivity[(ratio, gain)] = corners(bandpass.gm_c_cascade(trial), t.f_mid).gain_mid_db
    steps["sensitivity"] = sensitivity
    report("  midband gain against gm/go and follower gain: " + ", ".join(
        f"{ratio:g} and {gain:g}: {value:.2f} dB" for (ratio, gain), value in sensitivity.items()))

    # Load cases on vout
    cases = {}
    for name, (capacitive, resistive) in LOAD_CASES.items():
        net = bandpass.gm_c_cascade(replace(calibrated, load_c=t.load_c if capacitive else 0.0,
                                            load_r=t.load_r if resistive else math.inf))
        cases[name] = corners(net, t.f_mid)
        report(f"  vout {name}: midband {cases[name].gain_mid_db:.3f} dB, corners {cases[name].f_low:.2f} Hz and {cases[name].f_high:.2f} Hz")
    steps["loads"] = cases

    # Stacked corners in the full network
    stacked = {}
    for name, capacitors, factor in (("cap_high, shares low", cap_high, spread.down * cap_high),
                                     ("cap_low, shares high", cap_low, spread.up * cap_low)):
        found = corners(bandpass.gm_c_cascade(calibrated.scaled(capacitors=capacitors, reference=factor)), t.f_mid)
        stacked[name] = found
        report(f"  {name}: corners {found.f_low:.1f} Hz and {found.f_high:.1f} Hz, midband {found.gain_mid_db:.3f} dB")
    steps["stacked"] = stacked

    # Bias of every cell at 27 C
    report("== bias")
    cell = OffsetTriplet()
    tail_per_bias = analysis.triplet_tail_units(cell) / cell.bias.reference
    gms = {"gm1L": calibrated.gm_low, "gm2La": calibrated.gm_low, "gm2Lb": calibrated.gm_low,
           "gm1H": calibrated.gm1_high, "gm2H": calibrated.gm2_high}
    pins = {name: bias_for(gm, t) for name, gm in gms.items()}
    tails = {name: pins[name] * tail_per_bias for name in gms}

    # Probe the kit for slope factors
    report("== kit probe")
    n_guess = (1.0, 2.0)
    followers = [analysis.follower_current(gm, n, ut) / 2 for gm in calibrated.follower_gm for n in n_guess]
    sides = [current / 2 for current in tails.values()]
    devices = probe_devices(t, {"cells": sides, "followers": followers})
    kit_probe = probe.run(devices, folder / "probe", report=report)
    steps["probe"] = kit_probe
    typical = kit_probe["tt_27"]
    n_cell = typical.slope_factor("input", t.vcm_estimate, min(sides))
    n_follower = typical.slope_factor("follower_input", t.vcm_estimate, max(followers))
    n_mirror = typical.diode_slope_factor("mirror", t.reference_current)
    report(f"  slope factor at tt_27 and {t.vcm_estimate:.2f} V: input nfet {n_cell:.3f} (source raised), follower input {n_follower:.3f}, "
           f"mirror nfet {n_mirror:.3f} (source at vss)")

    # Add up the supply at 27 C
    efficiency = analysis.triplet_efficiency(cell)
    modelled = {name: gm * n_cell * ut / efficiency for name, gm in gms.items()}
    for name, gm in zip(FOLLOWERS, calibrated.follower_gm):
        tails[name] = analysis.follower_current(gm, t.follower_slope, ut)
        pins[name] = tails[name] / t.follower_tail_per_bias
    currents = {name: tails[name] + pins[name] for name in tails}

    # The bias cell's master branch carries the reference once more, and its outputs feed the pins
    master = t.reference_current
    total = sum(currents.values()) + t.reference_current + master
    hot = probe.ptat(70.0)
    bias_share = (2 * t.reference_current + sum(pins.values())) * hot * (1 + t.supply_allowance)
    steps["bias"] = {"currents": currents, "tails": tails, "pins": pins, "modelled": modelled, "total": total,
                     "master": master, "bias_share": bias_share,
                     "n_cell": n_cell, "n_follower": n_follower, "n_mirror": n_mirror, "thermal": ut,
                     "tail_per_bias": tail_per_bias, "efficiency": efficiency}
    for name in currents:
        report(f"  {name}: bias pin {pins[name] * 1e9:.3f} nA ({pins[name] / t.reference_current:.4f} of the reference), "
               f"tail {tails[name] * 1e9:.2f} nA, supply {currents[name] * 1e9:.2f} nA")
    report(f"  gm_triplet's tails from gm = {efficiency:.4f} I / (n UT) with n = {n_cell:.3f}: low-pass "
           f"{modelled['gm1L'] * 1e9:.2f} nA against {tails['gm1L'] * 1e9:.2f} nA from its bench")
    report(f"  reference {t.reference_current * 1e9:.1f} nA and the bias cell's master branch {master * 1e9:.1f} nA, "
           f"total {total * 1e6:.3f} uA at 27 C")
    report(f"  bias cell's share, reference, master and outputs at 70 C with {t.supply_allowance:.0%}: {bias_share * 1e9:.1f} nA")

    # Sensitivity of each corner to each cell's current
    report("== corner sensitivities")
    sensitivities = corner_sensitivities(calibrated, t.f_mid)
    steps["sensitivities"] = sensitivities
    for name, (low, high) in sensitivities.items():
        report(f"  {name}: f_low {low:+.4f}, f_high {high:+.4f} per unit of current")

    # Size each bias branch on the continuous set and price it on the binned one
    report("== bias branches on both model sets")
    kit = mismatch.Kit()
    forms = {name: mismatch.size_branch(kit, pins[name], n_mirror, ut, t.mirror_error) for name in pins}
    for name, pair in forms.items():
        for form in pair.values():
            report(f"  {name} {form.name}: {form.levels} x {form.fingers} of {form.w:g}/{form.l:g}, {form.area_um2:.0f} um2 a device, "
                   f"headroom {form.headroom_v * 1e3:.0f} mV, 1 sigma {form.errors['continuous']:.2%} continuous, "
                   f"{form.errors['binned']:.2%} binned")

    # Corners from branches that share one reference
    correlation = analysis.branch_correlation(1.0, 1.0)
    sigma_low = analysis.corner_sigma(t.mirror_error, correlation, tuple(low for low, _ in sensitivities.values()))
    sigma_high = analysis.corner_sigma(t.mirror_error, correlation, tuple(high for _, high in sensitivities.values()))
    halves = t.mirror_error * math.sqrt(2 * (1 - correlation))
    steps["mirror"] = {"forms": forms, "correlation": correlation, "sigma_high": sigma_high, "sigma_low": sigma_low,
                       "halves": halves}
    report(f"  3 sigma from branches of {t.mirror_error:.1%} correlated by {correlation:.2f}: f_high {3 * sigma_high:.2%}, "
           f"f_low {3 * sigma_low:.2%}, floating R2 halves {3 * halves:.2%}")

    # Forecast the block's area part by part
    report("== area")
    arrays = [MimArray(f"{t.mim_unit_um:g}", f"{t.mim_unit_um:g}", (drawn.c1_units, drawn.c2_units)),
              MimArray(f"{t.mim_unit_um:g}", f"{t.mim_unit_um:g}", (t.hp_c_units, t.hp_c_units))]
    parts = area.forecast(arrays, [OffsetTriplet()] * len(TRANSCONDUCTORS), FOLLOWER_CELLS, [BiasBranches()])
    block_area = sum(part.forecast for part in parts)
    steps["area"] = {"parts": parts, "total": block_area}
    for part in parts:
        report(f"  {part.name}: {part.forecast:,.0f} um2 against {part.budget:,.0f} um2 ({part.detail})")
    report(f"  block {block_area:,.0f} um2 against the plan's {area.PLAN_TOTAL:,.0f} um2 and the {area.LIMIT:,.0f} um2 limit")

    # Linearity and the THD target
    report("== linearity, noise and dynamic range")
    v_l = analysis.linear_range(n_cell, ut, t.linearisation)
    plain = analysis.linear_range(n_cell, ut, 1.0)
    scales = {name: v_l for name in TRANSCONDUCTORS}
    distortion = analysis.third_harmonic(bandpass.gm_c_cascade(calibrated), t.f_mid, t.thd_swing_vpp / 2, scales)
    full = analysis.third_harmonic(bandpass.gm_c_cascade(calibrated), t.f_mid, t.full_swing_vpp / 2, scales)
    thd_target = t.thd_limit_db - 40 * math.log10(t.full_swing_vpp / t.thd_swing_vpp)
    steps["linearity"] = {"v_l": v_l, "plain": plain, "v10": analysis.COMPRESSION_10 * v_l,
                          "plain_v10": analysis.COMPRESSION_10 * plain, "distortion": distortion, "full": full,
                          "thd_target": thd_target}
    grounded = "gm2H"
    suppression = 20 * math.log10(distortion.own_hd3[grounded] / abs(distortion.share[grounded]))
    steps["linearity"]["suppression"] = suppression
    report(f"  V_L = 2 n UT L = {v_l * 1e3:.1f} mV ({plain * 1e3:.1f} mV plain), 10 % gm compression at "
           f"{analysis.COMPRESSION_10 * v_l * 1e3:.1f} mV ({analysis.COMPRESSION_10 * plain * 1e3:.1f} mV plain)")
    for name in TRANSCONDUCTORS:
        report(f"  {name}: {distortion.amplitude[name] * 1e3:.1f} mV peak across its inputs at {t.thd_swing_vpp * 1e3:.0f} mVpp, "
               f"own HD3 {_db(distortion.own_hd3[name]):.1f} dB, at vout {_db(abs(distortion.share[name])):.1f} dB")
    report(f"  filter HD3 {_db(distortion.hd3):.1f} dB at {t.thd_swing_vpp * 1e3:.0f} mVpp and {_db(full.hd3):.1f} dB at "
           f"{t.full_swing_vpp * 1e3:.0f} mVpp, target {thd_target:.1f} dB at {t.thd_swing_vpp * 1e3:.0f} mVpp")

    # Give every cell's HD2 what the THD row leaves beside the network's HD3
    row_peak = distortion.amplitude[grounded]
    second = analysis.second_harmonic(bandpass.gm_c_cascade(calibrated), t.f_mid, t.thd_swing_vpp / 2, row_peak,
                                      TRANSCONDUCTORS)
    hd2_budget = analysis.second_harmonic_budget(t.thd_limit_db, t.thd_margin_db, distortion.hd3)
    hd2_limit = second.limit(hd2_budget)
    steps["linearity"].update(second=second, hd2_budget=hd2_budget, hd2_limit=hd2_limit, row_peak=row_peak)
    report(f"  HD2 at vout may take {_db(hd2_budget):.2f} dB at {t.thd_swing_vpp * 1e3:.0f} mVpp beside the HD3, "
           f"{t.thd_margin_db:g} dB under the row")
    for name in TRANSCONDUCTORS:
        report(f"  {name}: {_db(second.weight[name]):.1f} dB at vout for a cell HD2 of 0 dB at {row_peak * 1e3:.1f} mV peak")
    report(f"  cell HD2 limit {_db(hd2_limit):.1f} dB at {row_peak * 1e3:.1f} mV peak")

    # Noise of the resistor cascade and of the gm-C cascade
    low, high = t.noise_band
    first = bandpass.resistor_cascade(*_resistors(calibrated, FIRST_ESTIMATE_C), celsius=t.temperature)
    chosen = bandpass.resistor_cascade(*_resistors(calibrated, c2_low), celsius=t.temperature)
    first_noise, _ = first.integrated_noise(low, high)
    chosen_noise, _ = chosen.integrated_noise(low, high)
    excess = t.noise_excess
    noisy = replace(calibrated, excess=excess, follower_excess=2 * t.follower_slope)
    noise, shares = bandpass.gm_c_cascade(noisy).integrated_noise(low, high)
    measured, _ = bandpass.gm_c_cascade(replace(noisy, excess=t.cell_noise_excess)).integrated_noise(low, high)
    swing_rms = t.full_swing_vpp / (2 * math.sqrt(2))
    dr = 20 * math.log10(swing_rms / noise)
    needed = 10 ** (t.dr_min_db / 20) * noise * 2 * math.sqrt(2)
    steps["noise"] = {"first": first_noise, "resistor": chosen_noise, "gm_c": noise, "shares": shares,
                      "excess": excess, "follower_excess": 2 * t.follower_slope, "dr": dr, "needed_vpp": needed,
                      "measured": measured, "measured_dr": 20 * math.log10(swing_rms / measured)}
    report(f"  resistor cascade: {first_noise * 1e6:.1f} uV at the first estimate (C2 = 4 pF), "
           f"{chosen_noise * 1e6:.1f} uV at the chosen capacitors")
    report(f"  gm-C cascade with the cell's noise row of {excess:.2f}: {noise * 1e6:.1f} uV rms from {low:g} Hz to {high:g} Hz, "
           f"{measured * 1e6:.1f} uV with its measured {t.cell_noise_excess:.2f}")
    report(f"  1 % THD at {t.full_swing_vpp * 1e3:.0f} mVpp gives {dr:.1f} dB; {t.dr_min_db:.0f} dB needs {needed * 1e3:.0f} mVpp")

    # Bound vcm by each cell's own headroom window at every corner
    report("== vcm from the cells' own windows")
    steps["headroom"] = cell_windows(t, pins, folder / "window", report)
    room = steps["headroom"]
    report(f"  common window: {room['common'].describe()}")
    if room["vcm"] is None:
        report("  the headroom leaves no vcm window")
    else:
        report(f"  vcm = {room['vcm']:.2f} V, {room['slack'] * 1e3:.1f} mV from the nearer edge, which is each follower's offset allowance")
        if abs(room["vcm"] - t.vcm_estimate) > 0.02:
            report(f"  the slope factors were taken at vcm_estimate = {t.vcm_estimate:.2f} V; rerun with --set vcm_estimate={room['vcm']:.2f}")

    # Drift of gm under PTAT bias from the slope factor
    drift = {}
    for name, corner in kit_probe.items():
        if room["vcm"] is None:
            break
        drift[name] = n_cell / corner.slope_factor("input", room["vcm"], min(sides) * probe.ptat(corner.celsius)) - 1
    steps["drift"] = drift
    if drift:
        worst = max(drift, key=lambda name: abs(drift[name]))
        report(f"  gm from 1/n under PTAT bias moves by at most {drift[worst]:+.2%} ({worst})")
    return study


def cell_windows(t: Targets, pins: dict[str, float], folder: Path, report=print) -> dict:
    """vcm windows of gm_triplet at its three currents and of each follower, and vcm at the centre of their common window."""
    cells = {"gm1L": (OffsetTriplet(), "transconductor"), "gm1H": (OffsetTriplet(), "transconductor"),
             "gm2H": (OffsetTriplet(), "transconductor")}
    cells.update({name: (desc, "follower") for name, desc in zip(FOLLOWERS, FOLLOWER_CELLS)})
    probed, bounds = {}, {}
    for name, (desc, connection) in cells.items():
        found = window.run(desc, connection, pins[name], folder / f"{name}_{desc.name}", limit=t.saturation_v,
                           peak=t.headroom_peak, report=report)
        probed[name] = found
        bounds[name] = window.common(found)
    every, vcm, slack = choose_vcm(probed)
    return {"windows": probed, "cells": bounds, "common": every, "vcm": vcm, "slack": slack, "peak": t.headroom_peak}


def choose_vcm(probed: dict[str, dict]) -> tuple:
    """The window common to every cell at every corner, vcm at its centre to 10 mV, and the room left to its nearer edge."""
    if not probed or not all(probed.values()):
        raise SizingError("no cell window was probed")
    every = window.common({f"{name} at {corner}": replace(found, corner=f"{name} at {corner}")
                           for name, windows in probed.items() for corner, found in windows.items()})
    if every.empty:
        return every, None, None
    vcm = round((every.low + every.high) / 2, 2)
    return every, vcm, min(vcm - every.low, every.high - vcm)


def _resistors(design, c2_low):
    """Resistor cascade with the design's section frequencies at a given low-pass C2."""
    scale = c2_low / design.c2_low
    return (1 / (design.gm_low * scale), 2 * c2_low, c2_low, 1 / (design.gm1_high * scale),
            1 / (design.gm2_high * scale), design.c_high * scale)


def _db(ratio: float) -> float:
    return 20 * math.log10(ratio)


def cell_cost(t: Targets, calibrated: bandpass.Design, cap_unit: float, targets_hz: tuple[float, float]) -> dict:
    """Corners of ideal cells at the plan's units, then with input capacitance, gm bandwidth or both, before and after recentring."""
    plan = replace(calibrated, c1_low=2 * t.lp_c2_units * cap_unit, c2_low=t.lp_c2_units * cap_unit, poles=(), input_caps=())
    ideal, _, _ = bandpass.calibrate(plan, *targets_hz, t.f_mid)
    poles, caps = tuple(zip(t.cell_gm, t.cell_bandwidth)), tuple(zip(t.cell_gm, t.cell_input_c))
    cases = {}
    for name, changes in (("input capacitance", {"input_caps": caps}), ("gm bandwidth", {"poles": poles}),
                          ("both", {"input_caps": caps, "poles": poles})):
        trial = replace(ideal, **changes)
        before = corners(bandpass.gm_c_cascade(trial), t.f_mid)
        if "input_caps" in changes:
            trial = replace(trial, c1_low=calibrated.c1_low, c2_low=calibrated.c2_low)
        after, _, _ = bandpass.calibrate(trial, *targets_hz, t.f_mid)
        cases[name] = {"before": before, "after": corners(bandpass.gm_c_cascade(after), t.f_mid),
                       "low": after.gm_low / ideal.gm_low, "high": after.gm1_high / ideal.gm1_high}
    return {"ideal": ideal, "ideal_corners": corners(bandpass.gm_c_cascade(ideal), t.f_mid), "cases": cases}


def bias_for(gm: float, t: Targets) -> float:
    """gm_triplet's bias current for a gm, from its measured points."""
    return bandpass.along(gm, tuple(zip(t.cell_gm, t.cell_bias)))


# A current step small enough for the corners to move linearly, large enough for the bisection's precision
SENSITIVITY_STEP = 0.01


def corner_sensitivities(design: bandpass.Design, f_mid: float) -> dict[str, tuple[float, float]]:
    """d ln f / d ln I of f_low and f_high for each cell's current, by central differences of the network."""
    found = {}
    span = math.log((1 + SENSITIVITY_STEP) / (1 - SENSITIVITY_STEP))
    for name in TRANSCONDUCTORS:
        up = corners(bandpass.gm_c_cascade(design.branch(name, 1 + SENSITIVITY_STEP)), f_mid)
        down = corners(bandpass.gm_c_cascade(design.branch(name, 1 - SENSITIVITY_STEP)), f_mid)
        found[name] = (math.log(up.f_low / down.f_low) / span, math.log(up.f_high / down.f_high) / span)
    return found
