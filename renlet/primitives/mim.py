# Common-centroid MIM capacitor array

from __future__ import annotations

import string
from dataclasses import dataclass

from .. import rules as R
from ..geometry import Layout
from ..kit import check_kit
from ..units import GridError, Length, UnitError, format_um, name_tag, positive_length
from .spread import point_symmetric

MODEL = "sky130_fd_pr__cap_mim_m3_1"

# Smallest unit, so that edge effects stay small against the plate, and a library bound on the largest
MIN_SIDE = 10_000
MAX_SIDE = 30_000

# Refuse more units than this to catch a mistyped count
MAX_UNITS = 400

# Drawn dimensions of the array, in nm
PLATE_MARGIN = R.CAPM_3                 # met3 around capm
PLATE_SPACE = R.CAPM_2B                 # between bottom plates, which also keeps capm.11
CLEAR = R.CAPM_11                       # capm to any other met3
OFFSET = 1000                           # strap left and tab right of the unit's centre
STRAP_VIAS = 3                          # via3 column at the top edge of each plate
STRAP_HALF = R.VIA3_1 // 2 + R.MET4_3
PAD_HALF = 250                          # met3 pad of a via stack, above met3.6
BUS_HALF = 170
BUS_PITCH = 600
LINK_SPACE = 1500                       # array edge to the first side link
LINK_PITCH = 800
LINK_HALF = R.VIA_1A // 2 + R.VIA_5A


def place(counts: tuple[int, ...], rows: int, columns: int) -> list[list[int]]:
    """Assign grid slots to capacitors in point-symmetric pairs, spread over the grid row by row."""
    slots = point_symmetric(counts)
    return [slots[row * columns:(row + 1) * columns] for row in range(rows)]


def grid(total: int) -> tuple[int, int]:
    """Rows and columns of the most nearly square grid of exactly this many units."""
    rows = max(r for r in range(1, int(total ** 0.5) + 1) if total % r == 0)
    return rows, total // rows


