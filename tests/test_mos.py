# Fingered MOS description checks

import pytest

from renlet import emit
from renlet.kit import KitError
from renlet.primitives import gallery
from renlet.primitives.mos import MAX_FINGERS, FingeredMos
from renlet.units import GridError, UnitError

PORTS = ("d", "g", "s", "b")
GALLERY = gallery.cells()
TRANSISTORS = [desc for desc in GALLERY if isinstance(desc, FingeredMos)]
BARE = [desc for desc in TRANSISTORS if not desc.ring]
GENERATOR = gallery.GENERATOR
NAN = float("nan")
INF = float("inf")


# Reject malformed descriptions before any view is written
MALFORMED = [
    pytest.param(("nfet_99v9", "1", "0.15", 1), {}, KitError, "device", id="device"),
    pytest.param(("nfet_01v8", "1", "0.15", 1), {"kit": "nokit"}, KitError, "kit", id="kit"),
    pytest.param(("nfet_01v8", "1.0025", "0.15", 1), {}, GridError, "finger width", id="w_off_grid"),
    pytest.param(("nfet_01v8", "1.002", "0.15", 1), {}, GridError, "finger width", id="w_off_5nm_grid"),
    pytest.param(("nfet_01v8", "0", "0.15", 1), {}, GridError, "finger width", id="w_zero"),
    pytest.param(("nfet_01v8", "1", "0", 1), {}, GridError, "gate length", id="l_zero"),
    pytest.param(("pfet_01v8", "-1", "0.15", 1), {}, GridError, "finger width", id="w_negative"),
    pytest.param(("nfet_01v8", "1", "0.15", 0), {}, GridError, "fingers", id="fingers_zero"),
    pytest.param(("nfet_01v8", "1", "0.15", 1.5), {}, UnitError, "fingers", id="fingers_fraction"),
    pytest.param(("nfet_01v8", "1", "0.15", True), {}, UnitError, "fingers", id="fingers_bool"),
    pytest.param(("nfet_01v8", "0.415", "0.15", 1), {}, GridError, "finger width", id="w_below_min"),
    pytest.param(("pfet_01v8", "1", "0.145", 1), {}, GridError, "gate length", id="l_below_min"),
    pytest.param(("nfet_01v8", "1", "0.15", 1, 0), {}, GridError, "contact columns", id="columns_zero"),
    pytest.param(("nfet_01v8", "abc", "0.15", 1), {}, UnitError, "finger width", id="w_text"),
    pytest.param(("nfet_01v8", NAN, "0.15", 1), {}, UnitError, "finger width", id="w_nan"),
    pytest.param(("nfet_01v8", INF, "0.15", 1), {}, UnitError, "finger width", id="w_inf"),
    pytest.param(("pfet_01v8", -INF, "0.15", 1), {}, UnitError, "finger width", id="w_minus_inf"),
    pytest.param(("nfet_01v8", "1", "abc", 1), {}, UnitError, "gate length", id="l_text"),
    pytest.param(("pfet_01v8", "1", NAN, 1), {}, UnitError, "gate length", id="l_nan"),
    pytest.param(("nfet_01v8", "1", INF, 1), {}, UnitError, "gate length", id="l_inf"),
    pytest.param(("nfet_01v8", "1", -INF, 1), {}, UnitError, "gate length", id="l_minus_inf"),
    pytest.param(("nfet_01v8", "100.005", "1", 1), {}, GridError, "finger width", id="nfet_w_past_finger_bound"),
    pytest.param(("pfet_01v8", "100.005", "1", 1), {}, GridError, "finger width", id="pfet_w_past_finger_bound"),
    pytest.param(("nfet_01v8", 1000, "1", 1), {}, GridError, "finger width", id="w_nm_given_as_um"),
    pytest.param(("nfet_01v8", "1", "20.205", 1), {}, GridError, "gate length", id="nfet_l_past_bins"),
    pytest.param(("pfet_01v8", "1", "20.205", 1), {}, GridError, "gate length", id="pfet_l_past_bins"),
    pytest.param(("nfet_01v8", 1000000, "1", 1), {}, GridError, "finger width", id="w_one_metre"),
    pytest.param(("nfet_01v8", "1", "0.15", MAX_FINGERS + 1), {}, GridError, "fingers", id="fingers_past_bound"),
    pytest.param(("nfet_01v8", "1", "0.15", 1000000), {}, GridError, "fingers", id="fingers_million"),
]


@pytest.mark.parametrize("args, kwargs, error, field", MALFORMED)
def test_malformed_description_writes_nothing(tmp_path, args, kwargs, error, field):
    with pytest.raises(error) as caught:
        emit.write_views(FingeredMos(*args, **kwargs), tmp_path, generator=GENERATOR)
    print(f"{args} {kwargs}: {caught.value}")
    assert field in str(caught.value)
    assert list(tmp_path.iterdir()) == []


