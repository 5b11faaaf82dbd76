# Guard-ring closure check

from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from ..kit import LAYERS
from . import CheckError, Finding

KINDS = ("ptap", "ntap")


def _is_count(value) -> bool:
    return isinstance(value, int) and not isinstance(value, bool)


def parse_ring(ring, index: int) -> dict:
    """A declared ring, checked field by field."""
    where = f"ring {index}"
    if not isinstance(ring, dict):
        raise CheckError(f"{where} is not an object")
    kind = ring.get("kind")
    if kind not in KINDS:
        raise CheckError(f"{where} kind {kind!r} is not one of {', '.join(KINDS)}")
    net = ring.get("net")
    if not isinstance(net, str) or not net:
        raise CheckError(f"{where} has no net name")
    box = ring.get("box")
    if not (isinstance(box, list) and len(box) == 4 and all(_is_count(value) for value in box)):
        raise CheckError(f"{where} box {box!r} is not four integers")
    if box[0] >= box[2] or box[1] >= box[3]:
        raise CheckError(f"{where} box {box} has no area")
    gates = ring.get("gates")
    if not _is_count(gates) or gates < 0:
        raise CheckError(f"{where} gates {gates!r} is not a non-negative integer")
    return {"kind": kind, "net": net, "box": box, "gates": gates}


def read_top(path: Path, name: str) -> tuple[kdb.Layout, kdb.Cell]:
    if not path.is_file():
        raise CheckError(f"GDS {path} is missing")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"GDS {path} is unreadable ({error})") from None
    tops = {cell.name: cell for cell in layout.top_cells()}
    if name not in tops:
        raise CheckError(f"GDS {path} has no top cell named {name} (top cells: {', '.join(sorted(tops)) or 'none'})")
    return layout, tops[name]


def layer_region(layout: kdb.Layout, top: kdb.Cell, name: str, required: bool = True) -> kdb.Region:
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    region = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))
    if required and region.is_empty():
        raise CheckError(f"layer {name} ({number}/{datatype}) is missing")
    return region


def to_dbu(layout: kdb.Layout, box: list[int]) -> kdb.Box:
    scale = 1e-3 / layout.dbu
    values = [value * scale for value in box]
    if any(abs(value - round(value)) > 1e-6 for value in values):
        raise CheckError(f"box {box} nm is off the database grid of {layout.dbu} um")
    return kdb.Box(*(round(value) for value in values))


def format_box(box: list[int]) -> str:
    return "(" + " ".join(f"{value / 1000:g}" for value in box) + ") um"


def check_ring(layout: kdb.Layout, top: kdb.Cell, ring: dict) -> list[Finding]:
    kind, gates_declared = ring["kind"], ring["gates"]
    label = f"ring {ring['net']} {kind} at {format_box(ring['box'])}"

    # Gather the layers this ring needs
    tap = layer_region(layout, top, "tap")
    if kind == "ptap":
        tap = (tap & layer_region(layout, top, "psdm")) - layer_region(layout, top, "nwell", False)
    else:
        tap = tap & layer_region(layout, top, "nsdm") & layer_region(layout, top, "nwell")
    needed = gates_declared > 0
    gates = (layer_region(layout, top, "poly", needed) & layer_region(layout, top, "diff", needed)).merged()

    # Find the tap polygon with the declared outer box
    outline = to_dbu(layout, ring["box"])
    rings = [polygon for polygon in tap.merged().each() if polygon.bbox() == outline]
    if not rings:
        return [Finding(top.name, f"{label} is open or misplaced: no {kind} polygon has this outer box", True)]
    polygon = rings[0]
    if polygon.holes() == 0:
        return [Finding(top.name, f"{label} is open: its {kind} polygon has no hole", True)]
    if polygon.holes() > 1:
        return [Finding(top.name, f"{label} has {polygon.holes()} holes, not 1", True)]

    # Count the gates held in the hole
    ring_region = kdb.Region(polygon)
    hole = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(0))))
    held = gates.inside(hole).count()
    across = (gates.overlapping(ring_region) + gates.overlapping(hole).not_inside(hole)).merged().count()

    failures = []
    if across:
        failures.append(Finding(top.name, f"{label} has gates across the ring ({across})", True))
    if held < gates_declared:
        failures.append(Finding(top.name, f"{label} holds {held} of {gates_declared} declared gates: the hole misses a device", True))
    elif held > gates_declared:
        failures.append(Finding(top.name, f"{label} holds {held} of {gates_declared} declared gates: an undeclared device is inside", True))
    return failures or [Finding(top.name, f"{label} closed, holds {held} of {gates_declared} gates")]


def check_rings(entry: dict, folder: Path) -> tuple[int, list[Finding]]:
    """Check every ring that a manifest cell entry declares."""
    name = entry["cell"]
    declared = entry.get("rings")
    if declared is None or declared == []:
        return 0, [Finding(name, "declares no ring", True)]
    if not isinstance(declared, list):
        return 0, [Finding(name, "rings is not a list", True)]

    try:
        rings = [parse_ring(ring, index) for index, ring in enumerate(declared)]
        layout, top = read_top(folder / entry["gds"], name)
    except CheckError as error:
        return len(declared), [Finding(name, str(error), True)]

    findings = []
    for ring in rings:
        try:
            findings += check_ring(layout, top, ring)
        except CheckError as error:
            findings.append(Finding(name, f"ring {ring['net']} {ring['kind']}: {error}", True))
    return len(rings), findings
