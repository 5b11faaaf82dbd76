# Headroom window probe

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from ngspice_run import kit_library, read_values, run_deck
from renlet.blocks import gallery
from renlet.blocks.transconductor import OffsetTriplet, nfet, pfet
from renlet.emit import spice
from renlet.sizing import params, probe, window
from renlet.sizing.probe import CORNERS
from renlet.sizing.targets import SizingError

ROOT = Path(__file__).resolve().parents[1]
VCM = np.round(np.arange(0.50, 0.605, 0.01), 4)


# Build made-up tables on an 11-point grid from 0.50 V to 0.60 V
def ramp(at_050: float, slope: float) -> np.ndarray:
    return at_050 + slope * (VCM - 0.50)


def test_window_between_two_ramps():
    # tail crosses 100 mV at 0.525 V, input at 0.575 V
    margins = np.column_stack([ramp(0.075, 1.0), ramp(0.175, -1.0)])
    found = window.find("tt_27", VCM, margins, ["tail", "input"])
    print(found.describe())
    assert found.low == pytest.approx(0.525)
    assert found.high == pytest.approx(0.575)
    assert (found.low_device, found.high_device) == ("tail", "input")
    assert found.runs == 1 and not found.empty


@pytest.mark.parametrize("edge, low, high", [
    pytest.param(0.1000, 0.53, 0.57, id="at_limit"),
    pytest.param(0.0999, 0.53 + 0.0001 * 0.01 / 0.0101, 0.56 + 0.01 * 0.01 / 0.0101, id="just_past"),
])
def test_point_at_each_edge(edge, low, high):
    # The tail keeps `edge` at 0.53 V and the input at 0.57 V
    tail = ramp(0.07, 1.0)
    tail[3] = edge
    falling = ramp(0.17, -1.0)
    falling[7] = edge
    found = window.find("tt_27", VCM, np.column_stack([tail, falling]), ["tail", "input"])
    print(found.describe())
    assert found.low == pytest.approx(low, abs=1e-9)
    assert found.high == pytest.approx(high, abs=1e-9)
    if edge < 0.1:
        assert found.low > 0.53 and found.high < 0.57


def test_lower_limit_moves_the_edges():
    margins = np.column_stack([ramp(0.075, 1.0), ramp(0.175, -1.0)])
    found = window.find("tt_27", VCM, margins, ["tail", "input"], limit=0.09)
    assert found.low == pytest.approx(0.515)
    assert found.high == pytest.approx(0.585)


@pytest.mark.parametrize("swap", [False, True], ids=["a_then_b", "b_then_a"])
def test_innermost_of_two_devices_bounds_each_edge(swap):
    # Both tails fail at 0.53 V and pass at 0.54 V, crossing at 0.5325 V and 0.5375 V
    tail_a = ramp(0.0675, 1.0)
    tail_b = ramp(0.0625, 1.0)
    # Both inputs fail at 0.58 V and pass at 0.57 V, crossing at 0.5725 V and 0.5775 V
    input_a = ramp(0.1725, -1.0)
    input_b = ramp(0.1775, -1.0)
    columns = [("tail_a", tail_a), ("tail_b", tail_b), ("input_a", input_a), ("input_b", input_b)]
    if swap:
        columns.reverse()
    labels = [label for label, _ in columns]
    found = window.find("sf_0", VCM, np.column_stack([data for _, data in columns]), labels)
    print(found.describe())
    assert found.low == pytest.approx(0.5375) and found.low_device == "tail_b"
    assert found.high == pytest.approx(0.5725) and found.high_device == "input_a"


@pytest.mark.parametrize("late", ["tail_a", "tail_b"])
def test_either_device_may_bound_the_lower_edge(late):
    early, other = ramp(0.0675, 1.0), ramp(0.0625, 1.0)
    data = {"tail_a": other if late == "tail_a" else early, "tail_b": other if late == "tail_b" else early}
    margins = np.column_stack([data["tail_a"], data["tail_b"], ramp(0.17, -1.0)])
    found = window.find("sf_0", VCM, margins, ["tail_a", "tail_b", "input"])
    assert found.low == pytest.approx(0.5375) and found.low_device == late


def test_empty_window_reports_its_best():
    # The two ramps cross at 0.55 V, where both keep 90 mV
    margins = np.column_stack([ramp(0.04, 1.0), ramp(0.14, -1.0)])
    found = window.find("sf_0_1v62", VCM, margins, ["tail", "input"])
    print(found.describe())
    assert found.empty and found.low is None and found.high is None
    assert found.best == pytest.approx(0.09)
    assert found.best_vcm == pytest.approx(0.55)
    assert "no window" in found.describe() and "90.0 mV" in found.describe()


