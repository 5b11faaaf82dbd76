# Fingered MOS transistor

from __future__ import annotations

from dataclasses import dataclass

from .. import rules as R
from ..geometry import Layout, column
from ..kit import check_kit, device
from ..units import GridError, Length, UnitError, format_um, name_tag, positive_length
from .ring import wrap

# Drawn dimensions of the cell, in nm
GATE_CLEARANCE = 65                     # licon to gate, above licon.11
STRAP_GAP = 200                         # diff to gate strap
STRAP_HEIGHT = R.LICON_1 + 2 * R.LICON_15
PAD_X1 = -315                           # right edge of the gate pad, clear of licon.14
PAD_WIDTH = R.LICON_1 + 2 * R.LICON_15
BUS_HEIGHT = 300
DRAIN_BUS_GAP = 800                     # diff top to drain bus bottom
SOURCE_BUS_Y1 = -300
TAP_Y1 = -890
TAP_HEIGHT = R.LICON_1 + 2 * R.LICON_7
MCON_PITCH_SPACE = R.CT_2
HALF_CUT = R.CT_1 // 2
STRIP_HALF = HALF_CUT + R.MET1_4        # met1 strip over a column of mcons
PAD_ENCLOSURE = 115                     # met1 gate pad of 0.16 um2, above met1.6

# Refuse more fingers than this to catch a mistyped count. The gallery's cells have four or fewer.
MAX_FINGERS = 200

# Refuse wider fingers. The strap feeds each gate from one end only, so a wider device is drawn
# with more fingers, and a width in nanometres given as micrometres fails here.
MAX_FINGER_W_NM = 100_000


