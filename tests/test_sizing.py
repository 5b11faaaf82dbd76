# Sizing study checks

import math
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from renlet.blocks.transconductor import OffsetTriplet
from renlet.primitives.mim import MimArray
from renlet.primitives.mos import FingeredMos
from renlet.sizing import analysis, area, bandpass, budget, kitdata, params, probe, report, study, thesis, window
from renlet.sizing.__main__ import main
from renlet.sizing.network import BOLTZMANN, IDEAL_GM, Capacitor, Conductor, Network, Transconductor, corners
from renlet.sizing.targets import SizingError, Targets, parse_setting

ROOT = Path(__file__).resolve().parent.parent
UT27 = 0.025852

# Kit MIM ratios of a 10 um unit, and the shares
CAP_LOW, CAP_HIGH = 0.873418, 1.135970
SPREAD = budget.Spread(CAP_LOW, CAP_HIGH, 0.02, 0.01, 0.025)
WINDOWS = {"f_low": (160.0, 240.0), "f_high": (960.0, 1440.0)}


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizing")
    print(f"running the sizing study in {folder}")
    return study.run(Targets(), folder)


# Thesis equations
def test_thesis_equations_hold():
    checks = thesis.table_checks() + thesis.band_pass_checks()
    for check in checks:
        print(f"({check.equation}) {check.subject}: {check.holds}")
    assert [check.equation for check in checks if not check.holds] == []
    assert {"2.8", "2.9", "2.13", "2.14", "3.2", "3.5-a", "3.5-b", "3.6", "3.7", "3.8-a", "3.8-b"} <= {c.equation for c in checks}
    unity = thesis.unity_gain_conditions()
    assert unity["low_pass_c1_over_c2"] == 2 and unity["high_pass_r2_over_r1"] == 2


def test_band_pass_from_f0_and_q():
    band = thesis.band_pass(200.0, 1200.0)
    print(f"f0 {band.f0}, Q {band.q}, rebuilt {band.f_low_rebuilt} and {band.f_high_rebuilt}")
    assert band.f0 == pytest.approx(489.9, abs=0.05)
    assert band.q == pytest.approx(0.4899, abs=5e-5)
    assert band.f_low_rebuilt == pytest.approx(200.0, rel=1e-9)
    assert band.f_high_rebuilt == pytest.approx(1200.0, rel=1e-9)


@pytest.mark.parametrize("low, high", [(1200.0, 200.0), (200.0, 200.0), (0.0, 1200.0), (-200.0, 1200.0), (math.nan, 1200.0)],
                         ids=["f_low_above_f_high", "equal", "zero", "negative", "nan"])
def test_band_pass_refuses_bad_cut_offs(low, high):
    with pytest.raises(ValueError):
        thesis.band_pass(low, high)


def test_prototype_cut_offs():
    proto = thesis.Prototype()
    print(f"prototype {proto.f_high} Hz and {proto.f_low} Hz")
    assert proto.f_high == pytest.approx(1326.3, abs=0.05)
    assert proto.f_low == pytest.approx(194.1, abs=0.05)
    assert proto.f_high / proto.measured_high - 1 == pytest.approx(0.1949, abs=5e-4)
    assert proto.f_low / proto.measured_low - 1 == pytest.approx(0.0216, abs=5e-4)
    with pytest.raises(ValueError):
        thesis.rc_corner(-12e3, 10e-9)
    with pytest.raises(ValueError):
        thesis.rc_corner(12e3, 0.0)


# Corner windows
def test_stacked_edges():
    # 160 / (0.98 0.99 0.975 / 1.13597) = 192.14 Hz and 240 / (1.02 1.01 1.025 / 0.873418) = 198.51 Hz
    print(f"down {SPREAD.down:.5f}, up {SPREAD.up:.5f}")
    assert SPREAD.down == pytest.approx(0.83272, abs=5e-5)
    assert SPREAD.up == pytest.approx(1.20899, abs=5e-5)
    edges = budget.stacked_edges(195.3, 1172.0, WINDOWS, SPREAD)
    assert all(edge.passes for edge in edges)
    assert [edge.value for edge in edges] == pytest.approx([162.63, 236.12, 975.95, 1416.94], abs=0.02)


