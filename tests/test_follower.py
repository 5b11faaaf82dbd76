# Follower descriptions and the methods of their benches

import cmath
import math
import re
from pathlib import Path

import pytest

from netlist_checks import check_netlist
from ngspice_run import kit_library, read_values, run_deck
from renlet.blocks import gallery
from renlet.blocks.follower import FOLLOWERS, TAIL_RATIO, Follower
from renlet.blocks.transconductor import PORTS, Composite, nfet, pfet
from renlet.emit import spice
from renlet.sizing import params as study
from renlet.units import GridError, UnitError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches/follower"
METHODS = ROOT / "benches/methods"

# Each cell's suffix in the benches' figure names, and the load it drives
SUFFIX = {"follower_lp": "lp", "follower_hp": "hp", "buffer_out": "out"}
LOAD_F = {"follower_lp": 35.41e-12, "follower_hp": 1.00e-12, "buffer_out": 21e-12}
LOAD_OHM = {"buffer_out": 10e6}

# Each cell's bias current in the study's parameter file
BIAS = {"follower_lp": "ib_flp", "follower_hp": "ib_fhp", "buffer_out": "ib_fout"}


# Describe the cells
@pytest.mark.parametrize("desc", FOLLOWERS, ids=lambda desc: desc.name)
def test_netlist(desc):
    check_netlist(desc, PORTS)


def test_gallery_holds_the_three_sizes():
    assert [desc.name for desc in gallery.GROUPS["follower"]] == ["follower_lp", "follower_hp", "buffer_out"]


@pytest.mark.parametrize("desc", FOLLOWERS, ids=lambda desc: desc.name)
def test_tail_copies_bias_four_times(desc):
    counts = {}
    for line in desc.spice_lines():
        fields = line.split()
        counts[fields[0]] = int(fields[-1].split("=")[1])
    reference = [count for name, count in counts.items() if name.startswith("XMref")]
    tail = [count for name, count in counts.items() if name.startswith("XMtail")]
    print(f"reference {reference}, tail {tail}")
    assert reference and len(reference) == len(tail)
    assert all(t == TAIL_RATIO * r for r, t in zip(reference, tail))
    assert TAIL_RATIO == 4


def test_composite_spans_drain_to_source():
    desc = Follower("probe", input=nfet("4", "1"), load=pfet("4", "4"),
                    tail=Composite(nfet("16", "0.5"), nfet("4", "2")), reference_units=2)
    lines = {line.split()[0]: line.split() for line in desc.spice_lines()}
    print(lines)
    assert lines["XMtailu"][1:4] == ["tail", "bias", "tail_m"]
    assert lines["XMtaill"][1:4] == ["tail_m", "bias", "vss"]
    assert lines["XMtailu"][-1] == "m=8" and lines["XMrefl"][-1] == "m=2"


def test_gate_area_by_hand():
    desc = Follower("probe", input=nfet("10", "1"), input_units=4, load=pfet("20", "2"), load_units=2,
                    tail=Composite(nfet("16", "0.5"), nfet("4", "2")))
    expected = 2 * 4 * 10 * 1 + 2 * 2 * 20 * 2 + 5 * (16 * 0.5 + 4 * 2)
    print(f"gate area {desc.gate_area_um2()} um2, by hand {expected} um2")
    assert desc.gate_area_um2() == pytest.approx(expected)


@pytest.mark.parametrize("desc", FOLLOWERS, ids=lambda desc: desc.name)
def test_saturated_nets_are_in_the_cell(desc):
    nets = {net for line in desc.spice_lines() for net in line.split()[1:5]}
    labels = [label for label, _, _ in desc.saturated()]
    assert labels == ["in1", "in2", "tail", "ref", "load1", "load2"]
    for label, high, low in desc.saturated():
        assert high in nets and low in nets, label