@dataclass(frozen=True)
class FingeredMos:
    """A fingered nfet_01v8 or pfet_01v8 with its body tie, ports d g s b."""

    device: str
    w: Length
    l: Length
    fingers: int
    contact_columns: int = 1
    ring: bool = False
    kit: str = "sky130"

    ports = ("d", "g", "s", "b")

    def __post_init__(self):
        check_kit(self.kit)
        dev = device(self.device)
        object.__setattr__(self, "w", positive_length("finger width", self.w))
        object.__setattr__(self, "l", positive_length("gate length", self.l))
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int):
            raise UnitError(f"fingers must be a whole number, got {self.fingers!r}")
        if self.fingers < 1:
            raise GridError(f"fingers must be 1 or more, got {self.fingers}")
        if self.fingers > MAX_FINGERS:
            raise GridError(f"fingers must be {MAX_FINGERS} or fewer, got {self.fingers}, a bound that "
                            "catches a mistyped count")
        if isinstance(self.contact_columns, bool) or not isinstance(self.contact_columns, int) or self.contact_columns < 1:
            raise GridError(f"contact columns must be a whole number of 1 or more, got {self.contact_columns!r}")
        if not isinstance(self.ring, bool):
            raise UnitError(f"ring must be True or False, got {self.ring!r}")

        # Hold W and L inside the kit's rules and model bins
        if self.w.nm < dev.min_w_nm:
            raise GridError(f"finger width {self.w.nm} nm is below the {dev.min_w_nm} nm of {dev.name} (difftap.2)")
        if self.l.nm < dev.min_l_nm:
            raise GridError(f"gate length {self.l.nm} nm is below the {dev.min_l_nm} nm of {dev.name} (poly.1a)")
        if self.w.nm > MAX_FINGER_W_NM:
            raise GridError(f"finger width {self.w} is above {format_um(MAX_FINGER_W_NM)} um, the widest finger "
                            "that the cell draws; draw a wider device with more fingers")
        if self.w.nm > dev.max_w_nm:
            raise GridError(f"finger width {self.w} is above {format_um(dev.max_w_nm)} um, "
                            f"where the kit's model bins for {dev.name} end")
        if self.l.nm > dev.max_l_nm:
            raise GridError(f"gate length {self.l} is above {format_um(dev.max_l_nm)} um, "
                            f"where the kit's model bins for {dev.name} end")

    @property
    def model(self) -> str:
        return device(self.device).model

    @property
    def name(self) -> str:
        kind = self.device.split("_")[0]
        name = f"{kind}_w{name_tag(self.w)}_l{name_tag(self.l)}_f{self.fingers}"
        if self.contact_columns > 1:
            name += f"_c{self.contact_columns}"
        return name + "_ring" if self.ring else name

    @property
    def sd_width(self) -> int:
        return region_width(self.contact_columns)

    def spice_lines(self) -> list[str]:
        return [self.line("XM1", "d", "g", "s", "b")]

    def line(self, name: str, d: str, g: str, s: str, b: str, units: int = 1) -> str:
        """This device as one kit device line on the given nets, repeated units times by its multiplier.

        The kit's models divide their mismatch by sqrt(mult) and ignore m, so both carry the count
        to keep mismatch samples averaging over the fingers as drawn devices do.
        """
        count = self.fingers * units
        return f"{name} {d} {g} {s} {b} {self.model} W={self.w.spice()} L={self.l.spice()} mult={count} m={count}"

    def layout(self) -> Layout:
        core = self._core()
        if not self.ring:
            return core
        kind = "ntap" if device(self.device).polarity == "p" else "ptap"
        return wrap(core, self.name, kind, "b", self.fingers)

    def _core(self) -> Layout:
        w, l, n = self.w.nm, self.l.nm, self.fingers
        pmos = device(self.device).polarity == "p"
        cell = Layout(self.name)
        sd_width = self.sd_width
        pitch = l + sd_width
        diff_x1 = n * pitch + sd_width

        # Draw the diffusion, gates and strap
        cell.add("diff", 0, 0, diff_x1, w)
        strap_y0 = w + STRAP_GAP
        strap_y1 = strap_y0 + STRAP_HEIGHT
        pad_x0 = PAD_X1 - PAD_WIDTH
        for finger in range(n):
            gate_x0 = sd_width + finger * pitch
            cell.add("poly", gate_x0, -R.POLY_8, gate_x0 + l, strap_y0, "g")
        cell.add("poly", pad_x0, strap_y0, sd_width + (n - 1) * pitch + l, strap_y1, "g")

        # Contact the gate pad down to met1
        cut_x = pad_x0 + R.LICON_15
        cut_y = strap_y0 + R.LICON_15
        cell.add("licon1", cut_x, cut_y, cut_x + R.LICON_1, cut_y + R.LICON_1, "g")
        cell.add("npc", pad_x0, strap_y0, PAD_X1, strap_y1)
        cell.add("li1", cut_x - R.LI_5, cut_y - R.LI_5, cut_x + R.LICON_1 + R.LI_5, cut_y + R.LICON_1 + R.LI_5, "g")
        cell.add("mcon", cut_x, cut_y, cut_x + R.CT_1, cut_y + R.CT_1, "g")
        gate_pad = cell.add("met1", cut_x - PAD_ENCLOSURE, cut_y - PAD_ENCLOSURE, cut_x + R.CT_1 + PAD_ENCLOSURE, cut_y + R.CT_1 + PAD_ENCLOSURE, "g")
        cell.pin("g", gate_pad)

        # Contact each source and drain and run it to its bus
        drain_bus_y0 = w + DRAIN_BUS_GAP
        source_bus_y0 = SOURCE_BUS_Y1 - BUS_HEIGHT
        centres = {"s": [], "d": []}
        for region in range(n + 1):
            net = "s" if region % 2 == 0 else "d"
            centre, bottom, top = contact_region(cell, region * pitch, w, self.contact_columns, net)
            centres[net].append(centre)
            if net == "s":
                cell.add("met1", centre - STRIP_HALF, SOURCE_BUS_Y1, centre + STRIP_HALF, top, net)
            else:
                cell.add("met1", centre - STRIP_HALF, bottom, centre + STRIP_HALF, drain_bus_y0, net)
        source_bus = cell.add("met1", min(centres["s"]) - STRIP_HALF, source_bus_y0, max(centres["s"]) + STRIP_HALF, SOURCE_BUS_Y1, "s")
        drain_bus = cell.add("met1", min(centres["d"]) - STRIP_HALF, drain_bus_y0, max(centres["d"]) + STRIP_HALF, drain_bus_y0 + BUS_HEIGHT, "d")
        cell.pin("s", source_bus)
        cell.pin("d", drain_bus)

        # Draw the body tie under the source bus
        tap_x0, tap_x1 = pad_x0 - 15, diff_x1
        tap_y0 = TAP_Y1 - TAP_HEIGHT
        cell.add("tap", tap_x0, tap_y0, tap_x1, TAP_Y1, "b")
        cut_y = tap_y0 + R.LICON_7
        cuts = column(tap_x0 + R.LICON_7, tap_x1 - R.LICON_7, R.LICON_1, R.LICON_2)
        for x in cuts:
            cell.add("licon1", x, cut_y, x + R.LICON_1, cut_y + R.LICON_1, "b")
        li_x0, li_x1 = cuts[0] - R.LI_5, cuts[-1] + R.LICON_1 + R.LI_5
        cell.add("li1", li_x0, cut_y, li_x1, cut_y + R.LICON_1, "b")
        vias = column(li_x0, li_x1, R.CT_1, MCON_PITCH_SPACE)
        for x in vias:
            cell.add("mcon", x, cut_y, x + R.CT_1, cut_y + R.CT_1, "b")
        body = cell.add("met1", vias[0] - R.MET1_5, cut_y - R.MET1_5, vias[-1] + R.CT_1 + R.MET1_5, cut_y + R.CT_1 + R.MET1_5, "b")
        cell.pin("b", body)

        # Add implants and, for a pfet, the n-well
        diff_implant, tap_implant = ("psdm", "nsdm") if pmos else ("nsdm", "psdm")
        e = R.NSD_PSD_5
        cell.add(diff_implant, -e, -e, diff_x1 + e, w + e)
        cell.add(tap_implant, tap_x0 - e, tap_y0 - e, tap_x1 + e, TAP_Y1 + e)
        if pmos:
            well = R.DIFFTAP_8
            cell.add("nwell", tap_x0 - well, tap_y0 - well, diff_x1 + well, w + well, "b")
        return cell.at_origin()