@dataclass(frozen=True)
class MimArray:
    """Capacitors of equal cap_mim_m3_1 units in a common-centroid grid, inside a ring of dummy units.

    Each count names one capacitor (a, b and on). A unit's top plate is reached by a narrow met4
    strap over a short via3 column at its top edge, and its bottom plate by a met3 tab, both to
    met2 buses in the channels between rows, and each net's buses meet on a met1 link left of
    the array. The dummies' plates are both on dum.
    """

    w: Length
    l: Length
    counts: tuple[int, ...]
    kit: str = "sky130"

    def __post_init__(self):
        check_kit(self.kit)
        for field, name in (("w", "unit width"), ("l", "unit length")):
            length = positive_length(name, getattr(self, field))
            object.__setattr__(self, field, length)
            if not MIN_SIDE <= length.nm <= MAX_SIDE:
                raise GridError(f"{name} {length} must lie between {format_um(MIN_SIDE)} um and {format_um(MAX_SIDE)} um")
        if not isinstance(self.counts, tuple) or not self.counts or len(self.counts) > len(string.ascii_lowercase):
            raise UnitError(f"counts must be a tuple of unit counts, one a capacitor, got {self.counts!r}")
        for count in self.counts:
            if isinstance(count, bool) or not isinstance(count, int):
                raise UnitError(f"counts must be whole numbers, got {self.counts!r}")
            if count < 1:
                raise GridError(f"counts must be 1 or more, got {self.counts!r}")
        total = sum(self.counts)
        if total > MAX_UNITS:
            raise GridError(f"counts {self.counts} need {total} units, above {MAX_UNITS}, a bound that catches a mistyped count")
        odd = sum(count % 2 for count in self.counts)
        if odd != total % 2:
            raise GridError(f"counts {self.counts} cannot be placed point-symmetric: at most one count may be odd, "
                            "and only when the total is odd")

    @property
    def names(self) -> list[str]:
        return list(string.ascii_lowercase[:len(self.counts)])

    @property
    def name(self) -> str:
        return f"mim_{'to'.join(str(count) for count in self.counts)}_w{name_tag(self.w)}_l{name_tag(self.l)}"

    @property
    def ports(self) -> tuple[str, ...]:
        return (*(f"{plate}_{name}" for name in self.names for plate in ("top", "bot")), "dum")

    @property
    def shape(self) -> tuple[int, int]:
        return grid(sum(self.counts))

    @property
    def dummies(self) -> int:
        rows, columns = self.shape
        return 2 * (rows + columns) + 4

    def spice_lines(self) -> list[str]:
        size = f"W={self.w.spice()} L={self.l.spice()}"
        # The kit's model divides its mismatch by sqrt(mf) and ignores m, so both carry the count
        lines = [f"XC{name} top_{name} bot_{name} {MODEL} {size} mf={count} m={count}" for name, count in zip(self.names, self.counts)]
        return lines + [f"XCdummy dum dum {MODEL} {size} mf={self.dummies} m={self.dummies}"]

    def groups(self) -> dict:
        """The centroid check's declaration: devices are units."""
        size = {"w": self.w.nm, "l": self.l.nm}
        nets = {name: {"count": count, **size, "plates": [f"top_{name}", f"bot_{name}"]}
                for name, count in zip(self.names, self.counts)}
        return {"device": "cap_mim_m3_1", "nets": nets, "dummies": {"count": self.dummies, **size, "plates": ["dum", "dum"]}}

    def plates(self) -> list[list[tuple[str, str]]]:
        """Top and bottom net of every unit, bottom row first, dummy ring included."""
        rows, columns = self.shape
        assigned = place(self.counts, rows, columns)
        dummy = ("dum", "dum")
        grid_nets = [[dummy] * (columns + 2)]
        for row in assigned:
            nets = [(f"top_{self.names[index]}", f"bot_{self.names[index]}") for index in row]
            grid_nets.append([dummy, *nets, dummy])
        grid_nets.append([dummy] * (columns + 2))
        return grid_nets

    def layout(self) -> Layout:
        w, l = self.w.nm, self.l.nm
        units = self.plates()
        cell = Layout(self.name)

        # Give every channel room for the buses of the nets that meet in it
        channels = []
        for row in range(len(units) + 1):
            below = {top for top, _ in units[row - 1]} if row else set()
            above = {bottom for _, bottom in units[row]} if row < len(units) else set()
            channels.append(sorted(below | above))
        widest = max(len(nets) for nets in channels)
        height = 2 * (CLEAR + PAD_HALF) + (widest - 1) * BUS_PITCH
        pitch_x = w + 2 * PLATE_MARGIN + PLATE_SPACE
        pitch_y = l + height

        # Draw each unit with its strap and tab
        vias = {}
        for row, line in enumerate(units):
            y0 = row * pitch_y
            for column, (top, bottom) in enumerate(line):
                x0 = column * pitch_x
                centre = x0 + w // 2
                cell.add("capm", x0, y0, x0 + w, y0 + l, top)
                cell.add("met3", x0 - PLATE_MARGIN, y0 - PLATE_MARGIN, x0 + w + PLATE_MARGIN, y0 + l + PLATE_MARGIN, bottom)

                # Reach the top plate through a via3 column under a met4 strap
                strap = centre - OFFSET
                cut_y1 = y0 + l - R.CAPM_4
                cuts = [cut_y1 - R.VIA3_1 - k * (R.VIA3_1 + R.VIA3_2) for k in range(STRAP_VIAS)]
                for y in cuts:
                    cell.add("via3", strap - R.VIA3_1 // 2, y, strap + R.VIA3_1 // 2, y + R.VIA3_1, top)
                bus_y = self._bus_y(channels[row + 1], top, y0 + l)
                cell.add("met4", strap - STRAP_HALF, cuts[-1] - R.MET4_3, strap + STRAP_HALF, bus_y + PAD_HALF, top)
                self._drop(cell, strap, bus_y, top, through_met4=True)
                vias.setdefault((row + 1, top), []).append(strap)

                # Reach the bottom plate through a met3 tab
                tab = centre + OFFSET
                bus_y = self._bus_y(channels[row], bottom, y0 - height)
                cell.add("met3", tab - PAD_HALF, bus_y - PAD_HALF, tab + PAD_HALF, y0 - PLATE_MARGIN, bottom)
                self._drop(cell, tab, bus_y, bottom, through_met4=False)
                vias.setdefault((row, bottom), []).append(tab)

        # Run the buses to one met1 link a net, left of the array
        nets = sorted({net for line in units for unit in line for net in unit})
        links = {net: -PLATE_MARGIN - LINK_SPACE - k * LINK_PITCH for k, net in enumerate(nets)}
        reach = {}
        for (channel, net), xs in vias.items():
            y = self._bus_y(channels[channel], net, channel * pitch_y - height)
            cell.add("met2", links[net] - LINK_HALF, y - BUS_HALF, max(xs) + PAD_HALF, y + BUS_HALF, net)
            cell.add("via", links[net] - R.VIA_1A // 2, y - R.VIA_1A // 2, links[net] + R.VIA_1A // 2, y + R.VIA_1A // 2, net)
            low, high = reach.get(net, (y, y))
            reach[net] = (min(low, y), max(high, y))
        for net, (low, high) in reach.items():
            x = links[net]
            link = cell.add("met1", x - LINK_HALF, low - LINK_HALF - 400, x + LINK_HALF, high + LINK_HALF + 400, net)
            cell.pin(net, link)
        return cell.at_origin()

    @staticmethod
    def _bus_y(nets: list[str], net: str, channel_y0: int) -> int:
        """Centre of a net's bus in a channel whose lower capm edge is at channel_y0."""
        return channel_y0 + CLEAR + PAD_HALF + nets.index(net) * BUS_PITCH

    @staticmethod
    def _drop(cell: Layout, x: int, y: int, net: str, through_met4: bool):
        """Stack vias from met4 (or a met3 tab) down to the met2 bus at x and y."""
        half = R.VIA3_1 // 2
        if through_met4:
            cell.add("via3", x - half, y - half, x + half, y + half, net)
            cell.add("met3", x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF, net)
        cell.add("via2", x - half, y - half, x + half, y + half, net)