@pytest.mark.parametrize("f_low, f_high, failing", [
    (192.0, 1172.0, "f_low low edge"),
    (198.7, 1172.0, "f_low high edge"),
    (195.3, 1152.5, "f_high low edge"),
    (195.3, 1191.5, "f_high high edge"),
], ids=["f_low_low", "f_low_high", "f_high_low", "f_high_high"])
def test_stacked_edge_just_past_fails(f_low, f_high, failing):
    edges = {edge.name: edge for edge in budget.stacked_edges(f_low, f_high, WINDOWS, SPREAD)}
    print({name: round(edge.value, 2) for name, edge in edges.items()})
    assert [name for name, edge in edges.items() if not edge.passes] == [failing]
    assert edges[failing].margin < 0


@pytest.mark.parametrize("f_low, f_high", [(192.3, 1172.0), (198.4, 1172.0), (195.3, 1153.0), (195.3, 1190.9)],
                         ids=["f_low_low", "f_low_high", "f_high_low", "f_high_high"])
def test_stacked_edge_just_inside_passes(f_low, f_high):
    assert all(edge.passes for edge in budget.stacked_edges(f_low, f_high, WINDOWS, SPREAD))


def test_section_frequencies_centre_the_corners(result):
    centred = result["centred"]
    print(f"centred {centred['f_low'].nominal} Hz and {centred['f_high'].nominal} Hz")
    assert centred["f_low"].nominal == pytest.approx(math.sqrt(192.14 * 198.51), abs=0.05)
    assert centred["f_high"].nominal == pytest.approx(math.sqrt(1152.85 * 1191.08), abs=0.1)
    assert centred["f_low"].margin == pytest.approx(centred["f_high"].margin, rel=1e-9)

    # The calibrated network holds the centred corners, with the low-pass section above the upper corner
    nominal = result["nominal"]
    assert nominal.f_low == pytest.approx(centred["f_low"].nominal, rel=1e-6)
    assert nominal.f_high == pytest.approx(centred["f_high"].nominal, rel=1e-6)
    sections = result["sections"]
    assert sections.f_high_pass > centred["f_low"].nominal
    assert sections.f_low_pass < centred["f_high"].nominal
    assert result["mim"]["cap_low"] == pytest.approx(CAP_LOW, abs=1e-5)
    assert result["mim"]["cap_high"] == pytest.approx(CAP_HIGH, abs=1e-5)


def test_spread_refuses_swapped_cap_corners():
    with pytest.raises(SizingError):
        budget.Spread(CAP_HIGH, CAP_LOW, 0.02, 0.01, 0.025)
    with pytest.raises(SizingError):
        budget.stacked_edges(1172.0, 195.3, WINDOWS, SPREAD)


# Transconductors
def test_section_gm_by_hand(result):
    sections, caps = result["sections"], result["capacitors"]
    c2 = caps["c2_low"] + caps["drawn"].c_y
    by_hand = 2 * math.pi * sections.f_low_pass * math.sqrt(caps["c1_low"] * c2)
    print(f"low-pass gm {result['ideal_gm']['gm_low']} S against {by_hand} S")
    assert result["ideal_gm"]["gm_low"] == pytest.approx(by_hand, rel=1e-9)

    # 89 and 32 units of 206.045 fF with 1.416 pF on y: 2 pi 1139.1 Hz sqrt(18.338 pF x 8.009 pF) = 86.74 nS
    assert caps["c1_units"] == 89 and caps["c2_units"] == 32
    assert caps["c2_low"] == pytest.approx(32 * 206.045e-15, rel=1e-6)
    assert result["ideal_gm"]["gm_low"] == pytest.approx(86.74e-9, rel=1e-3)
    assert result["ideal_gm"]["gm1_high"] == pytest.approx(2 * math.pi * sections.f_high_pass * caps["c_high"] * math.sqrt(2), rel=1e-9)
    assert result["ideal_gm"]["gm2_high"] == pytest.approx(result["ideal_gm"]["gm1_high"] / 2, rel=1e-12)


def test_low_pass_units_restore_q():
    # Q read from the section's own response: |H| at f0 is Q for a second-order low-pass
    unit, cin = 206.045e-15, 0.708e-12
    drawn = bandpass.low_pass_units(39, unit, cin)
    print(drawn)
    gm = 80e-9
    net = Network(output="y1")
    net.add(Transconductor("gm1L", "in", "x1", "x1", gm))
    net.add(Transconductor("gm2La", "x1", "y1", "y1", gm))
    net.add(Transconductor("gm2Lb", "y1", "x1", "x1", gm))
    net.add(Capacitor("C1L", "x1", "o1", drawn.c1_units * unit))
    net.add(Capacitor("C2L", "y1", "0", drawn.c2_units * unit + drawn.c_y))
    net.add(Capacitor("Cx", "x1", "0", drawn.c_x))
    net.add(Transconductor("F1", "y1", "o1", "o1", IDEAL_GM))
    f0 = gm / (2 * math.pi * math.sqrt((drawn.c2_units * unit + drawn.c_y) * (drawn.c1_units * unit + drawn.c_x)))
    assert abs(net.response([f0])[0]) == pytest.approx(drawn.q, rel=1e-6)
    assert drawn.q == pytest.approx(1 / math.sqrt(2), abs=0.005)

    # Without the cells the plan's 2:1 comes back, and a capacitance past C2 is refused
    assert bandpass.low_pass_units(39, unit, 0.0) == bandpass.LowPassUnits(78, 39, 0.0, 0.0, pytest.approx(1 / math.sqrt(2)))
    with pytest.raises(SizingError):
        bandpass.low_pass_units(3, unit, 0.71e-12)
    with pytest.raises(SizingError):
        bandpass.low_pass_units(39.0, unit, 0.71e-12)


