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
LANDING_HALF = R.VIA2_1A // 2 + R.MET2_5
BUS_HALF = R.VIA_1A // 2 + R.MET2_4
BUS_PITCH = 2 * BUS_HALF + R.MET2_2
FIRST_BUS = LANDING_HALF + R.MET2_2 + BUS_HALF   # landing row to the nearest bus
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


def arrange(tops: list[str], bottoms: list[str], dum_drops: bool, above_active: bool) -> tuple[list[str], list[str]]:
    """Buses of one channel below and above its landing row, inner bus first.

    Top plates' buses run above the landing row and bottom plates' buses below it, with dum
    between the two groups and between the top plates' buses and an active row above. No top
    plate's bus then runs beside a bottom plate's bus or beside an active bottom plate, either of
    which would add to the capacitance between the plates.
    """
    if tops:
        return ["dum", *reversed(bottoms)], [*tops, *(["dum"] if above_active else [])]
    nets = [*bottoms, *(["dum"] if dum_drops else [])]
    cut = (len(nets) + 1) // 2
    return nets[:cut][::-1], nets[cut:]


@dataclass(frozen=True)
class MimArray:
    """Capacitors of equal cap_mim_m3_1 units in a common-centroid grid, inside a ring of dummy units.

    Each count names one capacitor (a, b and on). A unit's top plate is reached by a narrow met4
    strap over a short via3 column at its top edge, and its bottom plate by a met3 tab. Both drop
    to met2 on one landing row in the middle of the channel between rows, which is as high as the
    met3 pads' clearance to the plates needs, and the met2 buses of that channel run beside the
    landing row. Each net's buses meet on a met1 link left of the array. The dummies' plates are
    both on dum, and the right-hand dummy column drops to a dum bus under its own plates.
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

    def channels(self) -> list[list[tuple[str, int]]]:
        """Each channel's buses as net and offset from the landing row in nm, bottom channel first.

        The dummy columns at either end of a row reach dum without a bus of the channel, and a
        channel of dummies alone carries dum on its landing row.
        """
        units = self.plates()
        inner = range(1, len(units[0]) - 1)
        channels = []
        for channel in range(len(units) + 1):
            below = {units[channel - 1][column][0] for column in inner} if channel else set()
            above = {units[channel][column][1] for column in inner} if channel < len(units) else set()
            nets = below | above
            if nets == {"dum"}:
                channels.append([("dum", 0)])
                continue
            lower, upper = arrange(sorted(below - {"dum"}), sorted(above - {"dum"}), "dum" in nets, 0 < channel < len(units) - 1)
            channels.append([(net, -FIRST_BUS - k * BUS_PITCH) for k, net in enumerate(lower)]
                            + [(net, FIRST_BUS + k * BUS_PITCH) for k, net in enumerate(upper)])
        return channels

    def half_channel(self) -> int:
        """Landing row to the plate edges on either side, enough for the pads' clearance and the buses."""
        side = max(abs(offset) for buses in self.channels() for _, offset in buses)
        return max(CLEAR + PAD_HALF, side + BUS_HALF + PLATE_MARGIN)

    def pitch(self) -> tuple[int, int]:
        """Unit pitch in x and y, in nm."""
        return self.w.nm + 2 * PLATE_MARGIN + PLATE_SPACE, self.l.nm + 2 * self.half_channel()

    def footprint(self) -> tuple[int, int]:
        """Width and height of the layout's bounding box, in nm, without drawing it."""
        pitch_x, pitch_y = self.pitch()
        rows, columns = self.shape
        links = 2 * len(self.counts) + 1
        left = PLATE_MARGIN + LINK_SPACE + (links - 1) * LINK_PITCH + LINK_HALF
        width = left + (columns + 1) * pitch_x + self.w.nm + PLATE_MARGIN
        height = (rows + 1) * pitch_y + self.l.nm + 2 * (self.half_channel() + PAD_HALF)
        return width, height

    def layout(self) -> Layout:
        w, l = self.w.nm, self.l.nm
        units = self.plates()
        last = len(units[0]) - 1
        half = self.half_channel()
        pitch_x, pitch_y = self.pitch()
        cell = Layout(self.name)

        def landing_y(channel: int) -> int:
            return channel * pitch_y - half

        # Draw each unit with its strap and tab
        drops = [[] for _ in range(len(units) + 1)]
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
                y = landing_y(row + 1)
                cell.add("met4", strap - STRAP_HALF, cuts[-1] - R.MET4_3, strap + STRAP_HALF, y + PAD_HALF, top)
                self._drop(cell, strap, y, top, through_met4=True)
                drops[row + 1].append((strap, column, top))

                # Reach the bottom plate through a met3 tab
                tab = centre + OFFSET
                y = landing_y(row)
                cell.add("met3", tab - PAD_HALF, y - PAD_HALF, tab + PAD_HALF, y0 - PLATE_MARGIN, bottom)
                self._drop(cell, tab, y, bottom, through_met4=False)
                drops[row].append((tab, column, bottom))

        # Give each net a met1 link left of the array
        nets = sorted({net for line in units for unit in line for net in unit})
        links = {net: -PLATE_MARGIN - LINK_SPACE - k * LINK_PITCH for k, net in enumerate(nets)}
        reach = {}

        def bus(net: str, y: int, x1: int):
            cell.add("met2", links[net] - LINK_HALF, y - BUS_HALF, x1, y + BUS_HALF, net)
            self._via(cell, links[net], y, net)
            reach.setdefault(net, []).append(y)

        dum_x = last * pitch_x + w // 2
        for channel, (buses, found) in enumerate(zip(self.channels(), drops)):
            y = landing_y(channel)

            # Run every bus across the whole row, so that each unit of a row sees the same buses
            for net, offset in buses:
                if offset == 0:
                    end = max(x for x, _, _ in found) + LANDING_HALF
                elif net == "dum":
                    end = dum_x + BUS_HALF
                else:
                    end = dum_x - BUS_HALF - BUS_PITCH
                bus(net, y + offset, end)

            # Join the end dummies to the dum link on the left and to the dum column on the right
            if buses != [("dum", 0)]:
                left = [x for x, column, _ in found if column == 0]
                right = [x for x, column, _ in found if column == last]
                bus("dum", y, max(left) + LANDING_HALF)
                cell.add("met2", min(right) - LANDING_HALF, y - BUS_HALF, max(right) + LANDING_HALF, y + BUS_HALF, "dum")

            # Step each landing to its net's nearest bus, in met2 to a bus next to the landing row and in met1 under others
            for x, column, net in found:
                if column in (0, last) or buses == [("dum", 0)]:
                    continue
                offset = min((offset for bus_net, offset in buses if bus_net == net), key=abs)
                low, high = sorted((y, y + offset))
                if abs(offset) == FIRST_BUS:
                    cell.add("met2", x - LANDING_HALF, low, x + LANDING_HALF, high, net)
                else:
                    self._via(cell, x, y, net)
                    self._via(cell, x, y + offset, net)
                    cell.add("met1", x - LINK_HALF, low - LINK_HALF, x + LINK_HALF, high + LINK_HALF, net)

        # Run dum down the right-hand dummy column, under dummy plates only
        cell.add("met2", dum_x - BUS_HALF, landing_y(0) - BUS_HALF, dum_x + BUS_HALF, landing_y(len(units)) + BUS_HALF, "dum")

        # Pin each net on its link
        for net, ys in reach.items():
            x = links[net]
            link = cell.add("met1", x - LINK_HALF, min(ys) - LINK_HALF, x + LINK_HALF, max(ys) + LINK_HALF, net)
            cell.pin(net, link)
        return cell.at_origin()

    @staticmethod
    def _drop(cell: Layout, x: int, y: int, net: str, through_met4: bool):
        """Stack vias from met4 (or a met3 tab) down to a met2 landing at x and y."""
        half = R.VIA3_1 // 2
        if through_met4:
            cell.add("via3", x - half, y - half, x + half, y + half, net)
            cell.add("met3", x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF, net)
        half = R.VIA2_1A // 2
        cell.add("via2", x - half, y - half, x + half, y + half, net)
        cell.add("met2", x - LANDING_HALF, y - LANDING_HALF, x + LANDING_HALF, y + LANDING_HALF, net)

    @staticmethod
    def _via(cell: Layout, x: int, y: int, net: str):
        half = R.VIA_1A // 2
        cell.add("via", x - half, y - half, x + half, y + half, net)
