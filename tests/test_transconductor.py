# Transconductor descriptions and the methods of their benches

import math
import re
from pathlib import Path

import pytest

from netlist_checks import check_netlist
from ngspice_run import kit_library, run_deck
from renlet.blocks import gallery
from renlet.blocks.transconductor import PORTS, Bias, Composite, Netlist, OffsetTriplet, SplitTail, Stacked, nfet, pfet
from renlet.emit import spice
from renlet.sizing import params
from renlet.units import GridError, UnitError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches/transconductor"
METHODS = ROOT / "benches/methods"
BOLTZMANN = 1.380649e-23


# Describe the cells
@pytest.mark.parametrize("desc", gallery.TRANSCONDUCTORS, ids=lambda desc: desc.name)
def test_netlist(desc):
    check_netlist(desc, PORTS)


def test_triplet_units():
    lines = {line.split()[0]: line for line in OffsetTriplet().spice_lines()}
    assert lines["XMb1"].endswith("m=22") and lines["XMb2"].endswith("m=2")
    assert lines["XMc1"].endswith("m=2") and lines["XMc2"].endswith("m=22")
    assert lines["XMa1"].endswith("m=2") and lines["XMrefl"].endswith("m=3")
    assert lines["XMtal"].endswith("m=2") and lines["XMtbl"].endswith("m=3")


@pytest.mark.parametrize("make, error, field", [
    pytest.param(lambda: OffsetTriplet(offset=1), GridError, "offset", id="offset_one"),
    pytest.param(lambda: OffsetTriplet(narrow=0), GridError, "narrow", id="narrow_zero"),
    pytest.param(lambda: OffsetTriplet(centre_tail=True), UnitError, "centre_tail", id="tail_bool"),
    pytest.param(lambda: OffsetTriplet(offset_tail=2.5), UnitError, "offset_tail", id="tail_fraction"),
    pytest.param(lambda: OffsetTriplet(input=pfet("2", "8")), UnitError, "nfet", id="pfet_inputs"),
    pytest.param(lambda: Composite(nfet("16", "1"), pfet("8", "20")), UnitError, "one device kind", id="mixed_composite"),
    pytest.param(lambda: Bias(reference=0), GridError, "reference", id="no_reference"),
    pytest.param(lambda: SplitTail(tail=0), GridError, "tail", id="split_no_tail"),
    pytest.param(lambda: Stacked(tail=-1), GridError, "tail", id="stacked_negative_tail"),
])
def test_malformed_raises(make, error, field):
    with pytest.raises(error) as caught:
        make()
    print(caught.value)
    assert field in str(caught.value)


# Read the devices that the op bench checks
def op_bench_devices(vector: str, which: int) -> list[tuple[str, str, str]]:
    text = (BENCHES / "op.sp").read_text()
    labels = re.findall(r"^foreach name (.+)$", text, re.M)[which].split()
    terms = re.findall(rf"^\s*let {vector}\[(\d+)\] = (.+)$", text, re.M)
    assert [int(index) for index, _ in terms] == list(range(len(labels)))
    devices = []
    for label, (_, expression) in zip(labels, terms):
        nets = [op_bench_net(term) for term in expression.split(" - ")]
        devices.append((label, nets[0], nets[1] if len(nets) == 2 else "vss"))
    return devices


def op_bench_net(term: str) -> str:
    path = re.fullmatch(r"v\((.+)\)", term.strip()).group(1).split(".")
    if path == ["vdd"]:
        return "vdd"
    if len(path) == 2 and path[1] == "out":
        return "out"
    if len(path) == 2 and re.fullmatch(r"b(\d|\{\$x\})", path[1]):
        return "bias"
    assert len(path) == 3, term
    return path[2]


@pytest.mark.parametrize("desc, vector, which", [
    pytest.param(OffsetTriplet(), "s", 0, id="gm_triplet"),
    pytest.param(SplitTail(), "t", 1, id="gm_split"),
    pytest.param(Stacked(), "u", 2, id="gm_stacked"),
])
def test_saturated_devices_are_those_of_the_op_bench(desc, vector, which):
    expected = op_bench_devices(vector, which)
    print("\n".join(f"{label}: {high} over {low}" for label, high, low in expected))
    assert desc.saturated() == expected
    nets = {net for line in desc.spice_lines() for net in line.split()[1:5]}
    for _, high, low in desc.saturated():
        assert {high, low} <= nets


def test_duplicate_device_raises():
    net = Netlist()
    net.device("a", nfet("2", "8"), "d", "g", "s", "vss")
    with pytest.raises(ValueError, match="twice"):
        net.device("a", nfet("2", "8"), "d", "g", "s", "vss")


def test_views_are_current():
    for desc in gallery.TRANSCONDUCTORS:
        committed = (ROOT / "views/transconductor" / f"{desc.name}.spice").read_text()
        assert committed == spice(desc, generator=gallery.GENERATOR), desc.name


