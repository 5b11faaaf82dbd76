# Guard ring and mirror descriptions

import json
import re
from pathlib import Path

import pytest

from ngspice_run import kit_library, run_deck
from renlet import emit
from renlet.checks import __main__ as checks
from renlet.kit import KitError
from renlet.primitives import gallery
from renlet.primitives.mirror import MAX_UNITS, Mirror, interdigitate
from renlet.primitives.mos import FingeredMos
from renlet.primitives.ring import MIN_WIDTH, GuardRing
from renlet.units import GridError, UnitError

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = gallery.GENERATOR
MIRRORS = [mirror for mirror, _ in gallery.MIRRORS]


def check(tmp_path, layout) -> int:
    """Write one layout and its declared rings, and run the ring check on it."""
    name = layout.name
    emit.write_gds(layout, tmp_path / f"{name}.gds")
    rings = [{"kind": r.kind, "net": r.net, "box": list(r.box), "gates": r.gates} for r in layout.rings]
    manifest = tmp_path / "layout_checks.json"
    manifest.write_text(json.dumps({"cells": [{"cell": name, "gds": f"{name}.gds", "rings": rings}]}))
    return checks.main([str(manifest)])


# Refuse malformed rings
@pytest.mark.parametrize("kwargs, error, field", [
    pytest.param({"kind": "xtap"}, GridError, "ring kind", id="kind"),
    pytest.param({"kit": "nokit"}, KitError, "kit", id="kit"),
    pytest.param({"inner_w": "0"}, GridError, "inner width", id="inner_zero"),
    pytest.param({"inner_h": "-5"}, GridError, "inner height", id="inner_negative"),
    pytest.param({"inner_w": "abc"}, UnitError, "inner width", id="inner_text"),
    pytest.param({"width": "0.4"}, GridError, "ring width", id="width_below_contact_row"),
    pytest.param({"width": "0.415"}, GridError, "ring width", id="width_off_row_grid"),
    pytest.param({"net": ""}, UnitError, "net", id="net_empty"),
    pytest.param({"net": "b c"}, UnitError, "net", id="net_two_words"),
    pytest.param({"net": 5}, UnitError, "net", id="net_number"),
])
def test_malformed_ring_raises(kwargs, error, field):
    args = {"kind": "ptap", "inner_w": "5", "inner_h": "5", **kwargs}
    with pytest.raises(error) as caught:
        GuardRing(**args)
    print(f"{kwargs}: {caught.value}")
    assert field in str(caught.value)


# Draw rings of both kinds at and past the narrowest width
@pytest.mark.parametrize("kind", ["ptap", "ntap"])
@pytest.mark.parametrize("width", [MIN_WIDTH, MIN_WIDTH + 10, 1000])
def test_ring_is_closed(tmp_path, kind, width):
    ring = GuardRing(kind, "3", "2", f"{width / 1000}")
    cell = ring.layout()
    print(f"{ring.name} width {width}: {len(cell.rects)} shapes, rings {cell.rings}")
    assert ring.ports == ("b",) and ring.spice_lines() == []
    edge = 125 if kind == "ptap" else 180
    assert [r.box for r in cell.rings] == [(edge, edge, edge + 3000 + 2 * width, edge + 2000 + 2 * width)]
    assert check(tmp_path, cell) == 0


def test_ring_views(tmp_path):
    ring = GuardRing("ntap", "5", "5")
    paths = emit.write_views(ring, tmp_path, generator=GENERATOR)
    text = paths["spice"].read_text()
    print(text)
    assert text.splitlines()[1:] == [".subckt ring_ntap_5x5 b", ".ends ring_ntap_5x5"]


