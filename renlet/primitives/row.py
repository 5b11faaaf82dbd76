# Row of matched units

from __future__ import annotations

from dataclasses import dataclass

from .. import rules as R
from ..geometry import Layout, Rect
from ..kit import device
from ..units import GridError, format_um, name_tag
from .mos import STRAP_GAP, STRAP_HEIGHT, FingeredMos, contact_region, region_width
from .ring import wrap

# Drawn dimensions of a row, in nm
STRIP_HALF = R.CT_1 // 2 + R.MET1_4
VIA_HALF = R.VIA_1A // 2
BUS_GAP = 400                           # gate strap top to the first bus
BUS_HEIGHT = 300
BUS_PITCH = 600
PAD_Y1 = -(R.POLY_8 + R.POLY_2 + 60)    # dummy gate pads clear the active gates' end caps
PAD_SIZE = R.LICON_1 + 2 * R.LICON_15

# Shortest gate that leaves met1 spacing between a unit's gate stub and its drain strip
MIN_UNIT_L = 500


def check_unit_length(l_nm: int):
    if l_nm < MIN_UNIT_L:
        raise GridError(f"gate length {format_um(l_nm)} um is below {format_um(MIN_UNIT_L)} um, the shortest unit "
                        "whose gate contact clears its drain strip")


class UnitCell:
    """Checks, names and the guard ring shared by cells built from two-finger units."""

    def _check_unit(self):
        unit = self.unit
        object.__setattr__(self, "w", unit.w)
        object.__setattr__(self, "l", unit.l)
        check_unit_length(self.l.nm)

    @property
    def unit(self) -> FingeredMos:
        """One unit: two fingers around its own drain."""
        return FingeredMos(self.device, self.w, self.l, 2, self.contact_columns, kit=self.kit)

    @property
    def model(self) -> str:
        return device(self.device).model

    @property
    def pmos(self) -> bool:
        return device(self.device).polarity == "p"

    def _name(self, kind: str, suffix: str = "") -> str:
        name = f"{self.device.split('_')[0]}_{kind}_w{name_tag(self.w)}_l{name_tag(self.l)}{suffix}"
        return name if self.contact_columns == 1 else f"{name}_c{self.contact_columns}"

    def _ringed(self, core: Layout, net: str) -> Layout:
        return wrap(core, self.name, "ntap" if self.pmos else "ptap", net, self.gates)


def bus_centres(w: int, nets: list[str]) -> dict[str, int]:
    """Centre of each met2 bus above a row, lowest first."""
    first = w + STRAP_GAP + STRAP_HEIGHT + BUS_GAP + BUS_HEIGHT // 2
    return {net: first + k * BUS_PITCH for k, net in enumerate(nets)}


@dataclass
class Row:
    """What a drawn row offers its cell: the common bus, the outer regions and every via to a bus."""

    common_bus: Rect
    outer: tuple[int, int]
    vias: dict[str, list[int]]