def test_gm_pole_in_the_network():
    # One cell into a conductance equal to its gm: the gain falls 3 dB more at the pole than at DC
    net = Network(output="o")
    net.add(Transconductor("cell", "in", "0", "o", 1e-6, pole=1e3))
    net.add(Conductor("load", "o", "0", 1e-6, noisy=False))
    low, at_pole = (abs(value) for value in net.response([1.0, 1e3]))
    assert low == pytest.approx(1.0, rel=1e-5)
    assert 20 * math.log10(at_pole / low) == pytest.approx(-3.0103, abs=1e-3)
    with pytest.raises(SizingError):
        Network().add(Transconductor("cell", "in", "0", "o", 1e-6, pole=0.0))


def test_sensitivity_against_a_perturbed_solve(result):
    # A 3 % step of the high-pass gm2 cell's current, solved again, against the finite difference
    design, f_mid = result["design"], result.targets.f_mid
    base = corners(bandpass.gm_c_cascade(design), f_mid)
    moved = corners(bandpass.gm_c_cascade(design.branch("gm2H", 1.03)), f_mid)
    low, high = result["sensitivities"]["gm2H"]
    print(f"gm2H: f_low {math.log(moved.f_low / base.f_low) / math.log(1.03):.4f} against {low:.4f}")
    assert math.log(moved.f_low / base.f_low) == pytest.approx(low * math.log(1.03), rel=0.02)
    assert math.log(moved.f_high / base.f_high) == pytest.approx(high * math.log(1.03), rel=0.05)
    for column in (0, 1):
        assert sum(value[column] for value in result["sensitivities"].values()) == pytest.approx(1.0, abs=0.05)
    with pytest.raises(SizingError):
        design.branch("gm9", 1.01)
    with pytest.raises(SizingError):
        design.branch("gm2H", -1.0)


def test_cell_cost_ends_at_the_design(result):
    both = result["cells"]["cases"]["both"]
    design, ideal = result["design"], result["cells"]["ideal"]
    assert both["low"] == pytest.approx(design.gm_low / ideal.gm_low, rel=1e-6)
    assert both["after"].gain_mid_db == pytest.approx(result["nominal"].gain_mid_db, abs=1e-6)
    ideal_corners = result["cells"]["ideal_corners"]
    assert result["cells"]["cases"]["input capacitance"]["before"].f_high < ideal_corners.f_high
    assert result["cells"]["cases"]["gm bandwidth"]["before"].f_high > ideal_corners.f_high


def low_pass_section(gm, ratio):
    net = Network(output="o1")
    go = gm / ratio if math.isfinite(ratio) else 0.0
    net.add(Transconductor("gm1L", "in", "x1", "x1", gm, go))
    net.add(Transconductor("gm2La", "x1", "y1", "y1", gm, go))
    net.add(Transconductor("gm2Lb", "y1", "x1", "x1", gm, go))
    net.add(Capacitor("C1L", "x1", "o1", 16e-12))
    net.add(Capacitor("C2L", "y1", "0", 8e-12))
    net.add(Transconductor("F1", "y1", "o1", "o1", IDEAL_GM))
    return net


def test_output_conductance_lowers_gain(result):
    # At DC y/vin = 1 / (2 (1 + a)^2 - 1) with a = go/gm, which is -0.342 dB for gm/go = 100
    for ratio, expected in ((100.0, 1 / (2 * 1.01**2 - 1)), (math.inf, 1.0)):
        gain = abs(low_pass_section(82e-9, ratio).response([1e-3])[0])
        print(f"gm/go {ratio}: low-pass DC gain {gain:.6f} against {expected:.6f}")
        assert gain == pytest.approx(expected, rel=1e-6)
    assert 20 * math.log10(1 / (2 * 1.01**2 - 1)) == pytest.approx(-0.342, abs=1e-3)
    assert result["nominal"].gain_mid_db < result["without_go"].gain_mid_db - 0.2


