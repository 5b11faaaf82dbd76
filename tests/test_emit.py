# GDS and LEF view checks

import dataclasses
import re

import klayout.db as kdb
import pytest

from renlet import emit
from renlet.geometry import Layout, Rect
from renlet.kit import LABELS, LAYERS
from renlet.primitives import gallery
from renlet.primitives.mos import FingeredMos

GALLERY = gallery.cells()


def nm(text: str) -> int:
    return round(float(text) * 1000)


def lef_pins(text: str) -> dict[str, tuple[list[str], set[tuple[int, ...]]]]:
    """Layers and rectangles of each PIN block, keyed by port."""
    pins = {}
    for match in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S):
        body = match.group(2)
        assert match.group(1) not in pins, f"PIN {match.group(1)} appears twice"
        layers = re.findall(r"^\s*LAYER (\S+) ;", body, re.M)
        rects = {tuple(nm(v) for v in found) for found in re.findall(r"^\s*RECT (\S+) (\S+) (\S+) (\S+) ;", body, re.M)}
        pins[match.group(1)] = (layers, rects)
    return pins


# Read the GDS back with KLayout
@pytest.mark.parametrize("desc", GALLERY, ids=lambda desc: desc.name)
def test_gds_labels_on_metal(tmp_path, desc):
    path = tmp_path / f"{desc.name}.gds"
    emit.write_gds(desc.layout(), path)
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert top.name == desc.name

    labels, metal = [], {}
    for layer in {pin.layer for pin in desc.layout().pins}:
        labels += [(layer, shape.text) for shape in top.shapes(layout.layer(*LABELS[layer])).each() if shape.is_text()]
        metal[layer] = [shape.polygon for shape in top.shapes(layout.layer(*LAYERS[layer])).each() if shape.polygon]
    print(f"{desc.name}: labels {[(layer, label.string) for layer, label in labels]}")
    assert {label.string for _, label in labels} == set(desc.ports)
    for layer, label in labels:
        point = kdb.Point(label.x, label.y)
        assert any(polygon.inside(point) for polygon in metal[layer]), f"label {label.string} at {point} is off {layer}"


# Parse the LEF text
@pytest.mark.parametrize("desc", GALLERY, ids=lambda desc: desc.name)
def test_lef_size_and_pins(desc):
    cell = desc.layout()
    text = emit.lef(desc, cell, generator=gallery.GENERATOR)
    _, _, x1, y1 = cell.bbox()
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.M)
    assert size and (nm(size.group(1)), nm(size.group(2))) == (x1, y1)

    pins = lef_pins(text)
    print(f"{desc.name}: SIZE {size.group(1)} BY {size.group(2)}, pins {list(pins)}")
    assert sorted(pins) == sorted(desc.ports)
    for port, (layers, rects) in pins.items():
        layer = next(pin.layer for pin in cell.pins if pin.net == port)
        assert layers == [layer]
        drawn = {(r.x0, r.y0, r.x1, r.y1) for r in cell.rects if r.layer == layer and r.net == port}
        assert rects == drawn, f"PIN {port} rectangles differ from the drawn {layer} of that net"


# Refuse garbled input
def test_lef_without_gate_pin_raises():
    desc = GALLERY[0]
    cell = desc.layout()
    cell.pins = [pin for pin in cell.pins if pin.net != "g"]
    with pytest.raises(ValueError, match="without a labelled pin: g"):
        emit.lef(desc, cell, generator=gallery.GENERATOR)


def test_unpinned_description_writes_nothing(tmp_path):
    class Unpinned(FingeredMos):
        def layout(self) -> Layout:
            cell = super().layout()
            return dataclasses.replace(cell, pins=[pin for pin in cell.pins if pin.net != "g"])

    with pytest.raises(ValueError):
        emit.write_views(Unpinned("nfet_01v8", "1", "0.15", 1), tmp_path, generator=gallery.GENERATOR)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("corners", [(0, 0, 0, 10), (10, 0, 5, 10), (0, 10, 10, 10), (0, 10, 10, 5)])
def test_empty_rect_raises(corners):
    with pytest.raises(ValueError):
        Rect("met1", *corners)


def test_unknown_layer_raises():
    with pytest.raises(ValueError, match="unknown layer"):
        Rect("met9", 0, 0, 10, 10)
    with pytest.raises(ValueError, match="unknown layer"):
        Layout("scratch").add("met9", 0, 0, 10, 10)