def draw_row(cell: Layout, *, w: int, l: int, columns: int, pmos: bool, common: str,
             units: list[tuple[str, str]], buses: dict[str, int]) -> Row:
    """Draw two-finger units (gate net, drain net) on one diffusion, with sources on the
    common net and a dummy finger at each end tied to it. Drains and gates rise on met1 to
    the met2 bus centres given; the caller draws the buses."""
    sd_width = region_width(columns)
    pitch = l + sd_width

    # Name the regions: outer, source, then drain and source for each unit, outer
    regions = [common, common]
    for _, drain in units:
        regions += [drain, common]
    regions.append(common)
    fingers = len(regions) - 1
    diff_x1 = fingers * pitch + sd_width
    cell.add("diff", 0, 0, diff_x1, w)
    e = R.NSD_PSD_5
    cell.add("psdm" if pmos else "nsdm", -e, -e, diff_x1 + e, w + e)
    gate_x0s = [sd_width + finger * pitch for finger in range(fingers)]

    # Strap each unit's two fingers and contact the strap over its left finger
    strap_y0 = w + STRAP_GAP
    strap_y1 = strap_y0 + STRAP_HEIGHT
    vias = {net: [] for net in buses}
    for index, (gate, _) in enumerate(units):
        left, right = gate_x0s[1 + 2 * index], gate_x0s[2 + 2 * index]
        for x0 in (left, right):
            cell.add("poly", x0, -R.POLY_8, x0 + l, strap_y0, gate)
        cell.add("poly", left, strap_y0, right + l, strap_y1, gate)
        cell.add("npc", left, strap_y0, right + l, strap_y1)
        centre = left + (l // 2) // 5 * 5
        cut_x, cut_y = centre - R.LICON_1 // 2, strap_y0 + R.LICON_15
        cell.add("licon1", cut_x, cut_y, cut_x + R.LICON_1, cut_y + R.LICON_1, gate)
        cell.add("li1", cut_x - R.LI_5, cut_y - R.LI_5, cut_x + R.LICON_1 + R.LI_5, cut_y + R.LICON_1 + R.LI_5, gate)
        cell.add("mcon", cut_x, cut_y, cut_x + R.CT_1, cut_y + R.CT_1, gate)
        _rise(cell, centre, cut_y - R.MET1_5, buses[gate], gate)
        vias[gate].append(centre)

    # Tie the end dummies' gates down to pads on the common bus
    pad_y0 = PAD_Y1 - PAD_SIZE
    pad_width = max(l, PAD_SIZE)
    for x0 in (gate_x0s[0], gate_x0s[-1]):
        pad_x0 = x0 - ((pad_width - l) // 2) // 5 * 5
        cell.add("poly", x0, pad_y0, x0 + l, w + R.POLY_8, common)
        cell.add("poly", pad_x0, pad_y0, pad_x0 + pad_width, PAD_Y1, common)
        cell.add("npc", pad_x0, pad_y0, pad_x0 + pad_width, PAD_Y1)
        cut_x = pad_x0 + ((pad_width - R.LICON_1) // 2) // 5 * 5
        cut_y = pad_y0 + R.LICON_15
        cell.add("licon1", cut_x, cut_y, cut_x + R.LICON_1, cut_y + R.LICON_1, common)
        cell.add("li1", cut_x - R.LI_5, cut_y - R.LI_5, cut_x + R.LICON_1 + R.LI_5, cut_y + R.LICON_1 + R.LI_5, common)
        cell.add("mcon", cut_x, cut_y, cut_x + R.CT_1, cut_y + R.CT_1, common)

    # Contact every region; common strips run down to the bus, drain strips up to theirs
    bus_y0 = pad_y0 + R.LICON_15 - R.MET1_5
    bus_y1 = bus_y0 + R.CT_1 + 2 * R.MET1_5
    centres = []
    for region, net in enumerate(regions):
        centre, bottom, top = contact_region(cell, region * pitch, w, columns, net)
        centres.append(centre)
        if net == common:
            cell.add("met1", centre - STRIP_HALF, bus_y1 - R.MET1_5, centre + STRIP_HALF, top, net)
        else:
            _rise(cell, centre, bottom, buses[net], net)
            vias[net].append(centre)
    bus = cell.add("met1", centres[0] - STRIP_HALF, bus_y0, centres[-1] + STRIP_HALF, bus_y1, common)
    return Row(bus, (centres[0], centres[-1]), vias)


def draw_buses(cell: Layout, buses: dict[str, int], vias: dict[str, list[int]]):
    """Draw and pin a met2 bus over every via of each net."""
    reach = VIA_HALF + R.MET2_5
    for net, centre in buses.items():
        half = BUS_HEIGHT // 2
        bus = cell.add("met2", min(vias[net]) - reach, centre - half, max(vias[net]) + reach, centre + half, net)
        cell.pin(net, bus)


def draw_link(cell: Layout, x: int, low: int, high: int, net: str):
    """Join two met2 buses of one net, centred at low and high, with a met1 strip and a via at each end."""
    _rise(cell, x, low, high, net)
    _rise(cell, x, low, low, net)


def _rise(cell: Layout, x: int, y0: int, bus_centre: int, net: str):
    """Run a met1 strip from y0 to a via onto the bus centred at bus_centre."""
    via_y0 = bus_centre - VIA_HALF
    if y0 < via_y0:
        cell.add("met1", x - STRIP_HALF, y0, x + STRIP_HALF, via_y0, net)
    cell.add("met1", x - VIA_HALF - R.VIA_4A, via_y0 - R.VIA_5A, x + VIA_HALF + R.VIA_4A, via_y0 + R.VIA_1A + R.VIA_5A, net)
    cell.add("via", x - VIA_HALF, via_y0, x + VIA_HALF, via_y0 + R.VIA_1A, net)