def test_output_buffer_outside_loops(result):
    cases = result["loads"]
    for name, found in cases.items():
        print(f"{name}: {found}")
        assert found.f_low == pytest.approx(result["nominal"].f_low, rel=1e-3)
        assert found.f_high == pytest.approx(result["nominal"].f_high, rel=1e-3)

    # 10 MOhm against the buffer: (gm + go) / (gm + go + 1/R)
    gm = result["design"].follower_gm[2]
    go = gm / result.targets.follower_gain
    drop = 20 * math.log10((gm + go) / (gm + go + 1 / result.targets.load_r))
    measured = cases["rated (20 pF and 10 MOhm)"].gain_mid_db - cases["20 pF alone"].gain_mid_db
    print(f"load drop {measured:.4f} dB against {drop:.4f} dB")
    assert measured == pytest.approx(drop, abs=0.005)


# Bias
def test_bias_current_by_hand():
    # Centre pair 2 tail units at 1/2, offset pairs 3 units each at 2 x 11 / 144: (1 + 0.9167) / 8 = 0.23958
    assert analysis.triplet_efficiency(OffsetTriplet()) == pytest.approx(0.239583, rel=1e-5)
    assert analysis.triplet_tail_units(OffsetTriplet()) == 8
    # A plain pair (offset 1 everywhere) gives 1/2
    assert analysis.triplet_efficiency(replace(OffsetTriplet(), offset=2, centre_tail=1, offset_tail=1)) == pytest.approx((0.5 + 2 * 4 / 9) / 3)
    assert analysis.follower_current(3.77e-6, 1.5, UT27) == pytest.approx(0.2924e-6, rel=1e-3)
    assert analysis.linear_range(1.213, UT27, 3.5) == pytest.approx(0.2195, abs=5e-4)
    for bad in (-82e-9, 0.0, math.nan, True):
        with pytest.raises(SizingError):
            analysis.follower_current(bad, 1.213, UT27)


def test_bias_currents_of_the_study(result):
    bias, design = result["bias"], result["design"]
    # Between the measured 1.630 nA for 29.124 nS and 4.717 nA for 82.177 nS, straight in log-log
    slope = math.log(4.717 / 1.630) / math.log(82.177 / 29.124)
    pin = 4.717e-9 * (design.gm_low / 82.177e-9) ** slope
    assert bias["pins"]["gm1L"] == pytest.approx(pin, rel=1e-9)
    assert bias["currents"]["gm1L"] == pytest.approx(pin * 11 / 3, rel=1e-9)
    assert bias["pins"]["F3"] == pytest.approx(bias["tails"]["F3"] / 4, rel=1e-12)
    assert bias["total"] < 5e-6


def test_cell_table_by_hand():
    table = ((1e-9, 10.0), (4e-9, 40.0), (8e-9, 40.0))
    assert bandpass.along(2e-9, table) == pytest.approx(20.0)
    assert bandpass.along(6e-9, table[::-1]) == pytest.approx(40.0)
    assert bandpass.along(0.5e-9, table) == pytest.approx(5.0)
    assert bandpass.along(16e-9, table) == pytest.approx(40.0)
    for bad in ((), ((1e-9, 10.0),), ((1e-9, -1.0), (2e-9, 3.0))):
        with pytest.raises(SizingError):
            bandpass.along(2e-9, bad)
    with pytest.raises(SizingError):
        Targets().changed(cell_gm=(14.8e-9, 29.1e-9))
    with pytest.raises(SizingError):
        Targets().changed(cell_gm=(29.1e-9, 14.8e-9, 82.2e-9))


def test_branch_correlation():
    # Two branches of equal area on one reference share half their variance, and a branch four times larger a fifth
    assert analysis.branch_correlation(400.0, 400.0) == pytest.approx(0.5)
    assert analysis.branch_correlation(400.0, 1600.0) == pytest.approx(0.2)
    with pytest.raises(SizingError):
        analysis.branch_correlation(0.0, 400.0)


@pytest.mark.parametrize("weights", [(0.5, 0.25, 0.25), (0.25, 0.5, 0.25), (0.25, 0.25, 0.5)], ids=["first", "middle", "last"])
def test_corner_sigma_any_order(weights):
    # 0.6 % sqrt(0.375 + 0.5 x 0.625) = 0.4975 %
    assert analysis.corner_sigma(0.006, 0.5, weights) == pytest.approx(0.006 * math.sqrt(0.6875), rel=1e-12)