def region_width(columns: int) -> int:
    """Width of one contacted source or drain region."""
    return columns * R.LICON_1 + (columns - 1) * R.LICON_2 + 2 * GATE_CLEARANCE


def contact_region(cell: Layout, x0: int, w: int, columns: int, net: str) -> tuple[int, int, int]:
    """Contact one source or drain region up to met1, and return its centre and the met1 strip's reach."""
    centre = x0 + region_width(columns) // 2
    cuts = column(R.LICON_5C, w - R.LICON_5C, R.LICON_1, R.LICON_2)
    li_y0, li_y1 = cuts[0] - R.LI_5, cuts[-1] + R.LICON_1 + R.LI_5
    cut_xs = [x0 + GATE_CLEARANCE + k * (R.LICON_1 + R.LICON_2) for k in range(columns)]
    for x in cut_xs:
        for y in cuts:
            cell.add("licon1", x, y, x + R.LICON_1, y + R.LICON_1, net)
    cell.add("li1", cut_xs[0], li_y0, cut_xs[-1] + R.LICON_1, li_y1, net)
    vias = column(li_y0, li_y1, R.CT_1, MCON_PITCH_SPACE)
    for y in vias:
        cell.add("mcon", centre - HALF_CUT, y, centre + HALF_CUT, y + R.CT_1, net)
    return centre, vias[0] - R.MET1_5, vias[-1] + R.CT_1 + R.MET1_5