def test_widest_of_two_ranges():
    least = np.array([0.05, 0.11, 0.05, 0.05, 0.11, 0.12, 0.13, 0.12, 0.11, 0.05, 0.05])
    found = window.find("tt_27", VCM, least[:, None], ["dev"])
    assert found.runs == 2
    assert 0.53 < found.low < 0.54 and 0.58 < found.high < 0.59


@pytest.mark.parametrize("first", [True, False], ids=["at_start", "at_end"])
def test_window_at_the_sweep_end_fails(first):
    margins = ramp(0.15, -1.0) if first else ramp(0.05, 1.0)
    with pytest.raises(SizingError, match="end of the sweep"):
        window.find("tt_27", VCM, margins[:, None], ["dev"])


@pytest.mark.parametrize("vcm, margins, labels, message", [
    pytest.param(VCM, np.ones((11, 2)), ["a"], "margin table", id="too_few_labels"),
    pytest.param(VCM[:1], np.ones((1, 1)), ["a"], "two or more", id="one_point"),
    pytest.param(VCM, np.full((11, 1), np.nan), ["a"], "not finite", id="nan"),
    pytest.param(VCM[::-1], np.ones((11, 1)), ["a"], "rise", id="falling_vcm"),
])
def test_bad_table_fails(vcm, margins, labels, message):
    with pytest.raises(SizingError, match=message):
        window.find("tt_27", vcm, margins, labels)


def test_common_window_takes_the_innermost_corner_in_either_order():
    one = window.Window("tt_27", 0.60, 1.10, "tail_a", "b1", 0.3, 0.8, "b1", 1)
    two = window.Window("sf_0_1v62", 0.65, 0.85, "tail_a", "b1", 0.2, 0.75, "b1", 1)
    for windows in ({"tt_27": one, "sf_0_1v62": two}, {"sf_0_1v62": two, "tt_27": one}):
        found = window.common(windows)
        print(found.describe())
        assert (found.low, found.low_corner) == (0.65, "sf_0_1v62")
        assert (found.high, found.high_corner) == (0.85, "sf_0_1v62")
        assert not found.empty
    three = window.Window("ss_0", 0.70, 1.20, "tail_b", "b1", 0.3, 0.9, "b1", 1)
    found = window.common({"tt_27": one, "ss_0": three})
    assert (found.low_corner, found.high_corner) == ("ss_0", "tt_27")


def test_common_window_empty():
    empty = window.Window("sf_0_1v62", None, None, "", "", 0.09, 0.8, "b1", 0)
    one = window.Window("tt_27", 0.60, 1.10, "tail_a", "b1", 0.3, 0.8, "b1", 1)
    found = window.common({"tt_27": one, "sf_0_1v62": empty})
    assert found.empty and "sf_0_1v62" in found.describe()
    apart = window.Window("ss_0", 1.15, 1.20, "tail_b", "b1", 0.11, 1.17, "b1", 1)
    found = window.common({"tt_27": one, "ss_0": apart})
    print(found.describe())
    assert found.empty and "-50.0 mV wide" in found.describe()
    with pytest.raises(SizingError):
        window.common({})


# Read the table that ngspice writes
def table_text(points=3, count=2, sweep=(0.2, 0.204, 0.002)) -> str:
    lines = [" v-sweep " + " ".join(f"m{i}" for i in range(count))]
    for k in range(points):
        lines.append(" ".join(f"{value:.6e}" for value in [sweep[0] + k * sweep[2]] + [0.1 * (i + 1) for i in range(count)]))
    return "\n".join(lines) + "\n"


def test_parse_reads_a_table():
    vcm, margins = window.parse(table_text(), 2, (0.2, 0.204, 0.002), "tt_27")
    assert vcm == pytest.approx([0.2, 0.202, 0.204])
    assert margins.shape == (3, 2) and margins[0, 1] == pytest.approx(0.2)


@pytest.mark.parametrize("text, message", [
    pytest.param("", "empty", id="empty"),
    pytest.param(table_text().split("\n", 1)[1], "header", id="no_header"),
    pytest.param(table_text(count=1), "header", id="one_column_short"),
    pytest.param(table_text(points=2), "2 points", id="short"),
    pytest.param(table_text().rsplit(" ", 1)[0] + "\n", "numbers", id="cut_line"),
    pytest.param(table_text().replace("1.000000e-01", "nan", 1), "not finite", id="nan"),
    pytest.param(table_text().replace("2.000000e-01 1.000000e-01", "2.000000e-01 x.1", 1), "unreadable", id="garbled"),
    pytest.param(table_text(sweep=(0.3, 0.304, 0.002)), "does not run", id="wrong_sweep"),
])
def test_parse_refuses_a_bad_table(text, message):
    with pytest.raises(SizingError, match=message):
        window.parse(text, 2, (0.2, 0.204, 0.002), "tt_27")