# Linearity
def test_third_harmonic_by_hand():
    # One tanh cell into a resistor: HD3 = A^2 / (12 V_L^2)
    net = Network(output="o")
    net.add(Transconductor("cell", "in", "0", "o", 1e-6))
    net.add(Conductor("load", "o", "0", 1e-3, noisy=False))
    amplitude, scale = 0.05, 0.2
    found = analysis.third_harmonic(net, 1000.0, amplitude * 1e-6 / 1e-3, {"cell": scale})
    print(f"HD3 {found.hd3} against {amplitude**2 / (12 * scale**2)}")
    assert found.amplitude["cell"] == pytest.approx(amplitude, rel=1e-9)
    assert found.hd3 == pytest.approx(amplitude**2 / (12 * scale**2), rel=1e-9)

    # The cubic term against an FFT of the tanh itself, at a tenth of V_L
    phase = np.arange(4096) * 2 * np.pi / 4096
    small = scale / 10
    spectrum = np.abs(np.fft.rfft(scale * np.tanh(small * np.cos(phase) / scale)))
    assert spectrum[3] / spectrum[1] == pytest.approx(small**2 / (12 * scale**2), rel=0.01)
    with pytest.raises(SizingError):
        analysis.third_harmonic(net, 1000.0, 0.05, {})


def test_second_harmonic_by_hand():
    # One square-law cell into a resistor: HD2 at the output is the cell's own, b a / 2
    net = Network(output="o")
    net.add(Transconductor("cell", "in", "0", "o", 1e-6))
    net.add(Conductor("load", "o", "0", 1e-3, noisy=False))
    amplitude, row_peak = 0.05, 0.1
    found = analysis.second_harmonic(net, 1000.0, amplitude * 1e-6 / 1e-3, row_peak, ["cell"])
    assert found.amplitude["cell"] == pytest.approx(amplitude, rel=1e-9)
    assert found.weight["cell"] == pytest.approx(amplitude / row_peak, rel=1e-9)
    assert found.limit(0.01) == pytest.approx(0.01 * row_peak / amplitude, rel=1e-9)

    # Two cells add in magnitude, whichever is larger
    for first, second in ((1e-6, 3e-6), (3e-6, 1e-6)):
        pair = Network(output="o")
        pair.add(Transconductor("a", "in", "0", "o", first))
        pair.add(Transconductor("b", "in", "0", "o", second))
        pair.add(Conductor("load", "o", "0", 1e-3, noisy=False))
        found = analysis.second_harmonic(pair, 1000.0, 0.01, row_peak, ["a", "b"])
        drive = 0.01 / ((first + second) / 1e-3)
        each = {"a": first, "b": second}
        for name, gm in each.items():
            assert found.weight[name] == pytest.approx(gm * drive**2 / row_peak / 1e-3 / 0.01, rel=1e-9)
        assert found.limit(0.01) == pytest.approx(0.01 / (drive / row_peak), rel=1e-9)

    # Refuse a missing cell, no cell and a peak of zero
    with pytest.raises(SizingError):
        analysis.second_harmonic(net, 1000.0, 0.05, row_peak, ["other"])
    with pytest.raises(SizingError):
        analysis.second_harmonic(net, 1000.0, 0.05, row_peak, [])
    with pytest.raises(SizingError):
        analysis.second_harmonic(net, 1000.0, 0.05, 0.0, ["cell"])


@pytest.mark.parametrize("hd3_db, expected_db", [(-46.8, -42.33), (-60.0, -41.06)])
def test_second_harmonic_budget(hd3_db, expected_db):
    # sqrt(10^(-41/10) - 10^(hd3/10)) beside a -40 dB row and 1 dB of margin
    budget = analysis.second_harmonic_budget(-40.0, 1.0, 10 ** (hd3_db / 20))
    assert 20 * math.log10(budget) == pytest.approx(expected_db, abs=0.01)


@pytest.mark.parametrize("hd3_db", [-40.99, -40.5])
def test_second_harmonic_budget_refuses_a_spent_row(hd3_db):
    # Just past the row less its margin, and past the row itself
    with pytest.raises(SizingError):
        analysis.second_harmonic_budget(-40.0, 1.0, 10 ** (hd3_db / 20))