def test_op_bench_probes_the_saturated_devices():
    """The op bench's drain-source probes, mapped back to cell nets, equal saturated() in order."""
    text = (BENCHES / "op.sp").read_text()
    node = {"x{$step}.o{$cell}": "out", "x{$step}.v{$cell}": "vdd", "x{$step}.b{$cell}": "bias"}
    probes = []
    for index, expression in re.findall(r"^\s*let s\[(\d)\] = (.+)$", text, re.M):
        terms = re.findall(r"v\(([^)]*)\)", expression)
        nets = [node.get(term) or term.removeprefix("x{$step}.x{$cell}.") for term in terms]
        probes.append(tuple(nets) if len(nets) == 2 else (nets[0], "vss"))
    labels = re.search(r"foreach name ([\w ]+)$", text, re.M).group(1).split()
    print(probes, labels)
    for desc in FOLLOWERS:
        assert [(label, high, low) for label, (high, low) in zip(labels, probes)] == desc.saturated()


@pytest.mark.parametrize("make, error, field", [
    pytest.param(lambda: Follower("f", input=pfet("4", "1"), load=pfet("4", "4"), tail=nfet("2", "2")),
                 UnitError, "input", id="pfet_input"),
    pytest.param(lambda: Follower("f", input=nfet("4", "1"), load=nfet("4", "4"), tail=nfet("2", "2")),
                 UnitError, "load", id="nfet_load"),
    pytest.param(lambda: Follower("f", input=nfet("4", "1"), load=pfet("4", "4"),
                                  tail=Composite(pfet("2", "1"), pfet("1", "8"))),
                 UnitError, "tail", id="pfet_tail"),
    pytest.param(lambda: Follower("f", input=nfet("4", "1"), load=pfet("4", "4"), tail="nfet 2/2"),
                 UnitError, "tail", id="garbled_tail"),
    pytest.param(lambda: Follower("f", input=nfet("4", "1"), load=pfet("4", "4"), tail=nfet("2", "2"), input_units=0),
                 GridError, "input_units", id="no_inputs"),
    pytest.param(lambda: Follower("f", input=nfet("4", "1"), load=pfet("4", "4"), tail=nfet("2", "2"), load_units=-1),
                 GridError, "load_units", id="negative_load"),
    pytest.param(lambda: Follower("f", input=nfet("4", "1"), load=pfet("4", "4"), tail=nfet("2", "2"),
                                  reference_units=1.5), UnitError, "reference_units", id="fraction_reference"),
    pytest.param(lambda: Follower("f", input=nfet("4", "1"), load=pfet("4", "4"), tail=nfet("2", "2"),
                                  reference_units=True), UnitError, "reference_units", id="bool_reference"),
    pytest.param(lambda: Follower("Follower LP", input=nfet("4", "1"), load=pfet("4", "4"), tail=nfet("2", "2")),
                 UnitError, "name", id="bad_name"),
    pytest.param(lambda: Follower("", input=nfet("4", "1"), load=pfet("4", "4"), tail=nfet("2", "2")),
                 UnitError, "name", id="empty_name"),
    pytest.param(lambda: Follower("f", input=nfet("4", "0.1"), load=pfet("4", "4"), tail=nfet("2", "2")),
                 GridError, "gate length", id="short_input"),
])
def test_malformed_raises(make, error, field):
    with pytest.raises(error) as caught:
        make()
    print(caught.value)
    assert field in str(caught.value)


def test_least_counts_are_accepted():
    desc = Follower("f", input=nfet("0.42", "0.15"), load=pfet("0.42", "0.15"), tail=nfet("0.42", "0.15"))
    print(desc.spice_lines())
    assert len(desc.spice_lines()) == 6


def test_views_are_current():
    for desc in FOLLOWERS:
        committed = (ROOT / "views/follower" / f"{desc.name}.spice").read_text()
        assert committed == spice(desc, generator=gallery.GENERATOR), desc.name


