# Fingered MOS description checks

import pytest

from renlet import emit, gallery
from renlet.kit import KitError
from renlet.mos import FingeredMos
from renlet.units import GridError, UnitError

PORTS = ("d", "g", "s", "b")
GALLERY = gallery.cells()


# Reject malformed descriptions before any view is written
@pytest.mark.parametrize("args, kwargs, error", [
    (("nfet_99v9", "1", "0.15", 1), {}, KitError),
    (("nfet_01v8", "1", "0.15", 1), {"kit": "nokit"}, KitError),
    (("nfet_01v8", "1.0025", "0.15", 1), {}, GridError),
    (("nfet_01v8", "0", "0.15", 1), {}, GridError),
    (("nfet_01v8", "1", "0", 1), {}, GridError),
    (("pfet_01v8", "-1", "0.15", 1), {}, GridError),
    (("nfet_01v8", "1", "0.15", 0), {}, GridError),
    (("nfet_01v8", "1", "0.15", 1.5), {}, UnitError),
    (("nfet_01v8", "1", "0.15", True), {}, UnitError),
    (("nfet_01v8", "0.415", "0.15", 1), {}, GridError),
    (("pfet_01v8", "1", "0.145", 1), {}, GridError),
    (("nfet_01v8", "1", "0.15", 1, 0), {}, GridError),
], ids=["device", "kit", "w_off_grid", "w_zero", "l_zero", "w_negative",
        "fingers_zero", "fingers_fraction", "fingers_bool", "w_below_min", "l_below_min", "columns_zero"])
def test_malformed_description_writes_nothing(tmp_path, args, kwargs, error):
    with pytest.raises(error) as caught:
        emit.write_views(FingeredMos(*args, **kwargs), tmp_path)
    print(f"{args} {kwargs}: {caught.value}")
    assert list(tmp_path.iterdir()) == []


def test_good_description_writes_three_views(tmp_path):
    desc = FingeredMos("nfet_01v8", "1", "0.15", 1)
    emit.write_views(desc, tmp_path)
    names = sorted(path.name for path in tmp_path.iterdir())
    print(f"wrote {names}")
    assert names == sorted(f"{desc.name}.{kind}" for kind in ("spice", "lef", "gds"))


# Check the SPICE view
@pytest.mark.parametrize("desc", GALLERY, ids=lambda desc: desc.name)
def test_spice_is_one_kit_device(desc):
    lines = emit.spice(desc).splitlines()
    assert lines[0].startswith("*") and emit.GENERATOR in lines[0]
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
    print(f"{desc.name}: {devices[0]}")


def test_gallery_names():
    names = [desc.name for desc in GALLERY]
    print(f"gallery names {names}")
    assert sorted(names) == sorted([
        "nfet_w1_l0p15_f1_c2", "nfet_w2_l1_f4", "nfet_w4_l4_f2",
        "pfet_w1_l0p15_f1_c2", "pfet_w2_l1_f4", "pfet_w4_l4_f2",
    ])


# Check the drawn geometry of every gallery cell
def only(cell, layer):
    shapes = [rect for rect in cell.rects if rect.layer == layer]
    assert len(shapes) == 1, f"{cell.name}: expected one {layer} shape, found {len(shapes)}"
    return shapes[0]


@pytest.mark.parametrize("desc", GALLERY, ids=lambda desc: desc.name)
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