# Wrap a transistor and open its ring in a copy
@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_wrapped_transistor(tmp_path, device):
    bare = FingeredMos(device, "2", "1", 4)
    ringed = FingeredMos(device, "2", "1", 4, ring=True)
    assert ringed.name == bare.name + "_ring"
    assert ringed.spice_lines() == bare.spice_lines()
    cell = ringed.layout()
    (mark,) = cell.rings
    print(f"{ringed.name}: {mark}")
    assert (mark.kind, mark.net, mark.gates) == ("ntap" if device == "pfet_01v8" else "ptap", "b", 4)
    assert check(tmp_path, cell) == 0

    # Remove the right-hand segment's tap
    x1 = mark.box[2]
    cell.rects = [r for r in cell.rects if not (r.layer == "tap" and r.x1 == x1 and r.y0 > mark.box[1])]
    assert check(tmp_path, cell) == 1


def test_ring_around_part_of_a_row_fails(tmp_path):
    cell = FingeredMos("nfet_01v8", "2", "1", 4, ring=True).layout()
    (mark,) = cell.rings
    cell.rings = [type(mark)(mark.kind, mark.net, mark.box, 5)]
    assert check(tmp_path, cell) == 1
    cell.rings = [type(mark)(mark.kind, mark.net, mark.box, 3)]
    assert check(tmp_path, cell) == 1


def test_gallery_manifest_passes(tmp_path, capsys):
    assert gallery.main([str(tmp_path)]) == 0
    manifest = json.loads((tmp_path / gallery.MANIFEST).read_text())
    declared = sorted(entry["cell"] for entry in manifest["cells"])
    print(f"declared {declared}")
    others = [desc.name for desc in gallery.PAIRS + gallery.MIMS]
    assert declared == sorted(["nfet_w2_l1_f4_ring", "pfet_w2_l1_f4_ring", *(m.name for m in MIRRORS), *others])
    assert checks.main([str(tmp_path / gallery.MANIFEST)]) == 0
    assert "9 cells, 6 rings, 9 groups, 0 failures" in capsys.readouterr().out


# Place mirror units
@pytest.mark.parametrize("counts, order", [
    ((1, 4), [1, 1, 0, 1, 1]),
    ((2, 3), [1, 0, 1, 0, 1]),
    ((1, 2), [1, 0, 1]),
    ((2, 2), [0, 1, 1, 0]),
    ((1, 2, 2), [1, 2, 0, 2, 1]),
    ((1, 3), [1, 0, 1, 1]),
    ((1, 1), [0, 1]),
])
def test_interdigitate(counts, order):
    placed = interdigitate(counts)
    print(f"{counts}: {placed}")
    assert placed == order
    assert [placed.count(branch) for branch in range(len(counts))] == list(counts)


@pytest.mark.parametrize("counts", [(1, 4), (2, 3), (1, 8), (4, 4), (3, 5, 1), (2, 6, 2)])
def test_interdigitate_symmetric(counts):
    placed = interdigitate(counts)
    print(f"{counts}: {placed}")
    odd = sum(count % 2 for count in counts)
    if odd <= 1:
        assert placed == placed[::-1]
    assert [placed.count(branch) for branch in range(len(counts))] == list(counts)


# Refuse malformed mirrors
@pytest.mark.parametrize("ratio, error", [
    pytest.param((1,), UnitError, id="one_count"),
    pytest.param([1, 4], UnitError, id="list"),
    pytest.param((0, 4), GridError, id="zero"),
    pytest.param((1, -4), GridError, id="negative"),
    pytest.param((1.5, 2), UnitError, id="fraction"),
    pytest.param((True, 2), UnitError, id="bool"),
    pytest.param((1, MAX_UNITS), GridError, id="units_past_bound"),
])
def test_malformed_mirror_raises(ratio, error):
    with pytest.raises(error) as caught:
        Mirror("nfet_01v8", "2", "2", ratio)
    print(f"{ratio}: {caught.value}")
    assert "ratio" in str(caught.value)


