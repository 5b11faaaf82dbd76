# MIM array description and bench

import re
from pathlib import Path

import pytest

from ngspice_run import kit_library, run_deck
from renlet.kit import KitError
from renlet.primitives import gallery
from renlet.primitives.mim import MAX_UNITS, MimArray, grid, place
from renlet.units import GridError, UnitError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/primitives/mim.sp"
UNIT_FF = 206.045


# Shape and fill the grid
@pytest.mark.parametrize("total, shape", [(16, (4, 4)), (12, (3, 4)), (18, (3, 6)), (7, (1, 7)), (273, (13, 21))])
def test_grid(total, shape):
    assert grid(total) == shape


@pytest.mark.parametrize("counts", [(16,), (8, 8), (4, 8), (6, 12), (3, 4), (2, 4, 6), (78, 39, 78, 78)])
def test_place_is_point_symmetric(counts):
    rows, columns = grid(sum(counts))
    slots = place(counts, rows, columns)
    flat = [index for row in slots for index in row]
    print(f"{counts}: {slots if rows * columns <= 24 else 'grid ' + str((rows, columns))}")
    assert flat == flat[::-1]
    assert [flat.count(index) for index in range(len(counts))] == list(counts)


# Refuse malformed arrays
@pytest.mark.parametrize("args, kwargs, error, field", [
    pytest.param(("9.995", "10", (16,)), {}, GridError, "unit width", id="w_below_bound"),
    pytest.param(("10", "30.005", (16,)), {}, GridError, "unit length", id="l_past_bound"),
    pytest.param(("10", "abc", (16,)), {}, UnitError, "unit length", id="l_text"),
    pytest.param(("10", "10", ()), {}, UnitError, "counts", id="no_counts"),
    pytest.param(("10", "10", [8, 8]), {}, UnitError, "counts", id="list"),
    pytest.param(("10", "10", (0, 8)), {}, GridError, "counts", id="zero"),
    pytest.param(("10", "10", (8.0, 8)), {}, UnitError, "counts", id="float"),
    pytest.param(("10", "10", (True, 8)), {}, UnitError, "counts", id="bool"),
    pytest.param(("10", "10", (3, 5)), {}, GridError, "point-symmetric", id="two_odd"),
    pytest.param(("10", "10", (3, 4, 5)), {}, GridError, "point-symmetric", id="odd_with_even_total"),
    pytest.param(("10", "10", (MAX_UNITS - 1, 3)), {}, GridError, "units", id="units_past_bound"),
    pytest.param(("10", "10", (16,)), {"kit": "nokit"}, KitError, "kit", id="kit"),
])
def test_malformed_array_raises(args, kwargs, error, field):
    with pytest.raises(error) as caught:
        MimArray(*args, **kwargs)
    print(f"{args} {kwargs}: {caught.value}")
    assert field in str(caught.value)


def test_bounds_accepted():
    assert MimArray("10", "30", (MAX_UNITS,)).shape == (20, 20)
    odd = MimArray("30", "10", (3, 4))
    assert odd.shape == (1, 7) and odd.dummies == 2 * (1 + 7) + 4


@pytest.mark.parametrize("array", gallery.MIMS, ids=lambda array: array.name)
def test_array_spice_and_layout(array):
    lines = array.spice_lines()
    print("\n".join(lines))
    for line, name, count in zip(lines, array.names, array.counts):
        assert line.split()[1:3] == [f"top_{name}", f"bot_{name}"]
        assert line.split()[-1] == f"m={count}"
    assert lines[-1].split()[1:3] == ["dum", "dum"] and lines[-1].split()[-1] == f"m={array.dummies}"

    cell = array.layout()
    plates = [r for r in cell.rects if r.layer == "capm"]
    assert len(plates) == sum(array.counts) + array.dummies
    assert all((r.x1 - r.x0, r.y1 - r.y0) == (array.w.nm, array.l.nm) for r in plates)
    for name, count in zip(array.names, array.counts):
        assert sum(r.net == f"top_{name}" for r in plates) == count
    assert {pin.net for pin in cell.pins} == set(array.ports)

    # Keep every strap over its own plate only
    for strap in (r for r in cell.rects if r.layer == "met4"):
        crossed = [p for p in plates if p.x0 < strap.x1 and strap.x0 < p.x1 and p.y0 < strap.y1 and strap.y0 < p.y1]
        assert len(crossed) == 1 and crossed[0].net == strap.net


# Size the site and the array without drawing
BANDPASS = [MimArray("10", "10", (78, 39)), MimArray("10", "10", (78, 78))]


@pytest.mark.parametrize("array", [*gallery.MIMS, *BANDPASS], ids=lambda array: array.name)
def test_footprint_is_the_drawn_bbox(array):
    x0, y0, x1, y1 = array.layout().bbox()
    width, height = array.footprint()
    pitch_x, pitch_y = array.pitch()
    print(f"{array.name}: pitch {pitch_x / 1000} um by {pitch_y / 1000} um, "
          f"{width / 1000} um by {height / 1000} um, {width * height / 1e6:.0f} um2")
    assert (width, height) == (x1 - x0, y1 - y0)
    assert (pitch_x, pitch_y) == (11480, 13180)


