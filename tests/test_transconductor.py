# Transconductor descriptions and the methods of their benches

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from netlist_checks import check_netlist
from ngspice_run import kit_library, run_deck
from renlet.blocks import gallery
from renlet.blocks.transconductor import PORTS, Bias, Composite, Netlist, OffsetTriplet, ServoTriode, SplitTail, Stacked, nfet, pfet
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
    pytest.param(lambda: ServoTriode(ratio=1), GridError, "ratio", id="servo_ratio_one"),
    pytest.param(lambda: ServoTriode(half_levels=0), GridError, "half_levels", id="servo_no_half"),
    pytest.param(lambda: ServoTriode(replica_levels=2.0), UnitError, "replica_levels", id="servo_levels_fraction"),
    pytest.param(lambda: ServoTriode(triode=pfet("0.5", "20")), UnitError, "triode", id="servo_pfet_triode"),
    pytest.param(lambda: ServoTriode(source=Composite(nfet("16", "10"), nfet("4", "10"))), UnitError, "pfet", id="servo_nfet_sources"),
])
def test_malformed_raises(make, error, field):
    with pytest.raises(error) as caught:
        make()
    print(caught.value)
    assert field in str(caught.value)


# Read the devices that the op bench checks
def op_bench_devices(vector: str, which: int, folder: Path = BENCHES) -> list[tuple[str, str, str]]:
    text = (folder / "op.sp").read_text()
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
    check_saturated(desc, expected)


@pytest.mark.parametrize("desc", gallery.SERVO, ids=lambda desc: desc.name)
def test_servo_saturated_devices_are_those_of_its_op_bench(desc):
    check_saturated(desc, op_bench_devices("t", 0, ROOT / "benches/servo"))


def check_saturated(desc, expected):
    print("\n".join(f"{label}: {high} over {low}" for label, high, low in expected))
    assert desc.saturated() == expected
    nets = {net for line in desc.spice_lines() for net in line.split()[1:5]}
    for _, high, low in desc.saturated():
        assert {high, low} <= nets


def test_servo_triodes_in_series():
    lines = ServoTriode(half_levels=3, replica_levels=5).spice_lines()
    half = [line.split()[1:4] for line in lines if line.startswith("XMda")]
    print(half)
    assert half == [["s1", "g", "da_1"], ["da_1", "g", "da_2"], ["da_2", "g", "mid"]]
    other = [line.split()[1:4] for line in lines if line.startswith("XMdb")]
    assert other[0][0] == "mid" and other[-1][2] == "s2"
    replica = [line.split()[1:4] for line in lines if line.startswith("XMrt")]
    assert len(replica) == 5 and replica[0][0] == "b" and replica[-1][2] == "mid"
    assert all(line.endswith("W=0.5 L=20 mult=1 m=1") for line in lines if line.startswith(("XMda", "XMdb", "XMrt")))
    servo = {line.split()[0]: line for line in lines}
    assert servo["XMsb"].split()[1:4] == ["g", "p", "b"] and servo["XMsb"].endswith("m=4")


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
def run_bench(tmp_path, bench: str, standin: str, temp: float = 27.0, folder: Path = BENCHES) -> dict[str, float]:
    title, body = (folder / bench).read_text().split("\n", 1)
    cells = [(METHODS / standin).read_text()]

    # Put the stand-in under the name of every cell that the bench instantiates
    for desc in gallery.TRANSCONDUCTORS:
        cells += [f".subckt {desc.name} {' '.join(PORTS)}", f"X1 {' '.join(PORTS)} standin", f".ends {desc.name}"]
    deck = "\n".join([title, f".lib {kit_library()} tt", ".param vdd=1.8", f".temp {temp}", f'.include "{params.FILE}"',
                      *cells, body])
    output = run_deck(tmp_path, f"{folder.name}_{bench}", deck)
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
    assert values["gm_err_pct"] == pytest.approx(100 * (gm / 86.325e-9 - 1), abs=1e-3)
    assert values["gm_over_go"] == pytest.approx(0.5, rel=1e-3)
    assert values["bandwidth_khz"] == pytest.approx(1 / (math.pi * R * C) / 1e3, rel=2e-2)
    w = 2 * math.pi * 1e3
    current = 1 / (R + 1 / (1 / R + 1j * w * C))
    assert values["cin_pf"] == pytest.approx(abs(current.imag) / w * 1e12, rel=1e-3)

    # Each high-pass copy against its own gm at tt_27
    for tag, target in (("h1", 29.037e-9), ("h2", 14.448e-9)):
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


def test_hd_method(tmp_path):
    values = run_bench(tmp_path, "hd.sp", "transconductor_poly.sp")
    peak, square, cubic = 0.1046, 0.4, 10.0
    fundamental = 1 - 3 * cubic * peak**2 / 4
    hd2 = 20 * math.log10(square * peak / 2 / fundamental)
    hd3 = 20 * math.log10(cubic * peak**2 / 4 / fundamental)
    print(f"expected HD2 {hd2:.3f} dB, HD3 {hd3:.3f} dB")
    for band in ("490", "1k2"):
        for suffix in ("", "_h1", "_h2"):
            assert values[f"hd2_{band}_db{suffix}"] == pytest.approx(hd2, abs=0.02)
            assert values[f"hd3_{band}_db{suffix}"] == pytest.approx(hd3, abs=0.02)