# Run a bench on stand-in cells
def run_bench(tmp_path, bench: str, standin: str, temp: float = 27.0) -> dict[str, float]:
    title, body = (BENCHES / bench).read_text().split("\n", 1)
    cells = [(METHODS / standin).read_text()]

    # Put the stand-in under the name of every cell that the bench instantiates
    for desc in gallery.TRANSCONDUCTORS:
        cells += [f".subckt {desc.name} {' '.join(PORTS)}", f"X1 {' '.join(PORTS)} standin", f".ends {desc.name}"]
    deck = "\n".join([title, f".lib {kit_library()} tt", ".param vdd=1.8", f".temp {temp}", f'.include "{params.FILE}"',
                      *cells, body])
    output = run_deck(tmp_path, bench, deck)
    values = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M):
        values.setdefault(name, float(value))
    print(values)
    return values


R = 10e6
C = 1e-12


def standin_gm(f: float) -> complex:
    """Output current of the resistor stand-in for 1 V differential, half on each input."""
    w = 2 * math.pi * f
    parallel = 1 / (1 / R + 1j * w * C)
    return 0.5 * parallel / (R + parallel) / R


def test_ac_method(tmp_path):
    values = run_bench(tmp_path, "ac.sp", "transconductor_resistor.sp")
    gm = abs(standin_gm(10))
    assert values["gm_ns"] == pytest.approx(gm * 1e9, rel=1e-4)
    assert values["gm_err_pct"] == pytest.approx(100 * (gm / 86.433e-9 - 1), abs=1e-3)
    assert values["gm_over_go"] == pytest.approx(0.5, rel=1e-3)
    assert values["bandwidth_khz"] == pytest.approx(1 / (math.pi * R * C) / 1e3, rel=2e-2)
    w = 2 * math.pi * 1e3
    current = 1 / (R + 1 / (1 / R + 1j * w * C))
    assert values["cin_pf"] == pytest.approx(abs(current.imag) / w * 1e12, rel=1e-3)

    # Each high-pass copy against its own gm at tt_27
    for tag, target in (("h1", 29.16e-9), ("h2", 14.582e-9)):
        assert values[f"gm_ns_{tag}"] == pytest.approx(gm * 1e9, rel=1e-4)
        assert values[f"gm_err_pct_{tag}"] == pytest.approx(100 * (gm / target - 1), abs=1e-3)
        assert values[f"gm_over_go_{tag}"] == pytest.approx(0.5, rel=1e-3)
        assert values[f"bandwidth_khz_{tag}"] == pytest.approx(values["bandwidth_khz"], rel=1e-6)
        assert values[f"cin_pf_{tag}"] == pytest.approx(values["cin_pf"], rel=1e-6)


def test_noise_method(tmp_path):
    values = run_bench(tmp_path, "noise.sp", "transconductor_resistor.sp")

    # Integrate the two resistors' noise into the held output, 100 Hz to 2 kHz
    kt4 = 4 * BOLTZMANN * (27 + 273.15)
    steps = 20000
    total = 0.0
    for k in range(steps):
        f = 100 + (k + 0.5) * 1900 / steps
        w = 2 * math.pi * f
        shunt = 1 / (1 / R + 1j * w * C)
        from_r2 = kt4 * R / abs(R + shunt) ** 2
        from_r1 = kt4 / R * abs(shunt / (shunt + R)) ** 2
        total += (from_r1 + from_r2) * 1900 / steps
    expected = total / (kt4 * abs(standin_gm(10)) * 1900)
    print(f"expected excess {expected:.5f}")
    assert expected == pytest.approx(2.0, rel=1e-2)
    assert values["noise_excess"] == pytest.approx(expected, rel=2e-3)
    assert values["noise_excess_h1"] == pytest.approx(expected, rel=2e-3)
    assert values["noise_excess_h2"] == pytest.approx(expected, rel=2e-3)


def test_hd3_method(tmp_path):
    values = run_bench(tmp_path, "hd3.sp", "transconductor_cubic.sp")
    peak, cubic = 0.1046, 10.0
    term = cubic * peak ** 2 / 4
    expected = 20 * math.log10(term / (1 - 3 * term))
    print(f"expected {expected:.3f} dB")
    assert values["hd3_db"] == pytest.approx(expected, abs=0.02)
    assert values["hd3_db_h1"] == pytest.approx(expected, abs=0.02)
    assert values["hd3_db_h2"] == pytest.approx(expected, abs=0.02)


def test_lin_method(tmp_path):
    values = run_bench(tmp_path, "lin.sp", "transconductor_tanh.sp")
    expected = math.atanh(math.sqrt(0.1)) * 0.2 * 1000
    assert values["linear_range_mv"] == pytest.approx(expected, abs=1.0)
    assert values["linear_range_mv_h1"] == pytest.approx(expected, abs=1.0)
    assert values["linear_range_mv_h2"] == pytest.approx(expected, abs=1.0)
    assert values["range_ratio"] == pytest.approx(expected / values["plain_range_mv"], rel=1e-3)
