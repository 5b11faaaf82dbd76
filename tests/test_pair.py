# Differential pair description and bench

import re
from pathlib import Path

import pytest

from ngspice_run import kit_library, run_deck
from renlet.primitives import gallery
from renlet.primitives.mirror import Mirror
from renlet.primitives.pair import MAX_UNITS_PER_SIDE, Pair, centroid_rows
from renlet.units import GridError, UnitError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/primitives/pair.sp"


# Place the units of each side
@pytest.mark.parametrize("units, rows, pattern", [
    (4, 1, ["ABBAABBA"]),
    (2, 1, ["ABBA"]),
    (4, 2, ["ABBA", "BAAB"]),
    (2, 2, ["AB", "BA"]),
    (6, 2, ["ABBAAB", "BAABBA"]),
])
def test_centroid_rows(units, rows, pattern):
    placed = centroid_rows(units, rows)
    print(f"{units} a side in {rows} rows: {placed}")
    assert placed == pattern
    assert "".join(placed).count("A") == "".join(placed).count("B") == units


# Refuse malformed pairs
@pytest.mark.parametrize("args, kwargs, error, field", [
    pytest.param(("nfet_01v8", "2", "1", 3), {}, GridError, "even", id="odd_units"),
    pytest.param(("nfet_01v8", "2", "1", 0), {}, GridError, "even", id="no_units"),
    pytest.param(("nfet_01v8", "2", "1", True), {}, UnitError, "units", id="bool_units"),
    pytest.param(("nfet_01v8", "2", "1", 2.0), {}, UnitError, "units", id="float_units"),
    pytest.param(("nfet_01v8", "2", "1", MAX_UNITS_PER_SIDE + 2), {}, GridError, "units", id="units_past_bound"),
    pytest.param(("pfet_01v8", "2", "1", 4), {"rows": 3}, GridError, "rows", id="three_rows"),
    pytest.param(("pfet_01v8", "2", "1", 4), {"rows": True}, GridError, "rows", id="bool_rows"),
    pytest.param(("nfet_01v8", "2", "0.495", 4), {}, GridError, "0.5 um", id="l_below_unit_bound"),
])
def test_malformed_pair_raises(args, kwargs, error, field):
    with pytest.raises(error) as caught:
        Pair(*args, **kwargs)
    print(f"{args} {kwargs}: {caught.value}")
    assert field in str(caught.value)


def test_bounds_accepted():
    assert Pair("nfet_01v8", "2", "0.5", MAX_UNITS_PER_SIDE).gates == 4 * MAX_UNITS_PER_SIDE + 2
    assert Mirror("nfet_01v8", "2", "0.5", (1, 4)).gates == 12
    with pytest.raises(GridError, match="0.5 um"):
        Mirror("nfet_01v8", "2", "0.495", (1, 4))


@pytest.mark.parametrize("pair", gallery.PAIRS, ids=lambda pair: pair.name)
def test_pair_spice_and_layout(pair):
    lines = pair.spice_lines()
    print("\n".join(lines))
    assert [line.split()[1:5] for line in lines] == [
        ["outp", "inp", "tail", "body"], ["outn", "inn", "tail", "body"], ["tail", "tail", "tail", "body"]]
    assert [line.split()[-1] for line in lines] == [f"m={2 * pair.units}"] * 2 + [f"m={2 * pair.rows}"]

    cell = pair.layout()
    diffs = [r for r in cell.rects if r.layer == "diff"]
    assert len(diffs) == pair.rows
    gates = [g for g in cell.rects if g.layer == "poly" and any(
        g.x0 >= d.x0 and g.x1 <= d.x1 and g.y0 < d.y0 and g.y1 > d.y1 for d in diffs)]
    (mark,) = cell.rings
    assert len(gates) == mark.gates == 4 * pair.units + 2 * pair.rows
    assert {pin.net for pin in cell.pins} == set(pair.ports)
    declared = pair.groups()
    assert sum(group["count"] for group in declared["nets"].values()) + declared["dummies"]["count"] == mark.gates


# Check the pair bench against a planted offset
def kit_pair(name: str, model: str, offset: float) -> str:
    size = f"{model} W=2 L=1 m=8"
    return "\n".join([
        f".subckt {name} inp inn outp outn tail body",
        f"Voffset gate inp {offset}",
        f"XMp outp gate tail body {size}",
        f"XMn outn inn tail body {size}",
        f".ends {name}",
    ])


@pytest.mark.parametrize("offset, expected", [(0.0, 0.0), (1e-3, -1000.0), (-0.5e-3, 500.0)])
def test_pair_bench_method(tmp_path, offset, expected):
    title, body = BENCH.read_text().split("\n", 1)
    deck = "\n".join([
        title, f".lib {kit_library()} tt", ".param vdd=1.8", ".temp 27",
        kit_pair("nfet_pair_4_w2_l1", "sky130_fd_pr__nfet_01v8", offset),
        kit_pair("pfet_pair_4_w2_l1_r2", "sky130_fd_pr__pfet_01v8", offset),
        body,
    ])
    output = run_deck(tmp_path, "pair.sp", deck)
    found = [float(value) for value in re.findall(r"^offset_uv = (\S+)$", output, re.M)]
    print(f"gate of side A {offset * 1e3:+g} mV from inp: offsets {found} uV against {expected}")
    assert found == pytest.approx([expected, expected], abs=0.5)


def test_pair_bench_names_every_gallery_pair():
    text = BENCH.read_text()
    for pair in gallery.PAIRS:
        assert re.search(rf"^X\w+ inp inn \S+ \S+ \S+ \S+ {pair.name}$", text, re.M), pair.name
