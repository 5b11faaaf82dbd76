# Ratioed current mirror

from __future__ import annotations

from dataclasses import dataclass

from ..geometry import Layout
from ..units import GridError, Length, UnitError
from .row import UnitCell, bus_centres, draw_buses, draw_row
from .spread import point_symmetric

# Refuse more units than this to catch a mistyped ratio
MAX_UNITS = 64


def interdigitate(counts: tuple[int, ...]) -> list[int]:
    """Order units of each branch along a row, symmetric about its centre wherever the counts allow."""
    return point_symmetric(counts)


@dataclass(frozen=True)
class Mirror(UnitCell):
    """A ratioed mirror of nfet_01v8 or pfet_01v8 units in one row, with dummies and a guard ring.

    A unit is two fingers around its own drain, so every unit sees the same diffusion and
    neighbours. The first count of the ratio is the diode-connected input.
    """

    device: str
    w: Length
    l: Length
    ratio: tuple[int, ...]
    contact_columns: int = 1
    kit: str = "sky130"

    def __post_init__(self):
        self._check_unit()
        if not isinstance(self.ratio, tuple) or len(self.ratio) < 2:
            raise UnitError(f"ratio must be a tuple of two or more unit counts, got {self.ratio!r}")
        for count in self.ratio:
            if isinstance(count, bool) or not isinstance(count, int):
                raise UnitError(f"ratio counts must be whole numbers, got {self.ratio!r}")
            if count < 1:
                raise GridError(f"ratio counts must be 1 or more, got {self.ratio!r}")
        if sum(self.ratio) > MAX_UNITS:
            raise GridError(f"ratio {self.ratio} needs {sum(self.ratio)} units, above {MAX_UNITS}, a bound that "
                            "catches a mistyped ratio")

    @property
    def outputs(self) -> tuple[str, ...]:
        count = len(self.ratio) - 1
        return ("out",) if count == 1 else tuple(f"out{k + 1}" for k in range(count))

    @property
    def ports(self) -> tuple[str, ...]:
        return ("in", *self.outputs, "rail")

    @property
    def name(self) -> str:
        return self._name("mirror_" + "to".join(str(count) for count in self.ratio))

    @property
    def gates(self) -> int:
        return 2 * sum(self.ratio) + 2

    def spice_lines(self) -> list[str]:
        drains = ("in", *self.outputs)
        lines = [self.unit.line(f"XM{net}", net, "in", "rail", "rail", count) for net, count in zip(drains, self.ratio)]
        return lines + [self.unit.line("XMdummy", "rail", "rail", "rail", "rail")]

    def layout(self) -> Layout:
        return self._ringed(self._core(), "rail")

    def _core(self) -> Layout:
        drains = ("in", *self.outputs)
        cell = Layout(self.name)
        buses = bus_centres(self.w.nm, list(drains))
        units = [("in", drains[branch]) for branch in interdigitate(self.ratio)]
        row = draw_row(cell, w=self.w.nm, l=self.l.nm, columns=self.contact_columns,
                       pmos=self.pmos, common="rail", units=units, buses=buses)
        draw_buses(cell, buses, row.vias)
        cell.pin("rail", row.common_bus)
        return cell