def test_three_capacitors_grow_the_channel():
    array = MimArray("10", "10", (2, 4, 6))
    x0, y0, x1, y1 = array.layout().bbox()
    print(f"{array.name}: pitch {array.pitch()}, footprint {array.footprint()}")
    assert array.pitch() == (11480, 13850)
    assert array.footprint() == (x1 - x0, y1 - y0)


@pytest.mark.parametrize("array", [*gallery.MIMS, BANDPASS[0], MimArray("10", "10", (2, 4, 6))], ids=lambda array: array.name)
def test_wires_under_plates(array):
    cell = array.layout()
    plates = [r for r in cell.rects if r.layer == "capm"]
    bottoms = [r for r in cell.rects if r.layer == "met3" and any(
        r.x0 < p.x0 and p.x1 < r.x1 and r.y0 < p.y0 and p.y1 < r.y1 for p in plates)]
    assert len(bottoms) == len(plates)

    def overlaps(a, b):
        return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1

    # Keep met1 clear of every plate, and let only dum run under a plate, and only under a dummy
    assert not [r for r in cell.rects if r.layer == "met1" and any(overlaps(r, p) for p in plates)]
    under = [(r.net, b.net) for r in cell.rects if r.layer == "met2" for b in bottoms if overlaps(r, b)]
    print(f"{array.name}: met2 under {len(under)} bottom plates, on nets {sorted(set(under))}")
    assert under and all(pair == ("dum", "dum") for pair in under)


@pytest.mark.parametrize("array", [*gallery.MIMS, *BANDPASS, MimArray("10", "10", (2, 4, 6))], ids=lambda array: array.name)
def test_buses_keep_top_and_bottom_plates_apart(array):
    units = array.plates()
    for channel, buses in enumerate(array.channels()):
        order = [net for net, _ in sorted(buses, key=lambda bus: bus[1])]
        print(f"{array.name} channel {channel}: {' '.join(order)}")

        # Keep a top plate's bus off a bottom plate's bus and off an active row's plate edges
        for lower, upper in zip(order, order[1:]):
            assert {lower[:4], upper[:4]} != {"top_", "bot_"}, (channel, order)
        if 1 < channel < len(units):
            assert not order[0].startswith("top_"), (channel, order)
        if 0 < channel < len(units) - 1:
            assert not order[-1].startswith("top_"), (channel, order)


# Check the bench against planted capacitors
def unit_array(name: str, ports: str, units: dict[str, int], extra: str = "") -> str:
    lines = [f".subckt {name} {ports}"]
    lines += [f"XC{top} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m={count}" for (top, bottom), count in units.items()]
    return "\n".join(lines + ([extra] if extra else []) + [f".ends {name}"])


def bench_figures(tmp_path, single: int, split_a: int, split_b: int, extra: str = "") -> tuple[list[float], list[float]]:
    subcircuits = [
        unit_array("mim_16_w10_l10", "top_a bot_a dum", {("top_a", "bot_a"): single}, extra),
        unit_array("mim_8to8_w10_l10", "top_a bot_a top_b bot_b dum", {("top_a", "bot_a"): split_a, ("top_b", "bot_b"): split_b}, extra),
        unit_array("mim_4to8_w10_l10", "top_a bot_a top_b bot_b dum", {("top_a", "bot_a"): 4, ("top_b", "bot_b"): 8}, extra),
    ]
    title, body = BENCH.read_text().split("\n", 1)
    deck = "\n".join([title, f".lib {kit_library()} tt", ".param vdd=1.8", ".temp 27", *subcircuits, body])
    output = run_deck(tmp_path, "mim.sp", deck)
    values = [[float(v) for v in re.findall(rf"^{name} = (\S+)$", output, re.M)] for name in ("c_err_pct", "ratio_err_pct")]
    unit = re.search(r"^kit unit (\S+) fF$", output, re.M)
    print(f"kit unit {unit.group(1)} fF, c_err {values[0]}, ratio {values[1]}")
    assert float(unit.group(1)) == pytest.approx(UNIT_FF, rel=1e-4)
    return values[0], values[1]


@pytest.mark.parametrize("single, split_a, split_b, c_err, ratio", [
    pytest.param(16, 8, 8, [0, 0, 0, 0, 0], [0, 0], id="drawn_counts"),
    pytest.param(17, 8, 9, [6.25, 0, 12.5, 0, 0], [12.5, 0], id="one_unit_more"),
    pytest.param(15, 9, 8, [-6.25, 12.5, 0, 0, 0], [100 * (8 / 9 - 1), 0], id="one_unit_fewer_and_swapped"),
])
def test_mim_bench_method(tmp_path, single, split_a, split_b, c_err, ratio):
    found_c, found_ratio = bench_figures(tmp_path, single, split_a, split_b)
    assert found_c == pytest.approx(c_err, abs=1e-3)
    assert found_ratio == pytest.approx(ratio, abs=1e-3)


def test_mim_bench_ignores_coupling_to_other_ports(tmp_path):
    # A capacitor from a top plate to the dummies must not count as plate-to-plate capacitance
    found_c, found_ratio = bench_figures(tmp_path, 16, 8, 8, "Cstray top_a dum 50f")
    assert found_c == pytest.approx([0] * 5, abs=1e-3)
    assert found_ratio == pytest.approx([0, 0], abs=1e-3)


def test_mim_bench_names_every_gallery_array():
    text = BENCH.read_text()
    for array in gallery.MIMS:
        assert len(re.findall(rf"^X\d .* {array.name}$", text, re.M)) == len(array.counts), array.name