# Refuse a run that leaves no table behind
@pytest.mark.parametrize("code, writes, message", [
    pytest.param(0, None, "wrote no sweep", id="no_table"),
    pytest.param(1, None, "exited with 1", id="ngspice_failed"),
    pytest.param(0, " v-sweep m0\n", "header", id="short_table"),
])
def test_run_corner_refuses_a_failed_run(tmp_path, monkeypatch, code, writes, message):
    kit_library()

    def fake_run(command, cwd, **options):
        if writes is not None:
            (Path(cwd) / window.TABLE).write_text(writes)
        return probe.subprocess.CompletedProcess(command, code, stdout="", stderr="")

    monkeypatch.setattr(probe.subprocess, "run", fake_run)
    with pytest.raises(SizingError, match=message):
        window.run_corner(OffsetTriplet(), "transconductor", 4.717e-9, CORNERS[0], tmp_path / "tt_27")


# Build decks for both connections
@dataclass(frozen=True)
class FiveTransistor:
    """A five-transistor OTA with nfet inputs, for the follower connection."""

    name: str = "ota5"
    ports = window.PORTS
    extra: tuple = ()

    def spice_lines(self):
        inputs, loads, sink = nfet("20", "1"), pfet("20", "1"), nfet("4", "4")
        return [
            inputs.line("XMi1", "d1", "inp", "s", "vss"),
            inputs.line("XMi2", "out", "inn", "s", "vss"),
            loads.line("XMl1", "d1", "d1", "vdd", "vdd"),
            loads.line("XMl2", "out", "d1", "vdd", "vdd"),
            sink.line("XMref", "bias", "bias", "vss", "vss"),
            sink.line("XMtail", "s", "bias", "vss", "vss"),
        ]

    def saturated(self):
        return [("input1", "d1", "s"), ("input2", "out", "s"), ("tail", "s", "vss"),
                ("reference", "bias", "vss"), ("load1", "vdd", "d1"), ("load2", "vdd", "out"), *self.extra]


def test_transconductor_deck_holds_four_cases():
    text = window.deck(OffsetTriplet(), "transconductor", 4.717e-9, CORNERS[0], Path("kit.lib"), "NETLIST")
    print(text)
    instances = [line for line in text.splitlines() if line.startswith("X")]
    assert instances == [f"X{k} p{k} n{k} cm b{k} vdd 0 gm_triplet" for k in range(1, 5)]
    offsets = re.findall(r"^V([pn])(\d) \w+ cm dc (\S+)$", text, re.M)
    assert sorted((sign, case, float(value)) for sign, case, value in offsets) == [
        ("n", "1", -0.17), ("n", "2", 0.17), ("n", "3", -0.17), ("n", "4", 0.17),
        ("p", "1", -0.17), ("p", "2", -0.17), ("p", "3", 0.17), ("p", "4", 0.17)]
    assert "let m1 = v(cm) - v(x1.sa)" in text
    assert "let m6 = v(x1.sa)" in text
    assert "let m11 = v(vdd) - v(cm)" in text
    assert "let m47 = v(vdd) - v(cm)" in text and "m48" not in text
    assert "I1 vdd b1 dc 4.717000e-09" in text
    assert "dc Vcm 0.2 1.6 0.002" in text


def test_follower_deck_ties_inn_to_out():
    text = window.deck(FiveTransistor(), "follower", 100e-9, ("ss_0", "ss", 0, 1.62), Path("kit.lib"), "NETLIST")
    print(text)
    assert "X1 p1 o1 o1 b1 vdd 0 ota5" in text and "X2 p2 o2 o2 b2 vdd 0 ota5" in text
    assert "Vp1 p1 cm dc -0.170000" in text and "Vp2 p2 cm dc 0.170000" in text
    assert "Vn1" not in text
    assert "let m1 = v(o1) - v(x1.s)" in text
    assert "Vdd vdd 0 1.62" in text and ".temp 0" in text
    # PTAT at 0 C
    assert f"I1 vdd b1 dc {100e-9 * 273.15 / 300.15:.6e}" in text
    assert window.columns(FiveTransistor(), "follower", 0.17)[0] == "input1 at inp-170"


@pytest.mark.parametrize("desc, connection, message", [
    pytest.param(FiveTransistor(extra=(("ghost", "vdd", "nowhere"),)), "follower", "nowhere", id="unknown_net"),
    pytest.param(OffsetTriplet(), "buffer", "connection", id="unknown_connection"),
])
def test_deck_refuses_a_bad_cell(desc, connection, message):
    with pytest.raises(SizingError, match=message):
        window.deck(desc, connection, 1e-9, CORNERS[0], Path("kit.lib"), "NETLIST")