def test_lin_method(tmp_path):
    values = run_bench(tmp_path, "lin.sp", "transconductor_tanh.sp")
    expected = math.atanh(math.sqrt(0.1)) * 0.2 * 1000
    assert values["linear_range_mv"] == pytest.approx(expected, abs=1.0)
    assert values["linear_range_mv_h1"] == pytest.approx(expected, abs=1.0)
    assert values["linear_range_mv_h2"] == pytest.approx(expected, abs=1.0)
    assert values["range_ratio"] == pytest.approx(expected / values["plain_range_mv"], rel=1e-3)


# The degenerated form's benches on the same stand-ins
SERVO_BENCHES = ROOT / "benches/servo"
SUFFIXES = ("", "_h1", "_h2")


def test_servo_ac_method(tmp_path):
    values = run_bench(tmp_path, "ac.sp", "transconductor_resistor.sp", folder=SERVO_BENCHES)
    gm = abs(standin_gm(10))
    w = 2 * math.pi * 1e3
    current = 1 / (R + 1 / (1 / R + 1j * w * C))
    for suffix, target in zip(SUFFIXES, (88.651e-9, 29.623e-9, 14.668e-9)):
        assert values[f"gm_ns{suffix}"] == pytest.approx(gm * 1e9, rel=1e-4)
        assert values[f"gm_err_pct{suffix}"] == pytest.approx(100 * (gm / target - 1), abs=1e-3)
        assert values[f"gm_over_go{suffix}"] == pytest.approx(0.5, rel=1e-3)
        assert values[f"bandwidth_khz{suffix}"] == pytest.approx(1 / (math.pi * R * C) / 1e3, rel=2e-2)
        assert values[f"cin_pf{suffix}"] == pytest.approx(abs(current.imag) / w * 1e12, rel=1e-3)


def test_servo_distortion_methods(tmp_path):
    peak, square, cubic = 0.1046, 0.4, 10.0
    fundamental = 1 - 3 * cubic * peak**2 / 4
    hd2 = 20 * math.log10(square * peak / 2 / fundamental)
    hd3 = 20 * math.log10(cubic * peak**2 / 4 / fundamental)
    wired = run_bench(tmp_path / "hd", "hd.sp", "transconductor_poly.sp", folder=SERVO_BENCHES)
    cubic_only = run_bench(tmp_path / "hd3", "hd3.sp", "transconductor_cubic.sp", folder=SERVO_BENCHES)
    term = cubic * peak**2 / 4
    for suffix in SUFFIXES:
        for band in ("490", "1k2"):
            assert wired[f"hd2_{band}_db{suffix}"] == pytest.approx(hd2, abs=0.02)
            assert wired[f"hd3_{band}_db{suffix}"] == pytest.approx(hd3, abs=0.02)
        assert cubic_only[f"hd3_db{suffix}"] == pytest.approx(20 * math.log10(term / (1 - 3 * term)), abs=0.02)


def test_servo_lin_and_noise_methods(tmp_path):
    lin = run_bench(tmp_path / "lin", "lin.sp", "transconductor_tanh.sp", folder=SERVO_BENCHES)
    noise = run_bench(tmp_path / "noise", "noise.sp", "transconductor_resistor.sp", folder=SERVO_BENCHES)
    reference = run_bench(tmp_path / "reference", "noise.sp", "transconductor_resistor.sp")
    expected = math.atanh(math.sqrt(0.1)) * 0.2 * 1000
    for suffix in SUFFIXES:
        assert lin[f"linear_range_mv{suffix}"] == pytest.approx(expected, abs=1.0)
        assert noise[f"noise_excess{suffix}"] == pytest.approx(reference["noise_excess"], rel=1e-6)


# The planted fault that shorts the degeneration
def test_short_degeneration_patch_shorts_both_halves(tmp_path):
    shutil.copytree(ROOT / "renlet", tmp_path / "renlet")
    patch = ROOT / "tests/faults/short_degeneration.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    print(applied.stdout, applied.stderr)
    assert applied.returncode == 0
    shown = subprocess.run([sys.executable, "-c", "from renlet.blocks.transconductor import ServoTriode\n"
                            "print('\\n'.join(ServoTriode().spice_lines()))"],
                           cwd=tmp_path, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(tmp_path)})
    assert shown.returncode == 0, shown.stderr
    lines = shown.stdout.splitlines()
    shorts = [line.split() for line in lines if line.startswith("V")]
    print(shorts)
    assert sorted(tuple(short[1:4]) for short in shorts) == [("mid", "s2", "0"), ("s1", "mid", "0")]
    assert len(lines) == len(ServoTriode().spice_lines()) + 2
