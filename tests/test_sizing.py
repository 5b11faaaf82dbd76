# Sizing study checks

import math
from pathlib import Path

import numpy as np
import pytest

from renlet.sizing import analysis, budget, kitdata, probe, report, study, thesis
from renlet.sizing.__main__ import main
from renlet.sizing.network import BOLTZMANN, IDEAL_GM, Capacitor, Conductor, Network, Transconductor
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
    by_hand = 2 * math.pi * sections.f_low_pass * caps["c2_low"] * math.sqrt(2)
    print(f"low-pass gm {result['ideal_gm']['gm_low']} S against {by_hand} S")
    assert result["ideal_gm"]["gm_low"] == pytest.approx(by_hand, rel=1e-9)

    # 2 pi 1139.1 Hz x 39 x 206.045 fF x sqrt 2 = 81.33 nS
    assert caps["c2_low"] == pytest.approx(39 * 206.045e-15, rel=1e-6)
    assert result["ideal_gm"]["gm_low"] == pytest.approx(81.33e-9, rel=1e-3)
    assert result["ideal_gm"]["gm1_high"] == pytest.approx(2 * math.pi * sections.f_high_pass * caps["c_high"] * math.sqrt(2), rel=1e-9)
    assert result["ideal_gm"]["gm2_high"] == pytest.approx(result["ideal_gm"]["gm1_high"] / 2, rel=1e-12)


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
    # 2 x 1.213 x 25.852 mV x 3.5 x 82.17 nS = 18.04 nA, and 2 x 1.5 x 25.852 mV x 3.77 uS = 0.292 uA
    assert analysis.transconductor_current(82.17e-9, 1.213, UT27, 3.5) == pytest.approx(18.04e-9, rel=1e-3)
    assert analysis.follower_current(3.77e-6, 1.5, UT27) == pytest.approx(0.2924e-6, rel=1e-3)
    assert analysis.linear_range(1.213, UT27, 3.5) == pytest.approx(0.2195, abs=5e-4)
    for bad in (-82e-9, 0.0, math.nan, True):
        with pytest.raises(SizingError):
            analysis.transconductor_current(bad, 1.213, UT27, 3.5)


def test_bias_currents_of_the_study(result):
    bias, design = result["bias"], result["design"]
    expected = 2 * bias["n_cell"] * bias["thermal"] * result.targets.linearisation * design.gm_low
    assert bias["currents"]["gm1L"] == pytest.approx(expected, rel=1e-9)
    assert bias["total"] < 5e-6


def test_mirror_branch_error():
    # sqrt 2 x 3.356 mV / 4 um / (1.53 x 25.852 mV) = 3.0 % for a 4/4 pair
    error = analysis.branch_error(16.0, 3.356e-3, 1.53, UT27)
    print(f"4/4 branch error {error:.4%}")
    assert error == pytest.approx(0.0300, abs=2e-4)

    # 2 (3.356 mV / (0.6 % x 1.486 x 25.852 mV))^2 = 424 um2
    area = analysis.branch_area(0.006, 3.356e-3, 1.486, UT27)
    assert area == pytest.approx(424.0, rel=2e-3)
    assert analysis.branch_error(area, 3.356e-3, 1.486, UT27) == pytest.approx(0.006, rel=1e-9)
    assert analysis.branch_error(area * 0.99, 3.356e-3, 1.486, UT27) > 0.006
    assert analysis.branch_correlation(area, area) == pytest.approx(0.5)
    assert analysis.branch_correlation(area, 4 * area) == pytest.approx(0.2)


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
    assert noise["excess"] == pytest.approx(2 * result["bias"]["n_cell"] * 3.5, rel=1e-12)
    assert noise["gm_c"] > noise["resistor"]


def test_noise_refuses_bad_band():
    net = low_pass_section(82e-9, 100.0)
    with pytest.raises(SizingError):
        net.integrated_noise(2000.0, 100.0)
    with pytest.raises(SizingError):
        net.integrated_noise(100.0, 2000.0)


# vcm window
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


def window_of(corners):
    currents = {name: 4e-9 for name in study.TRANSCONDUCTORS + study.FOLLOWERS}
    amplitudes = {name: 0.0 for name in study.TRANSCONDUCTORS}
    return study.headroom(Targets(), {corner.corner: corner for corner in corners}, currents, amplitudes, 0.22)


def test_vcm_window():
    # Tails: 1.2 (0.1 + 0.03) + 0.4 + 0.145 = 0.701 V. Inputs: 1.2 (1.8 - 0.83 - 0.1 + 0.03) + 0.4 - 0.145 = 1.335 V
    room = window_of([synthetic("a", 0.40, 1.8)])
    print(f"window {room['low']} V to {room['high']} V")
    assert room["low"] == pytest.approx(0.701, abs=1e-6)
    assert room["high"] == pytest.approx(1.335, abs=1e-6)
    assert room["low"] < room["vcm"] < room["high"]


@pytest.mark.parametrize("order", [0, 1], ids=["slow_first", "slow_last"])
def test_vcm_window_takes_the_worst_corner(order):
    # The second corner raises the tails' bound to 0.751 V and, at 1.62 V, lowers the inputs' bound to 1.169 V
    probes = [synthetic("a", 0.40, 1.8), synthetic("b", 0.45, 1.62)]
    room = window_of(probes if order == 0 else probes[::-1])
    assert room["low"] == pytest.approx(0.751, abs=1e-6)
    assert room["high"] == pytest.approx(1.169, abs=1e-6)
    assert room["low_at"].endswith("at b") and room["high_at"].endswith("at b")


def test_vcm_window_just_closed():
    # The inputs allow 1.2 (vdd - 0.9) + 0.255 V against 0.701 V at the tails, so the window shuts at vdd = 1.2717 V
    assert window_of([synthetic("a", 0.40, 1.275)])["vcm"] is not None
    closed = window_of([synthetic("a", 0.40, 1.27)])
    print(f"closed window {closed['low']} V to {closed['high']} V")
    assert closed["vcm"] is None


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
