# Cell geometry

from __future__ import annotations

from dataclasses import dataclass, field

from .kit import LAYERS


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str | None = None

    def __post_init__(self):
        if self.layer not in LAYERS:
            raise ValueError(f"unknown layer {self.layer!r}")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle on {self.layer}: {self.x0},{self.y0} {self.x1},{self.y1}")

    def moved(self, dx: int, dy: int) -> "Rect":
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy, self.net)

    def flipped(self) -> "Rect":
        """Mirror image about the x axis."""
        return Rect(self.layer, self.x0, -self.y1, self.x1, -self.y0, self.net)


@dataclass(frozen=True)
class Pin:
    """A port drawn as a labelled rectangle on a routing layer."""

    net: str
    layer: str
    rect: tuple[int, int, int, int]

    def moved(self, dx: int, dy: int) -> "Pin":
        x0, y0, x1, y1 = self.rect
        return Pin(self.net, self.layer, (x0 + dx, y0 + dy, x1 + dx, y1 + dy))

    def flipped(self) -> "Pin":
        x0, y0, x1, y1 = self.rect
        return Pin(self.net, self.layer, (x0, -y1, x1, -y0))

    @property
    def centre(self) -> tuple[int, int]:
        x0, y0, x1, y1 = self.rect
        return ((x0 + x1) // 2, (y0 + y1) // 2)


@dataclass(frozen=True)
class RingMark:
    """A guard ring that the layout checks must find closed around its gates."""

    kind: str
    net: str
    box: tuple[int, int, int, int]
    gates: int

    def moved(self, dx: int, dy: int) -> "RingMark":
        x0, y0, x1, y1 = self.box
        return RingMark(self.kind, self.net, (x0 + dx, y0 + dy, x1 + dx, y1 + dy), self.gates)

    def flipped(self) -> "RingMark":
        x0, y0, x1, y1 = self.box
        return RingMark(self.kind, self.net, (x0, -y1, x1, -y0), self.gates)


@dataclass
class Layout:
    name: str
    rects: list[Rect] = field(default_factory=list)
    pins: list[Pin] = field(default_factory=list)
    rings: list[RingMark] = field(default_factory=list)

    def add(self, layer: str, x0: int, y0: int, x1: int, y1: int, net: str | None = None) -> Rect:
        rect = Rect(layer, x0, y0, x1, y1, net)
        self.rects.append(rect)
        return rect

    def pin(self, net: str, rect: Rect):
        self.pins.append(Pin(net, rect.layer, (rect.x0, rect.y0, rect.x1, rect.y1)))

    def bbox(self) -> tuple[int, int, int, int]:
        if not self.rects:
            raise ValueError(f"layout {self.name} is empty")
        return (
            min(r.x0 for r in self.rects),
            min(r.y0 for r in self.rects),
            max(r.x1 for r in self.rects),
            max(r.y1 for r in self.rects),
        )

    def place(self, other: "Layout", dx: int = 0, dy: int = 0, *, flip: bool = False, pins: bool = True):
        """Copy another layout's shapes and rings into this one, mirrored about the x axis if asked, then moved."""
        def put(item):
            return (item.flipped() if flip else item).moved(dx, dy)

        self.rects += [put(r) for r in other.rects]
        self.rings += [put(m) for m in other.rings]
        if pins:
            self.pins += [put(p) for p in other.pins]

    def at_origin(self) -> "Layout":
        x0, y0, _, _ = self.bbox()
        cell = Layout(self.name)
        cell.place(self, -x0, -y0)
        return cell


def column(lo: int, hi: int, size: int, space: int) -> list[int]:
    """Lower edges of as many cuts as fit between lo and hi, centred on the 5 nm grid."""
    room = hi - lo
    if room < size:
        return []
    count = (room - size) // (size + space) + 1
    span = count * size + (count - 1) * space
    start = lo + ((room - span) // 2) // 5 * 5
    return [start + i * (size + space) for i in range(count)]
