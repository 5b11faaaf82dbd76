# Ratioed current mirror

from __future__ import annotations

from dataclasses import dataclass

from .. import rules as R
from ..geometry import Layout
from ..kit import device
from ..units import GridError, Length, UnitError, name_tag
from .mos import STRAP_GAP, STRAP_HEIGHT, FingeredMos, contact_region, region_width
from .ring import wrap

# Refuse more units than this to catch a mistyped ratio
MAX_UNITS = 64

# Drawn dimensions of the cell, in nm
STRIP_HALF = R.CT_1 // 2 + R.MET1_4
VIA_HALF = R.VIA_1A // 2
BUS_GAP = 400                           # gate strap top to the first drain bus
BUS_HEIGHT = 300
BUS_PITCH = 600
PAD_Y1 = -(R.POLY_8 + R.POLY_2 + 60)    # dummy gate pads clear the active gates' end caps
PAD_SIZE = R.LICON_1 + 2 * R.LICON_15


def interdigitate(counts: tuple[int, ...]) -> list[int]:
    """Order units of each branch along a row, symmetric about its centre wherever the counts allow."""
    total = sum(counts)
    order = [None] * total

    # Spread the mirrored pairs of every branch from the ends inward
    pairs = []
    for branch, count in enumerate(counts):
        share = count // 2
        pairs += [((k + 0.5) / share, -count, branch) for k in range(share)]
    pairs.sort()
    for slot, (_, _, branch) in enumerate(pairs):
        order[slot] = order[total - 1 - slot] = branch

    # Fill the middle with the odd units
    middle = [branch for branch, count in enumerate(counts) if count % 2]
    for slot, branch in zip((k for k in range(total) if order[k] is None), middle):
        order[slot] = branch
    return order