def test_cell_hd2_rows_take_the_study_limit(result):
    own = tomllib.loads((ROOT / "signoff/transconductor.own.toml").read_text())
    limit = round(20 * math.log10(result["linearity"]["hd2_limit"]), 1)
    rows = [spec for spec in own["spec"] if spec["name"].startswith("hd2_")]
    print(f"study's cell HD2 limit {limit} dB; rows " + ", ".join(f"{spec['name']} {spec['max']}" for spec in rows))
    assert len(rows) == 6
    assert all(spec["max"] == limit for spec in rows)


def test_thd_target(result):
    # -40 dB at 290 mVpp is -40 - 40 log10(1.45) = -46.45 dB at 200 mVpp
    assert result["linearity"]["thd_target"] == pytest.approx(-46.455, abs=1e-3)
    full, low = result["linearity"]["full"].hd3, result["linearity"]["distortion"].hd3
    assert full / low == pytest.approx(1.45**2, rel=1e-9)


# Noise
def test_noise_budget(result):
    # A grounded transconductor on C: (2 kT excess / (pi C)) (atan(b/fc) - atan(a/fc)), kT/C times the excess over all frequencies
    gm, c, excess = 80e-9, 8e-12, 8.0
    net = Network(output="o", celsius=27.0)
    net.add(Transconductor("cell", "0", "o", "o", gm, 0.0, excess))
    net.add(Capacitor("c", "o", "0", c))
    corner = gm / (2 * math.pi * c)
    low, high = corner / 100, corner * 100
    rms, shares = net.integrated_noise(low, high)
    kt = BOLTZMANN * 300.15
    by_hand = math.sqrt(2 * kt * excess / (math.pi * c) * (math.atan(high / corner) - math.atan(low / corner)))
    print(f"noise {rms} V against {by_hand} V; kT/C x excess {math.sqrt(kt * excess / c)} V")
    assert rms == pytest.approx(by_hand, rel=2e-3)
    assert shares == {"cell": pytest.approx(1.0)}

    # The study's dynamic range from its own noise
    noise = result["noise"]
    swing = result.targets.full_swing_vpp / (2 * math.sqrt(2))
    assert noise["dr"] == pytest.approx(20 * math.log10(swing / noise["gm_c"]), rel=1e-12)
    assert noise["needed_vpp"] == pytest.approx(10 ** 2.5 * noise["gm_c"] * 2 * math.sqrt(2), rel=1e-12)
    assert noise["excess"] == pytest.approx(8.51, rel=1e-12)
    assert noise["gm_c"] > noise["resistor"]


def test_noise_refuses_bad_band():
    net = low_pass_section(82e-9, 100.0)
    with pytest.raises(SizingError):
        net.integrated_noise(2000.0, 100.0)
    with pytest.raises(SizingError):
        net.integrated_noise(100.0, 2000.0)


# vcm window
def made_window(corner, low, high):
    if low is None:
        return window.Window(corner, None, None, "", "", -0.02, 0.9, "b1", 0)
    return window.Window(corner, low, high, "tail_a", "b1", 0.2, (low + high) / 2, "b1", 1)


def test_vcm_at_the_centre_of_the_common_window():
    # Cell a allows 0.80 V to 0.95 V, cell b 0.76 V to 0.94 V: common 0.80 V to 0.94 V, centre 0.87 V
    probed = {"a": {"tt_27": made_window("tt_27", 0.80, 0.95)}, "b": {"sf_0": made_window("sf_0", 0.76, 0.94)}}
    every, vcm, slack = study.choose_vcm(probed)
    print(every.describe())
    assert (every.low, every.high) == (0.80, 0.94)
    assert every.low_corner == "a at tt_27" and every.high_corner == "b at sf_0"
    assert vcm == pytest.approx(0.87)
    assert slack == pytest.approx(0.07)


@pytest.mark.parametrize("order", [0, 1], ids=["narrow_first", "narrow_last"])
def test_vcm_takes_the_worst_cell(order):
    windows = [("a", made_window("ss_0", 0.70, 1.10)), ("b", made_window("fs_0_1v62", 0.78, 0.90))]
    probed = dict(windows if order == 0 else windows[::-1])
    probed = {name: {found.corner: found} for name, found in probed.items()}
    every, vcm, _ = study.choose_vcm(probed)
    assert (every.low, every.high) == (0.78, 0.90)
    assert vcm == pytest.approx(0.84)