def test_mirror_at_unit_bound_and_bad_unit():
    assert Mirror("nfet_01v8", "1", "2", (1, MAX_UNITS - 1)).gates == 2 * MAX_UNITS + 2
    with pytest.raises(GridError, match="gate length"):
        Mirror("pfet_01v8", "2", "0.145", (1, 4))
    with pytest.raises(KitError, match="device"):
        Mirror("nfet_99v9", "2", "2", (1, 4))


@pytest.mark.parametrize("mirror", MIRRORS, ids=lambda mirror: mirror.name)
def test_mirror_spice_and_layout(tmp_path, mirror):
    lines = mirror.spice_lines()
    print("\n".join(lines))
    drains = ["in", *mirror.outputs]
    assert [line.split()[0] for line in lines] == [f"XM{net}" for net in drains] + ["XMdummy"]
    for line, net, count in zip(lines, drains, mirror.ratio):
        tokens = line.split()
        assert tokens[1:5] == [net, "in", "rail", "rail"]
        assert tokens[-1] == f"m={2 * count}"
    assert lines[-1].split()[1:5] == ["rail"] * 4

    cell = mirror.layout()
    (diff,) = [r for r in cell.rects if r.layer == "diff"]
    gates = [r for r in cell.rects if r.layer == "poly"
             and r.x0 >= diff.x0 and r.x1 <= diff.x1 and r.y0 < diff.y0 and r.y1 > diff.y1]
    (mark,) = cell.rings
    assert mark.gates == 2 * sum(mirror.ratio) + 2 and mark.net == "rail"
    assert len(gates) == mark.gates and all(gate.x1 - gate.x0 == mirror.l.nm for gate in gates)
    assert {pin.net for pin in cell.pins} == set(mirror.ports)
    assert check(tmp_path, cell) == 0


# Check the mirror bench against planted ratios
BENCH = ROOT / "benches/primitives/mirror.sp"


def kit_mirror(name: str, model: str, m_in: int, m_out: int) -> str:
    size = f"{model} W=2 L=2"
    return "\n".join([
        f".subckt {name} in out rail",
        f"XMin in in rail rail {size} m={m_in}",
        f"XMout out in rail rail {size} m={m_out}",
        f".ends {name}",
    ])


def bench_errors(tmp_path, subcircuits: list[str]) -> list[float]:
    title, body = BENCH.read_text().split("\n", 1)
    deck = "\n".join([title, f".lib {kit_library()} tt", ".param vdd=1.8", ".temp 27", *subcircuits, body])
    output = run_deck(tmp_path, "mirror.sp", deck)
    return [float(value) for value in re.findall(r"^ratio_err_pct = (\S+)$", output, re.M)]


@pytest.mark.parametrize("m_nfet, m_pfet, expected", [
    pytest.param(8, 6, (0.0, 0.0), id="drawn_ratios"),
    pytest.param(9, 7, (12.5, 100 * (7 / 6 - 1)), id="outputs_one_finger_more"),
    pytest.param(7, 5, (-12.5, 100 * (5 / 6 - 1)), id="outputs_one_finger_fewer"),
])
def test_mirror_bench_method(tmp_path, m_nfet, m_pfet, expected):
    errors = bench_errors(tmp_path, [
        kit_mirror("nfet_mirror_1to4_w2_l2", "sky130_fd_pr__nfet_01v8", 2, m_nfet),
        kit_mirror("pfet_mirror_2to3_w2_l2", "sky130_fd_pr__pfet_01v8", 4, m_pfet),
    ])
    print(f"nfet out m={m_nfet}, pfet out m={m_pfet}: {errors} against {expected}")
    assert errors == pytest.approx(expected, abs=1e-3)


def test_mirror_bench_names_every_gallery_mirror():
    text = BENCH.read_text()
    for mirror, current in gallery.MIRRORS:
        print(f"{mirror.name} at {current}A")
        assert re.search(rf"^X\w+ \S+ \S+ \S+ {mirror.name}$", text, re.M)
        assert re.search(rf"^Iin\w+ \S+ \S+ {current}$", text, re.M)
