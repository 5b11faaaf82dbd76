# Guard ring

from __future__ import annotations

from dataclasses import dataclass

from .. import rules as R
from ..geometry import Layout, Rect, RingMark, column
from ..kit import check_kit
from ..units import GridError, Length, UnitError, format_um, name_tag, positive_length

# Implant of each ring kind; an ntap ring also sits in an n-well
KINDS = {"ptap": "psdm", "ntap": "nsdm"}

# Narrowest tap that holds one row of contacts inside licon.7
MIN_WIDTH = R.LICON_1 + 2 * R.LICON_7

# Space between a wrapped cell's outline and the ring's tap. The ring's implant reaches
# 125 nm inward, which leaves nsd.2 and psd.2 spacing to the implants of the cell.
RING_SPACE = 600


def draw_ring(cell: Layout, kind: str, inner: tuple[int, int, int, int], width: int, net: str, gates: int) -> Rect:
    """Draw a closed tap ring whose tap starts at the inner box, and return its bottom met1 strip."""
    x0, y0, x1, y1 = inner
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    left, bottom, right, top = outer
    segments = {
        "bottom": (left, bottom, right, y0),
        "top": (left, y1, right, top),
        "left": (left, y0, x0, y1),
        "right": (x1, y0, right, y1),
    }

    # Draw the four segments, corners held by the bottom and top ones
    strips = {}
    for side in ("bottom", "top", "left", "right"):
        strips[side] = _segment(cell, kind, side, segments[side], outer, width, net)

    # Put an ntap ring and everything inside it in one n-well
    if kind == "ntap":
        well = R.DIFFTAP_10
        cell.add("nwell", left - well, bottom - well, right + well, top + well, net)
    cell.rings.append(RingMark(kind, net, outer, gates))
    return strips["bottom"]


def _segment(cell: Layout, kind: str, side: str, box, outer, width: int, net: str) -> Rect:
    left, bottom, right, top = outer
    inset = (width - R.LICON_1) // 2
    cell.add("tap", *box, net)
    e = R.NSD_PSD_5
    cell.add(KINDS[kind], box[0] - e, box[1] - e, box[2] + e, box[3] + e)

    # Run li1 and met1 along the centre line, corner to corner
    if side in ("bottom", "top"):
        row = box[1] + inset
        cell.add("li1", left + inset, row, right - inset, row + R.LICON_1, net)
        strip = cell.add("met1", left + inset - R.MET1_4, row - R.MET1_4, right - inset + R.MET1_4, row + R.LICON_1 + R.MET1_4, net)
        along = (left, right)
    else:
        row = box[0] + inset
        cell.add("li1", row, bottom + inset, row + R.LICON_1, top - inset, net)
        strip = cell.add("met1", row - R.MET1_4, bottom + inset - R.MET1_4, row + R.LICON_1 + R.MET1_4, top - inset + R.MET1_4, net)
        along = (bottom, top)

    # Place contacts clear of the corner squares, so cuts of two sides keep their spacing
    for layer, size, space in (("licon1", R.LICON_1, R.LICON_2), ("mcon", R.CT_1, R.CT_2)):
        clear = inset + size + space
        for at in column(along[0] + clear, along[1] - clear, size, space):
            if side in ("bottom", "top"):
                cell.add(layer, at, row, at + size, row + size, net)
            else:
                cell.add(layer, row, at, row + size, at + size, net)
    return strip


@dataclass(frozen=True)
class GuardRing:
    """A closed p+ tap ring in the substrate or n+ tap ring in an n-well around an inner box."""

    kind: str
    inner_w: Length
    inner_h: Length
    width: Length = Length(MIN_WIDTH)
    net: str = "b"
    kit: str = "sky130"

    def __post_init__(self):
        check_kit(self.kit)
        if self.kind not in KINDS:
            raise GridError(f"ring kind must be one of {', '.join(KINDS)}, got {self.kind!r}")
        object.__setattr__(self, "inner_w", positive_length("inner width", self.inner_w))
        object.__setattr__(self, "inner_h", positive_length("inner height", self.inner_h))
        object.__setattr__(self, "width", positive_length("ring width", self.width))
        if self.width.nm < MIN_WIDTH:
            raise GridError(f"ring width {self.width} is below {format_um(MIN_WIDTH)} um, one contact row inside licon.7")
        if self.width.nm % 10:
            raise GridError(f"ring width {self.width} must be a multiple of 10 nm, so its contact row sits on the grid")
        if not isinstance(self.net, str) or not self.net.isidentifier():
            raise UnitError(f"ring net must be a plain name, got {self.net!r}")

    @property
    def name(self) -> str:
        return f"ring_{self.kind}_{name_tag(self.inner_w)}x{name_tag(self.inner_h)}"

    @property
    def ports(self) -> tuple[str, ...]:
        return (self.net,)

    def spice_lines(self) -> list[str]:
        return []

    def layout(self) -> Layout:
        cell = Layout(self.name)
        strip = draw_ring(cell, self.kind, (0, 0, self.inner_w.nm, self.inner_h.nm), self.width.nm, self.net, 0)
        cell.pin(self.net, strip)
        return cell.at_origin()


def wrap(core: Layout, name: str, kind: str, net: str, gates: int) -> Layout:
    """Place a cell inside a guard ring on one of its nets, tied to the cell's own met1 pin of that net if it has one."""
    cell = Layout(name)
    cell.place(core)
    x0, y0, x1, y1 = core.bbox()
    inner = (x0 - RING_SPACE, y0 - RING_SPACE, x1 + RING_SPACE, y1 + RING_SPACE)
    strip = draw_ring(cell, kind, inner, MIN_WIDTH, net, gates)
    pins = [p for p in core.pins if p.net == net and p.layer == "met1"]
    if not pins:
        cell.pin(net, strip)
        return cell.at_origin()

    # Drop a met1 bar from the lowest pin of the net onto the ring's bottom strip
    px0, _, px1, py1 = min(pins, key=lambda p: p.rect[1]).rect
    centre = (px0 + px1) // 2 // 5 * 5
    half = min(150, (px1 - px0) // 2 // 5 * 5)
    cell.add("met1", centre - half, strip.y1 - R.MET1_4, centre + half, py1, net)
    return cell.at_origin()