# Run a bench on stand-in cells
def bench_params(deck: Path) -> dict[str, float]:
    """The study's values from its parameter file and those of the bench's one .param line, in SI units."""
    lines = re.findall(r"^\.param (.*)$", deck.read_text(), re.M)
    assert len(lines) == 1, f"{deck.name} must keep its values in one .param line"
    scale = {"n": 1e-9, "u": 1e-6, "m": 1e-3, "p": 1e-12}
    values = {}
    for name, text in re.findall(r"(\w+)=(\S+)", lines[0]):
        values[name] = float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)

    # Refuse a bench that sets again what the study gives
    given = study.parse(study.FILE.read_text())
    repeated = sorted(set(values) & set(given))
    assert not repeated, f"{deck.name} sets {', '.join(repeated)}, which {study.FILE.name} gives"
    return {**given, **values}


def standin_cells(standin: str, values: dict[str, dict[str, float]]) -> list[str]:
    """The stand-in's body under the name of every cell, each with its own parameter values."""
    text = (METHODS / standin).read_text()
    body = re.search(r"^\.subckt standin [^\n]*\n(.*?)^\.ends standin", text, re.M | re.S).group(1)
    cells = []
    for desc in FOLLOWERS:
        params = " ".join(f"{name}={value!r}" for name, value in values[desc.name].items())
        cells += [f".subckt {desc.name} {' '.join(PORTS)} params: {params}", body.rstrip(), f".ends {desc.name}"]
    return cells


def run_bench(tmp_path, bench: str, standin: str, values, temp: float = 27.0) -> dict[str, float]:
    title, body = (BENCHES / bench).read_text().split("\n", 1)
    cells = standin_cells(standin, values)
    deck = "\n".join([title, f".lib {kit_library()} tt", ".param vdd=1.8", f".temp {temp}", f'.include "{study.FILE}"',
                      *cells, body])
    output = run_deck(tmp_path, bench, deck)

    # Refuse a run with any ngspice error, as signoff does
    errors = [line for line in output.splitlines() if line.lower().startswith("error")]
    if errors:
        raise RuntimeError(f"{bench}: ngspice reported {errors[0]}")
    names = re.findall(r"^(\w+) = ", output, re.M)
    values = read_values(output, names)
    print(values)
    return values


# Open-loop gain of the stand-ins
def onepole(g: float, r: float, name: str):
    def gain(f: float) -> complex:
        admittance = 1 / r + 2j * math.pi * f * LOAD_F[name] + 1 / LOAD_OHM.get(name, math.inf)
        return g / admittance
    return gain


def twopole(g1, r1, c1, g2, r2, name: str):
    second = onepole(g2, r2, name)

    def gain(f: float) -> complex:
        return g1 * r1 / (1 + 2j * math.pi * f * r1 * c1) * second(f)
    return gain


def crossing(gain) -> tuple[float, float]:
    """Unity-gain frequency by bisection on a log scale, and the phase margin there."""
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return low, 180 + math.degrees(cmath.phase(gain(low)))


ONE_POLE = {
    "follower_lp": {"g": 10e-6, "r": 10e6},
    "follower_hp": {"g": 0.2e-6, "r": 1e9},
    "buffer_out": {"g": 5e-6, "r": 40e6},
}


def test_ac_method_one_pole(tmp_path):
    values = run_bench(tmp_path, "ac.sp", "follower_onepole.sp", ONE_POLE)
    for name, suffix in SUFFIX.items():
        g, r = ONE_POLE[name]["g"], ONE_POLE[name]["r"]
        gain = onepole(g, r, name)
        ugf, margin = crossing(gain)
        print(f"{name}: A0 {20 * math.log10(g * r):.3f} dB, {ugf / 1e3:.3f} kHz, {margin:.2f} deg by hand")
        assert values[f"gain_db_{suffix}"] == pytest.approx(20 * math.log10(g * r), abs=0.01)
        assert values[f"gbw_khz_{suffix}"] == pytest.approx(ugf / 1e3, rel=2e-3)
        assert values[f"pm_deg_{suffix}"] == pytest.approx(margin, abs=0.2)
    loaded = abs(onepole(5e-6, 40e6, "buffer_out")(0.1))
    assert values["gain_db_out_loaded"] == pytest.approx(20 * math.log10(loaded), abs=0.01)
    assert values["gain_db_out"] - values["gain_db_out_loaded"] == pytest.approx(20 * math.log10(5), abs=0.01)


