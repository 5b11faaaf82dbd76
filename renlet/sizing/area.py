# Area forecast of the band-pass from the project's generators

from __future__ import annotations

import math
import re
from dataclasses import dataclass

from ..primitives.mim import LINK_PITCH, LINK_SPACE, MimArray
from ..primitives.mos import FingeredMos
from ..primitives.ring import MIN_WIDTH, RING_SPACE
from .targets import SizingError

# Wiring between the devices of one cell, as a share of their drawn area
ROUTING = 1.4

# Fingers drawn in one row of one size
MOST_FINGERS = 50

# The plan's area budget, um2
BUDGET = {"MIM arrays": 58_000.0, "transconductors": 35_000.0, "bias branches": 5_000.0,
          "followers and buffer": 5_000.0, "rails, ports and wiring": 5_000.0}
PLAN_TOTAL = 108_000.0
LIMIT = 120_000.0

DEVICE_LINE = re.compile(r"^X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__(nfet_01v8|pfet_01v8)\s+W=(\S+)\s+L=(\S+)\s+mult=(\d+)\s+m=(\d+)\s*$")


@dataclass(frozen=True)
class CellArea:
    name: str
    devices: float
    rings: float

    @property
    def total(self) -> float:
        return self.devices * ROUTING + self.rings


def _ring(side_um: float) -> float:
    """Area of one minimum guard ring around a square of this side, clearance included."""
    inner = side_um + 2 * RING_SPACE / 1000
    outer = inner + 2 * MIN_WIDTH / 1000
    return outer * outer - side_um * side_um


def cell_area(desc) -> CellArea:
    """Every size of kit device in a cell drawn as fingered transistors, wired at ROUTING, with one ring for each polarity.

    Fingers of one kind and size share one diffusion strip whether they sit in parallel or in a series
    ladder, so each size is drawn as rows of up to MOST_FINGERS fingers.
    """
    fingers = {}
    for line in desc.spice_lines():
        found = DEVICE_LINE.match(line)
        if not found:
            raise SizingError(f"{desc.name}: cannot read device line {line!r}")
        kind, w, l, mult, m = found.groups()
        if mult != m:
            raise SizingError(f"{desc.name}: mult {mult} and m {m} differ in {line!r}")
        fingers[(kind, w, l)] = fingers.get((kind, w, l), 0) + int(m)
    by_kind = {}
    for (kind, w, l), count in fingers.items():
        while count > 0:
            row = min(count, MOST_FINGERS)
            x0, y0, x1, y1 = FingeredMos(kind, w, l, row).layout().bbox()
            by_kind[kind] = by_kind.get(kind, 0.0) + (x1 - x0) * (y1 - y0) / 1e6
            count -= row
    if not by_kind:
        raise SizingError(f"{desc.name}: no kit device to forecast")
    devices = sum(by_kind.values())
    rings = sum(_ring(math.sqrt(area * ROUTING)) for area in by_kind.values())
    return CellArea(desc.name, devices, rings)


def mim_area(array: MimArray) -> float:
    """A grid of unit sites with its dummy ring, and the column of net links on its left, in um2."""
    pitch_x, pitch_y = array.pitch()
    rows, columns = array.shape
    links = 2 * len(array.counts) + 1
    width = (columns + 2) * pitch_x + LINK_SPACE + links * LINK_PITCH
    height = (rows + 2) * pitch_y
    return width * height / 1e6


@dataclass(frozen=True)
class Part:
    name: str
    forecast: float
    budget: float
    detail: str


def forecast(arrays: list[MimArray], transconductors: list, followers: list, bias: list) -> list[Part]:
    """Each part of the band-pass against the plan's share, the wiring allowance taken at its budget."""
    if not arrays or not transconductors or not followers or not bias:
        raise SizingError("the forecast needs the MIM arrays, the transconductors, the followers and the bias cell")
    mim = [mim_area(array) for array in arrays]
    cells = [cell_area(desc) for desc in transconductors]
    buffers = [cell_area(desc) for desc in followers]
    branches = [cell_area(desc) for desc in bias]
    parts = [
        Part("MIM arrays", sum(mim), BUDGET["MIM arrays"],
             ", ".join(f"{array.name} {value:,.0f} um2" for array, value in zip(arrays, mim))),
        Part("transconductors", sum(cell.total for cell in cells), BUDGET["transconductors"],
             f"{len(cells)} cells of {cells[0].total:,.0f} um2 ({cells[0].devices:,.0f} um2 of devices)"),
        Part("bias branches", sum(cell.total for cell in branches), BUDGET["bias branches"],
             ", ".join(f"{cell.name} {cell.total:,.0f} um2" for cell in branches)),
        Part("followers and buffer", sum(cell.total for cell in buffers), BUDGET["followers and buffer"],
             ", ".join(f"{cell.name} {cell.total:,.0f} um2" for cell in buffers)),
        Part("rails, ports and wiring", BUDGET["rails, ports and wiring"], BUDGET["rails, ports and wiring"],
             "the plan's allowance, not forecast"),
    ]
    return parts