# Check the probe against the op bench at two corners
def op_headroom(folder: Path, corner, vcm: float) -> tuple[float, str]:
    """The op bench's headroom of the chosen cell and its least device at one vcm."""
    name, process, celsius, vdd = corner
    title, body = (ROOT / "benches/transconductor/op.sp").read_text().split("\n", 1)
    assert not re.search(r"^\.param\b.*\bvcm=", body, re.M)

    # Include the study's parameters with vcm replaced
    study, count = re.subn(r"^\.param vcm=\S+$", f".param vcm={vcm:.6f}", params.FILE.read_text(), flags=re.M)
    assert count == 1
    folder.mkdir(parents=True, exist_ok=True)
    (folder / params.FILE.name).write_text(study)
    cells = [spice(desc, generator=gallery.GENERATOR) for desc in gallery.TRANSCONDUCTORS]
    deck = "\n".join([title, f".lib {kit_library()} {process}", f".param vdd={vdd}", f".temp {celsius}",
                      f'.include "{folder / params.FILE.name}"', *cells, body])
    output = run_deck(folder, "op.sp", deck)
    devices = {label: float(value) for label, value in re.findall(r"^device (\w+) least vds (\S+) mV$", output, re.M)}
    assert len(devices) == 12
    headroom = read_values(output, ["headroom_mv"])["headroom_mv"]
    return headroom, min(devices, key=devices.get)


def test_window_agrees_with_the_op_bench(tmp_path):
    kit_library()
    corners = [corner for corner in CORNERS if corner[0] in ("tt_27", "sf_0_1v62")]
    current = params.read().bias["gm1l"]
    found = window.run(OffsetTriplet(), "transconductor", current, tmp_path / "window", corners=corners, workers=2)
    step = 0.002
    for corner in corners:
        edges = found[corner[0]]
        assert not edges.empty
        for bound, device, inward in ((edges.low, edges.low_device, 1), (edges.high, edges.high_device, -1)):
            inside, _ = op_headroom(tmp_path / f"{corner[0]}_{bound:.4f}_in", corner, bound + inward * step)
            outside, least = op_headroom(tmp_path / f"{corner[0]}_{bound:.4f}_out", corner, bound - inward * step)
            print(f"{corner[0]}: bound {bound:.4f} V on {device}, op bench {inside:.2f} mV inside, "
                  f"{outside:.2f} mV outside on {least}")
            assert inside >= 100.0 > outside
            assert device.split()[0] == least


def test_follower_window_agrees_with_an_operating_point(tmp_path):
    library = kit_library()
    desc = FiveTransistor()
    corner = CORNERS[0]
    found = window.run(desc, "follower", 100e-9, tmp_path / "window", corners=[corner], workers=1)[corner[0]]
    print(found.describe())
    assert not found.empty

    # Solve the follower alone at each side of each edge and read its margins
    netlist = spice(desc, generator="test")
    for bound, inward in ((found.low, 1), (found.high, -1)):
        for where, sign in (("in", inward), ("out", -inward)):
            vcm = bound + sign * 0.002
            lines = ["* follower margins", f".lib {library} tt", ".temp 27", netlist, "Vdd vdd 0 1.8"]
            for k, offset in ((1, -0.17), (2, 0.17)):
                lines += [f"Vp{k} p{k} 0 {vcm + offset:.6f}", f"I{k} vdd b{k} 100n", f"X{k} p{k} o{k} o{k} b{k} vdd 0 ota5"]
            terms = []
            for k in (1, 2):
                terms += [f"v(x{k}.d1)-v(x{k}.s)", f"v(o{k})-v(x{k}.s)", f"v(x{k}.s)", f"v(b{k})",
                          f"v(vdd)-v(x{k}.d1)", f"v(vdd)-v(o{k})"]
            lines += [".option gmin=1e-15", ".control", "op"]
            lines += [f"let t{i} = {term}" for i, term in enumerate(terms)]
            lines += [f'echo "t{i} = $&t{i}"' for i in range(len(terms))]
            lines += [".endc", ".end"]
            output = run_deck(tmp_path / f"op_{bound:.4f}_{where}", "op.sp", "\n".join(lines) + "\n")
            least = min(read_values(output, [f"t{i}" for i in range(len(terms))]).values())
            print(f"edge {bound:.4f} V, vcm {vcm:.4f} V: least margin {least * 1e3:.2f} mV")
            assert (least >= 0.1) == (where == "in")