@dataclass(frozen=True)
class Mirror:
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
        unit = FingeredMos(self.device, self.w, self.l, 2, self.contact_columns, kit=self.kit)
        object.__setattr__(self, "w", unit.w)
        object.__setattr__(self, "l", unit.l)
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
    def model(self) -> str:
        return device(self.device).model

    @property
    def outputs(self) -> tuple[str, ...]:
        count = len(self.ratio) - 1
        return ("out",) if count == 1 else tuple(f"out{k + 1}" for k in range(count))

    @property
    def ports(self) -> tuple[str, ...]:
        return ("in", *self.outputs, "rail")

    @property
    def name(self) -> str:
        kind = self.device.split("_")[0]
        ratio = "to".join(str(count) for count in self.ratio)
        name = f"{kind}_mirror_{ratio}_w{name_tag(self.w)}_l{name_tag(self.l)}"
        return name if self.contact_columns == 1 else f"{name}_c{self.contact_columns}"

    @property
    def gates(self) -> int:
        return 2 * sum(self.ratio) + 2

    def spice_lines(self) -> list[str]:
        size = f"{self.model} W={self.w.spice()} L={self.l.spice()}"
        drains = ("in", *self.outputs)
        lines = [f"XM{net} {net} in rail rail {size} m={2 * count}" for net, count in zip(drains, self.ratio)]
        return lines + [f"XMdummy rail rail rail rail {size} m=2"]

    def layout(self) -> Layout:
        kind = "ntap" if device(self.device).polarity == "p" else "ptap"
        return wrap(self._core(), self.name, kind, "rail", self.gates)

    def _core(self) -> Layout:
        w, l = self.w.nm, self.l.nm
        pmos = device(self.device).polarity == "p"
        drains = ("in", *self.outputs)
        cell = Layout(self.name)
        sd_width = region_width(self.contact_columns)
        pitch = l + sd_width

        # Name the regions and gates: rail, dummy, then source, unit drain, source for each unit
        units = interdigitate(self.ratio)
        regions = ["rail", "rail"]
        for branch in units:
            regions += [drains[branch], "rail"]
        regions.append("rail")
        fingers = len(regions) - 1
        diff_x1 = fingers * pitch + sd_width
        cell.add("diff", 0, 0, diff_x1, w)

        # Draw active gates up to a strap, dummies down to their pads
        strap_y0 = w + STRAP_GAP
        strap_y1 = strap_y0 + STRAP_HEIGHT
        gate_x0s = [sd_width + finger * pitch for finger in range(fingers)]
        pad_y0 = PAD_Y1 - PAD_SIZE
        for x0 in gate_x0s[1:-1]:
            cell.add("poly", x0, -R.POLY_8, x0 + l, strap_y0, "in")
        cell.add("poly", gate_x0s[1], strap_y0, gate_x0s[-2] + l, strap_y1, "in")
        cell.add("npc", gate_x0s[1], strap_y0, gate_x0s[-2] + l, strap_y1)
        pad_width = max(l, PAD_SIZE)
        for x0 in (gate_x0s[0], gate_x0s[-1]):
            pad_x0 = x0 - ((pad_width - l) // 2) // 5 * 5
            cell.add("poly", x0, pad_y0, x0 + l, w + R.POLY_8, "rail")
            cell.add("poly", pad_x0, pad_y0, pad_x0 + pad_width, PAD_Y1, "rail")
            cell.add("npc", pad_x0, pad_y0, pad_x0 + pad_width, PAD_Y1)
            cut_x = pad_x0 + ((pad_width - R.LICON_1) // 2) // 5 * 5
            cut_y = pad_y0 + R.LICON_15
            cell.add("licon1", cut_x, cut_y, cut_x + R.LICON_1, cut_y + R.LICON_1, "rail")
            cell.add("li1", cut_x - R.LI_5, cut_y - R.LI_5, cut_x + R.LICON_1 + R.LI_5, cut_y + R.LICON_1 + R.LI_5, "rail")
            cell.add("mcon", cut_x, cut_y, cut_x + R.CT_1, cut_y + R.CT_1, "rail")

        # Contact every region; rail strips run down, drain strips up to their buses
        rail_y0 = pad_y0 + R.LICON_15 - R.MET1_5
        rail_y1 = rail_y0 + R.CT_1 + 2 * R.MET1_5
        bus_y0s = {net: strap_y1 + BUS_GAP + k * BUS_PITCH for k, net in enumerate(drains)}
        centres = {net: [] for net in ("rail", *drains)}
        for region, net in enumerate(regions):
            centre, bottom, top = contact_region(cell, region * pitch, w, self.contact_columns, net)
            centres[net].append(centre)
            if net == "rail":
                cell.add("met1", centre - STRIP_HALF, rail_y1 - R.MET1_5, centre + STRIP_HALF, top, net)
                continue
            bus_y0 = bus_y0s[net]
            via_y0 = bus_y0 + (BUS_HEIGHT - R.VIA_1A) // 2
            cell.add("met1", centre - STRIP_HALF, bottom, centre + STRIP_HALF, via_y0, net)
            cell.add("met1", centre - VIA_HALF - R.VIA_4A, via_y0 - R.VIA_5A, centre + VIA_HALF + R.VIA_4A, via_y0 + R.VIA_1A + R.VIA_5A, net)
            cell.add("via", centre - VIA_HALF, via_y0, centre + VIA_HALF, via_y0 + R.VIA_1A, net)

        # Tie the gate strap to the input's drain strips
        cut_y = strap_y0 + R.LICON_15
        for centre in centres["in"]:
            cut_x = centre - R.LICON_1 // 2
            cell.add("licon1", cut_x, cut_y, cut_x + R.LICON_1, cut_y + R.LICON_1, "in")
            cell.add("li1", cut_x - R.LI_5, cut_y - R.LI_5, cut_x + R.LICON_1 + R.LI_5, cut_y + R.LICON_1 + R.LI_5, "in")
            cell.add("mcon", cut_x, cut_y, cut_x + R.CT_1, cut_y + R.CT_1, "in")

        # Draw the buses and pin them
        rail = cell.add("met1", centres["rail"][0] - STRIP_HALF, rail_y0, centres["rail"][-1] + STRIP_HALF, rail_y1, "rail")
        cell.pin("rail", rail)
        reach = VIA_HALF + R.MET2_5
        for net in drains:
            bus_y0 = bus_y0s[net]
            bus = cell.add("met2", min(centres[net]) - reach, bus_y0, max(centres[net]) + reach, bus_y0 + BUS_HEIGHT, net)
            cell.pin(net, bus)

        # Add the diffusion's implant
        e = R.NSD_PSD_5
        cell.add("psdm" if pmos else "nsdm", -e, -e, diff_x1 + e, w + e)
        return cell