TWO_POLE = {
    "follower_lp": {"g1": 1e-6, "r1": 1e6, "c1": 4e-12, "g2": 10e-6, "r2": 10e6},
    "follower_hp": {"g1": 2e-6, "r1": 1e6, "c1": 1e-12, "g2": 0.2e-6, "r2": 1e9},
    "buffer_out": {"g1": 1e-6, "r1": 1e6, "c1": 2e-12, "g2": 5e-6, "r2": 40e6},
}


def test_ac_method_two_pole(tmp_path):
    values = run_bench(tmp_path, "ac.sp", "follower_twopole.sp", TWO_POLE)
    for name, suffix in SUFFIX.items():
        ugf, margin = crossing(twopole(**TWO_POLE[name], name=name))
        print(f"{name}: {ugf / 1e3:.3f} kHz, {margin:.2f} deg by hand")
        assert 20 < margin < 80
        assert values[f"gbw_khz_{suffix}"] == pytest.approx(ugf / 1e3, rel=2e-3)
        assert values[f"pm_deg_{suffix}"] == pytest.approx(margin, abs=0.2)


def test_ac_method_fails_without_a_crossing(tmp_path):
    weak = {name: {"g": 0.05e-6, "r": 10e6} for name in SUFFIX}
    with pytest.raises((RuntimeError, ValueError)) as caught:
        run_bench(tmp_path, "ac.sp", "follower_onepole.sp", weak)
    print(caught.value)


# Distortion and offset of the stand-ins
def thd_by_hand(peak: float, b: float, c: float) -> float:
    first = peak + 3 * c * peak ** 3 / 4
    second = b * peak ** 2 / 2
    third = c * peak ** 3 / 4
    return 20 * math.log10(math.hypot(second, third) / first)


def test_thd_method(tmp_path):
    params = bench_params(BENCHES / "thd.sp")
    centre = params["vcm"]
    assert params["freq"] == 490
    peaks = {"follower_lp": params["peak"], "follower_hp": params["peak"], "buffer_out": params["peak_out"]}
    terms = {
        "follower_lp": {"centre": centre, "b": 0.0, "c": 1.0, "offset": 0.0},
        "follower_hp": {"centre": centre, "b": 0.02, "c": 0.0, "offset": 0.0},
        "buffer_out": {"centre": centre, "b": 0.02, "c": 1.0, "offset": 0.0},
    }
    values = run_bench(tmp_path, "thd.sp", "follower_poly.sp", terms)
    for name, suffix in SUFFIX.items():
        peak = peaks[name]
        expected = thd_by_hand(peak, terms[name]["b"], terms[name]["c"])
        print(f"{name}: {expected:.3f} dB by hand")
        assert values[f"thd_db_{suffix}"] == pytest.approx(expected, abs=0.02)
        first = peak + 0.75 * terms[name]["c"] * peak ** 3
        assert values[f"out_mvpp_{suffix}"] == pytest.approx(2000 * first, rel=1e-4)


def test_thd_method_floor(tmp_path):
    params = bench_params(BENCHES / "thd.sp")
    linear = {name: {"centre": params["vcm"], "b": 0.0, "c": 0.0, "offset": 0.003} for name in SUFFIX}
    values = run_bench(tmp_path, "thd.sp", "follower_poly.sp", linear)
    for suffix in SUFFIX.values():
        assert values[f"thd_db_{suffix}"] < -120
    assert values["out_mvpp_lp"] == pytest.approx(2000 * params["peak"], rel=1e-4)
    assert values["out_mvpp_out"] == pytest.approx(2000 * params["peak_out"], rel=1e-4)


