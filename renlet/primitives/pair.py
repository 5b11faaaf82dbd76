# Common-centroid differential pair

from __future__ import annotations

from dataclasses import dataclass

from ..geometry import Layout
from ..units import GridError, Length, UnitError
from .row import BUS_PITCH, STRIP_HALF, UnitCell, bus_centres, draw_buses, draw_link, draw_row

# Refuse more units than this to catch a mistyped count
MAX_UNITS_PER_SIDE = 32

# Links between the bus sets of two rows, beside the outer regions
LINK_SPACE = 550
LINK_PITCH = 600

# Inputs and drains of the two sides
SIDES = {"A": ("inp", "outp"), "B": ("inn", "outn")}
BUSES = ["outp", "outn", "inp", "inn"]


def centroid_rows(units: int, rows: int) -> list[str]:
    """Place the units of each side common-centroid: ABBA repeated along a row, the second row its complement."""
    per_row = 2 * units // rows
    first = ("ABBA" * per_row)[:per_row]
    second = first.translate(str.maketrans("AB", "BA"))
    return [first, second][:rows]


@dataclass(frozen=True)
class Pair(UnitCell):
    """A differential pair of nfet_01v8 or pfet_01v8 units, common-centroid with dummies, in a guard ring.

    A unit is two fingers around its own drain, and every source sits on the shared tail. Side A
    takes inp and drives outp, side B takes inn and drives outn.
    """

    device: str
    w: Length
    l: Length
    units: int
    rows: int = 1
    contact_columns: int = 1
    kit: str = "sky130"

    ports = ("inp", "inn", "outp", "outn", "tail", "body")

    def __post_init__(self):
        self._check_unit()
        if isinstance(self.units, bool) or not isinstance(self.units, int):
            raise UnitError(f"units a side must be a whole number, got {self.units!r}")
        if self.units < 2 or self.units % 2:
            raise GridError(f"units a side must be even and 2 or more for a common centroid, got {self.units}")
        if self.units > MAX_UNITS_PER_SIDE:
            raise GridError(f"units a side must be {MAX_UNITS_PER_SIDE} or fewer, got {self.units}, a bound that "
                            "catches a mistyped count")
        if self.rows not in (1, 2) or isinstance(self.rows, bool):
            raise GridError(f"rows must be 1 or 2, got {self.rows!r}")

    @property
    def name(self) -> str:
        return self._name(f"pair_{self.units}", "_r2" if self.rows == 2 else "")

    @property
    def pattern(self) -> list[str]:
        return centroid_rows(self.units, self.rows)

    @property
    def gates(self) -> int:
        return 4 * self.units + 2 * self.rows

    def spice_lines(self) -> list[str]:
        return [
            self.unit.line("XMp", "outp", "inp", "tail", "body", self.units),
            self.unit.line("XMn", "outn", "inn", "tail", "body", self.units),
            self.unit.line("XMdummy", "tail", "tail", "tail", "body", self.rows),
        ]

    def groups(self) -> dict:
        """The centroid check's declaration: devices are gate fingers."""
        size = {"w": self.w.nm, "l": self.l.nm}
        return {
            "device": self.device,
            "nets": {"outp": {"count": 2 * self.units, **size}, "outn": {"count": 2 * self.units, **size}},
            "common": ["tail", "body"],
            "dummies": {"count": 2 * self.rows, **size},
        }

    def layout(self) -> Layout:
        return self._ringed(self._core(), "body")

    def _core(self) -> Layout:
        w, l, pmos = self.w.nm, self.l.nm, self.pmos
        cell = Layout(self.name)
        lower = bus_centres(w, BUSES)
        vias = {net: [] for net in BUSES}
        row = draw_row(cell, w=w, l=l, columns=self.contact_columns, pmos=pmos, common="tail",
                       units=[SIDES[side] for side in self.pattern[0]], buses=lower)
        for net in BUSES:
            vias[net] += row.vias[net]
        tail = row.common_bus
        cell.pin("tail", tail)
        if self.rows == 1:
            draw_buses(cell, lower, vias)
            return cell

        # Stack a second set of buses in mirror order above the first
        top_bus = max(lower.values())
        upper = {net: top_bus + (len(BUSES) - k) * BUS_PITCH for k, net in enumerate(BUSES)}

        # Draw the second row upside down above its buses
        flip_at = min(lower.values()) + max(upper.values())
        local = {net: flip_at - centre for net, centre in upper.items()}
        second = Layout(self.name)
        row = draw_row(second, w=w, l=l, columns=self.contact_columns, pmos=pmos, common="tail",
                       units=[SIDES[side] for side in self.pattern[1]], buses=local)
        cell.place(second, 0, flip_at, flip=True, pins=False)
        upper_vias = {net: list(row.vias[net]) for net in BUSES}

        # Join each net's two buses beside the rows, outputs and inputs of side A left, of side B right
        left, right = row.outer
        places = {"outp": left - LINK_SPACE - LINK_PITCH, "inp": left - LINK_SPACE,
                  "inn": right + LINK_SPACE, "outn": right + LINK_SPACE + LINK_PITCH}
        for net, x in places.items():
            draw_link(cell, x, lower[net], upper[net], net)
            vias[net].append(x)
            upper_vias[net].append(x)
        draw_buses(cell, lower, vias)
        draw_buses(cell, upper, upper_vias)

        # Join the tail buses of both rows along the outer regions
        for x in row.outer:
            cell.add("met1", x - STRIP_HALF, tail.y0, x + STRIP_HALF, flip_at - tail.y0, "tail")
        return cell