def test_vcm_window_just_closed():
    # Just open at 1 mV, then closed by 1 mV, then empty at one corner
    assert study.choose_vcm({"a": {"x": made_window("x", 0.80, 0.90)}, "b": {"y": made_window("y", 0.899, 1.0)}})[1] is not None
    for probed in ({"a": {"x": made_window("x", 0.80, 0.90)}, "b": {"y": made_window("y", 0.901, 1.0)}},
                   {"a": {"x": made_window("x", 0.80, 0.90)}, "b": {"y": made_window("y", None, None)}}):
        every, vcm, slack = study.choose_vcm(probed)
        print(every.describe())
        assert every.empty and vcm is None and slack is None
    with pytest.raises(SizingError):
        study.choose_vcm({})


def synthetic(name, vt, vdd, celsius=27.0):
    """A corner whose nfet source sits at (Vg - vt) / 1.2 - 30 mV per octave of current above 1 nA."""
    gate = np.arange(0.2, 1.7001, 0.005)
    grid = np.array([0.5e-9 * 2**i for i in range(6)]) * probe.ptat(celsius)
    octaves = np.log2(grid / 1e-9)
    sources = np.array([[(g - vt) / 1.2 - 0.03 * o for o in octaves] for g in gate])
    diodes = 0.8 + 0.03 * octaves
    return probe.CornerProbe(name, "tt", celsius, vdd, gate,
                             {"input": sources, "follower_input": sources},
                             {"load": diodes, "follower_load": diodes},
                             {"input": grid, "follower_input": grid, "load": grid, "follower_load": grid})


def test_probe_refuses_garbled_output():
    devices = [probe.Device("input", "n", 10.0, 2.0, (1e-9, 2e-9)), probe.Device("load", "p", 20.0, 2.0, (1e-9, 2e-9))]
    corner = probe.CORNERS[0]
    points = int(round((probe.SWEEP[1] - probe.SWEEP[0]) / probe.SWEEP[2])) + 1
    rows = [f"{0.2 + i * 0.005} {0.1 + i * 0.004} {0.2 + i * 0.005} {0.09 + i * 0.004}" for i in range(points)]
    diodes = "diode load_0 = 1.0\ndiode load_1 = 0.97\n"
    probe.parse(diodes, "\n".join(rows), devices, corner, 1.8)
    for output, sweep in [
        ("", "\n".join(rows)),
        ("diode load_0 = 1.0\ndiode load_1 = abc\n", "\n".join(rows)),
        (diodes + "diode load_1 = 0.97\n", "\n".join(rows)),
        (diodes, "\n".join(rows[:-1])),
        (diodes, "\n".join(rows[:-1] + ["0.2 0.1 nan"])),
        (diodes, "\n".join(rows[:-1] + ["1.7 0.1 1.7 0.1"])),
        (diodes, "\n".join(rows[:5] + ["x y z w"] + rows[6:])),
    ]:
        with pytest.raises(SizingError):
            probe.parse(output, sweep, devices, corner, 1.8)


def test_probe_refuses_current_outside_grid():
    corner = synthetic("a", 0.40, 1.8)
    with pytest.raises(SizingError):
        corner.source_voltage("input", 0.9, 1e-6)
    with pytest.raises(SizingError):
        corner.gate_for_source("input", 5.0, 2e-9)


# Garbled inputs
@pytest.mark.parametrize("changes", [
    {"lp_c2_units": -39}, {"hp_c_units": 0}, {"lp_c2_units": 39.5}, {"f_low_spec": 1300.0},
    {"linearisation": math.nan}, {"mim_unit_um": 5.0}, {"load_c": -20e-12}, {"noise_band": (2000.0, 100.0)},
    {"thd_swing_vpp": 0.3}, {"gain_min_db": 2.0}, {"share_gm": 0.6}, {"reference_current": math.inf},
], ids=["negative_capacitor", "zero_capacitor", "fractional_units", "f_low_above_f_high", "nan", "small_unit",
        "negative_load", "band_downwards", "thd_swing_above_full", "gain_window", "share", "inf"])
def test_targets_refuse_garbled_values(changes):
    with pytest.raises(SizingError) as caught:
        Targets().changed(**changes)
    print(caught.value)


def test_network_refuses_negative_capacitor():
    with pytest.raises(SizingError):
        Network().add(Capacitor("c", "a", "0", -1e-12))
    with pytest.raises(SizingError):
        Network().add(Transconductor("gm", "in", "a", "a", -1e-9))


@pytest.mark.parametrize("text", ["mim_unit_um", "nothing=1", "mim_unit_um=abc", "noise_band=100"],
                         ids=["no_value", "unknown", "not_a_number", "short_band"])
def test_settings_refuse_garbled_text(text):
    with pytest.raises(SizingError):
        Targets().changed(**parse_setting(text, Targets()))


def test_empty_target_is_named():
    with pytest.raises(SizingError) as caught:
        parse_setting("=1", Targets())
    print(caught.value)
    assert "empty" in str(caught.value)