# Accept descriptions at each bound and write their views
@pytest.mark.parametrize("args", [
    pytest.param(("nfet_01v8", "1", "0.15", 1), id="nfet_small"),
    pytest.param(("nfet_01v8", "100", "1", 1), id="nfet_w_at_finger_bound"),
    pytest.param(("pfet_01v8", "100", "1", 1), id="pfet_w_at_finger_bound"),
    pytest.param(("nfet_01v8", "1", "20.2", 1), id="nfet_l_at_bin_end"),
    pytest.param(("pfet_01v8", "1", "20.2", 1), id="pfet_l_at_bin_end"),
    pytest.param(("pfet_01v8", "100", "20.2", 1), id="pfet_w_and_l_at_bounds"),
    pytest.param(("nfet_01v8", "1", "0.15", MAX_FINGERS), id="fingers_at_bound"),
])
def test_good_description_writes_three_views(tmp_path, args):
    desc = FingeredMos(*args)
    emit.write_views(desc, tmp_path, generator=GENERATOR)
    names = sorted(path.name for path in tmp_path.iterdir())
    print(f"{args}: wrote {names}")
    assert names == sorted(f"{desc.name}.{kind}" for kind in ("spice", "lef", "gds"))


# Check the SPICE view
@pytest.mark.parametrize("desc", TRANSISTORS, ids=lambda desc: desc.name)
def test_spice_is_one_kit_device(desc):
    lines = emit.spice(desc, generator=GENERATOR).splitlines()
    assert lines[0].startswith("*") and GENERATOR in lines[0]
    assert lines[1].split() == [".subckt", desc.name, *PORTS]

    devices = [line for line in lines if line and line[0] not in "*."]
    assert len(devices) == 1
    tokens = devices[0].split()
    assert tokens[1:5] == list(PORTS)
    assert tokens[5] == desc.model
    params = dict(token.split("=") for token in tokens[6:])
    assert float(params["W"]) == desc.w.nm / 1000
    assert float(params["L"]) == desc.l.nm / 1000
    assert int(params["m"]) == desc.fingers
    assert int(params["mult"]) == desc.fingers, "the kit scales mismatch by mult, so it must equal m"
    print(f"{desc.name}: {devices[0]}")


def test_gallery_names():
    names = [desc.name for desc in GALLERY]
    print(f"gallery names {names}")
    assert sorted(names) == sorted([
        "nfet_w1_l0p15_f1_c2", "nfet_w2_l1_f4", "nfet_w4_l4_f2",
        "pfet_w1_l0p15_f1_c2", "pfet_w2_l1_f4", "pfet_w4_l4_f2",
        "nfet_w2_l1_f4_ring", "pfet_w2_l1_f4_ring",
        "nfet_mirror_1to4_w2_l2", "pfet_mirror_2to3_w2_l2",
        "nfet_pair_4_w2_l1", "pfet_pair_4_w2_l1_r2",
        "mim_16_w10_l10", "mim_8to8_w10_l10", "mim_4to8_w10_l10",
    ])


# Check the drawn geometry of every gallery cell
def only(cell, layer):
    shapes = [rect for rect in cell.rects if rect.layer == layer]
    assert len(shapes) == 1, f"{cell.name}: expected one {layer} shape, found {len(shapes)}"
    return shapes[0]


@pytest.mark.parametrize("desc", BARE, ids=lambda desc: desc.name)
def test_layout_geometry(desc):
    cell = desc.layout()
    print(f"{desc.name}: {len(cell.rects)} shapes, bbox {cell.bbox()}")
    assert cell.bbox()[:2] == (0, 0)

    diff = only(cell, "diff")
    assert diff.y1 - diff.y0 == desc.w.nm
    gates = [r for r in cell.rects if r.layer == "poly"
             and r.x0 >= diff.x0 and r.x1 <= diff.x1 and r.y0 < diff.y0 and r.y1 > diff.y1]
    assert len(gates) == desc.fingers
    assert all(gate.x1 - gate.x0 == desc.l.nm for gate in gates)

    for port in PORTS:
        pins = [pin for pin in cell.pins if pin.net == port]
        assert len(pins) == 1 and pins[0].layer == "met1", f"{desc.name}: pins of {port}: {pins}"
    assert len(cell.pins) == len(PORTS)

    tap = only(cell, "tap")
    wells = [r for r in cell.rects if r.layer == "nwell"]
    if desc.device.startswith("pfet"):
        well = only(cell, "nwell")
        for inner in (diff, tap):
            margins = (inner.x0 - well.x0, inner.y0 - well.y0, well.x1 - inner.x1, well.y1 - inner.y1)
            assert min(margins) >= 180, f"{desc.name}: nwell around {inner.layer} by {margins}"
    else:
        assert wells == []