# Operating point of the stand-ins
LEVELS = {
    "follower_lp": {"vsg": 0.8, "vgs": 0.6, "vref": 0.5, "offset": 0.002, "iq": 400e-9},
    "follower_hp": {"vsg": 1.1, "vgs": 0.4, "vref": 0.5, "offset": -0.003, "iq": 10e-9},
    "buffer_out": {"vsg": 0.7, "vgs": 0.45, "vref": 0.04, "offset": 0.0007, "iq": 250e-9},
}


def least_by_hand(level: dict, vdd: float, vcm: float, swing: float) -> dict[str, float]:
    least = {}
    for vin in (vcm - swing, vcm + swing):
        out, d1, tail = vin + level["offset"], vdd - level["vsg"], vin - level["vgs"]
        step = {"in1": d1 - tail, "in2": out - tail, "tail": tail, "ref": level["vref"],
                "load1": vdd - d1, "load2": vdd - out}
        for label, value in step.items():
            least[label] = min(least.get(label, math.inf), value)
    return least


def test_op_method(tmp_path):
    params = bench_params(BENCHES / "op.sp")
    values = run_bench(tmp_path, "op.sp", "follower_levels.sp", LEVELS)
    output = (tmp_path / "op.log").read_text()
    worst = {}
    for name, suffix in SUFFIX.items():
        least = least_by_hand(LEVELS[name], 1.8, params["vcm"], params["swing"])
        worst[name] = min(least, key=least.get)
        print(f"{name}: least {worst[name]} {1000 * least[worst[name]]:.3f} mV by hand")
        assert values[f"headroom_mv_{suffix}"] == pytest.approx(1000 * min(least.values()), abs=1e-3)
        for label, value in least.items():
            printed = re.search(rf"^{suffix} device {label} least vds (\S+) mV$", output, re.M).group(1)
            assert float(printed) == pytest.approx(1000 * value, abs=1e-3)
        assert values[f"offset_mv_{suffix}"] == pytest.approx(1000 * LEVELS[name]["offset"], abs=1e-4)
        expected = (LEVELS[name]["iq"] + params[BIAS[name]]) * 1e9
        assert values[f"idd_na_{suffix}"] == pytest.approx(expected, rel=1e-5)

    # The least falls on different devices and at both input steps
    assert worst == {"follower_lp": "tail", "follower_hp": "in1", "buffer_out": "ref"}


def test_op_method_fails_without_inner_nets(tmp_path):
    centre = bench_params(BENCHES / "op.sp")["vcm"]
    terms = {name: {"centre": centre, "b": 0.0, "c": 0.0, "offset": 0.0} for name in SUFFIX}
    with pytest.raises(RuntimeError) as caught:
        run_bench(tmp_path, "op.sp", "follower_poly.sp", terms)
    print(caught.value)
    assert "d1" in str(caught.value) or "tail" in str(caught.value)


def test_bench_params_refuse_a_second_line(tmp_path):
    deck = tmp_path / "op.sp"
    deck.write_text("* op\n.param swing=0.17\n.param peak=97.80m\n")
    with pytest.raises(AssertionError):
        bench_params(deck)


def test_bench_params_refuse_a_garbled_value(tmp_path):
    deck = tmp_path / "op.sp"
    deck.write_text("* op\n.param swing=0.17 peak=97.80q\n")
    with pytest.raises(ValueError):
        bench_params(deck)


@pytest.mark.parametrize("name", ["vcm", "ib_flp"])
def test_bench_params_refuse_a_value_of_the_study(tmp_path, name):
    deck = tmp_path / "op.sp"
    deck.write_text(f"* op\n.param swing=0.17 {name}=0.87\n")
    with pytest.raises(AssertionError, match=name):
        bench_params(deck)