@pytest.mark.parametrize("text, expected", [("39", 39), ("39.0", 39), (" 40.000 ", 40)])
def test_unit_count_with_a_zero_fraction(text, expected):
    assert parse_setting(f"lp_c2_units={text}", Targets()) == {"lp_c2_units": expected}


@pytest.mark.parametrize("text, words", [("39.5", "not a whole number"), ("inf", "not a whole number"), ("abc", "not a number")])
def test_unit_count_refuses_a_fraction(text, words):
    with pytest.raises(SizingError) as caught:
        parse_setting(f"lp_c2_units={text}", Targets())
    print(caught.value)
    assert words in str(caught.value)


def test_thesis_raises_the_study_error():
    with pytest.raises(SizingError):
        thesis.band_pass(1200.0, 200.0)
    with pytest.raises(SizingError):
        thesis.rc_corner(-12e3, 10e-9)


def test_command_line_fails_on_a_bad_target(tmp_path, capsys):
    assert main(["--set", "lp_c2_units=-39", "--out", str(tmp_path / "sizing.md"), "--work", str(tmp_path)]) == 1
    assert "lp_c2_units" in capsys.readouterr().err
    assert not (tmp_path / "sizing.md").exists()


def test_kit_files_missing_a_parameter(tmp_path):
    folder = kitdata.kit_folder()
    for name in kitdata.CAP_FILES.values():
        text = (folder / name).read_text()
        (tmp_path / name).write_text(text)
    kitdata.mim_corners(tmp_path)
    path = tmp_path / kitdata.CAP_FILES["cap_high"]
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "sw_cap_mim_dw" not in line))
    with pytest.raises(SizingError):
        kitdata.mim_corners(tmp_path)
    path.unlink()
    with pytest.raises(SizingError):
        kitdata.mim_corners(tmp_path)


def test_kit_root_must_be_set(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SizingError):
        kitdata.kit_folder()


# Report
def test_report_is_current(result):
    committed = (ROOT / "doc" / "sizing.md").read_text()
    rebuilt = report.markdown(result, [])
    assert committed.splitlines()[0] == f"<!-- Generated by {report.GENERATOR}; do not edit. -->"
    assert rebuilt == committed, "doc/sizing.md differs from the study; run python -m renlet.sizing"


def test_parameters_are_current(result):
    # Keep the fresh copy where the band-pass configuration's [[rebuilt]] entry compares it
    fresh = params.spice(params.from_study(result))
    built = ROOT / "build" / "sizing" / params.FILE.name
    built.parent.mkdir(parents=True, exist_ok=True)
    built.write_text(fresh)
    print(f"wrote {built}")
    assert fresh == params.FILE.read_text(), f"{params.FILE.name} differs from the study; run python -m renlet.sizing"


# Area
@pytest.mark.parametrize("counts", [(89, 32), (78, 78), (8, 8)], ids=["low_pass", "high_pass", "gallery"])
def test_area_forecast_against_generated_array(counts):
    array = MimArray("10", "10", counts)
    x0, y0, x1, y1 = array.layout().bbox()
    drawn = (x1 - x0) * (y1 - y0) / 1e6
    forecast = area.mim_area(array)
    print(f"{array.name}: forecast {forecast:.0f} um2 against {drawn:.0f} um2 drawn")
    assert forecast == pytest.approx(drawn, rel=0.05)


def test_cell_area_by_hand():
    # One 2/8 nfet of 22 fingers: its own drawn box times the routing factor, with one ring around the square
    x0, y0, x1, y1 = FingeredMos("nfet_01v8", "2", "8", 22).layout().bbox()
    devices = (x1 - x0) * (y1 - y0) / 1e6

    class One:
        name = "one"

        def spice_lines(self):
            return ["XM1 d g s b sky130_fd_pr__nfet_01v8 W=2 L=8 mult=22 m=22"]

    found = area.cell_area(One())
    side = math.sqrt(devices * area.ROUTING)
    ring = (side + 1.2 + 0.82) ** 2 - side**2
    assert found.devices == pytest.approx(devices)
    assert found.total == pytest.approx(devices * area.ROUTING + ring, rel=1e-6)

    class Garbled(One):
        def spice_lines(self):
            return ["XM1 d g s b sky130_fd_pr__nfet_01v8 W=2 L=8 mult=2 m=22"]

    with pytest.raises(SizingError):
        area.cell_area(Garbled())
    with pytest.raises(SizingError):
        area.forecast([], [One()], [One()], [One()])
