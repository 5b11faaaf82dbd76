# Corner windows and the stacked shares

from __future__ import annotations

import math
from dataclasses import dataclass

from .targets import SizingError


@dataclass(frozen=True)
class Spread:
    """Every factor that moves a corner, as ratios to nominal."""

    cap_low: float
    cap_high: float
    reference: float
    gm: float
    mismatch: float

    def __post_init__(self):
        if not 0 < self.cap_low < 1 < self.cap_high:
            raise SizingError(f"cap_low {self.cap_low} must lie below 1 and cap_high {self.cap_high} above it")
        for name in ("reference", "gm", "mismatch"):
            share = getattr(self, name)
            if not 0 <= share < 0.5:
                raise SizingError(f"{name} share {share} must be a fraction from 0 to 0.5")

    @property
    def down(self) -> float:
        """Factor on a corner at cap_high with every share at its low end."""
        return (1 - self.reference) * (1 - self.gm) * (1 - self.mismatch) / self.cap_high

    @property
    def up(self) -> float:
        """Factor on a corner at cap_low with every share at its high end."""
        return (1 + self.reference) * (1 + self.gm) * (1 + self.mismatch) / self.cap_low


@dataclass(frozen=True)
class Window:
    name: str
    minimum: float
    maximum: float
    lowest_nominal: float
    highest_nominal: float
    nominal: float
    margin: float


def centre(name: str, minimum: float, maximum: float, spread: Spread) -> Window:
    """The nominal corner that leaves equal ratio margins at both stacked edges."""
    if not 0 < minimum < maximum:
        raise SizingError(f"{name}: window {minimum} to {maximum} must run upwards from above zero")
    lowest = minimum / spread.down
    highest = maximum / spread.up
    nominal = math.sqrt(lowest * highest)
    return Window(name, minimum, maximum, lowest, highest, nominal, math.sqrt(highest / lowest) - 1)


@dataclass(frozen=True)
class Edge:
    name: str
    value: float
    limit: float
    passes: bool

    @property
    def margin(self) -> float:
        """Distance to the limit as a fraction of the limit, positive inside the window."""
        return (self.value / self.limit - 1) if self.name.endswith("low edge") else (1 - self.value / self.limit)


def stacked_edges(f_low: float, f_high: float, windows: dict[str, tuple[float, float]], spread: Spread) -> list[Edge]:
    """The four edges of the stack: each corner at cap_high with every share low, and at cap_low with every share high."""
    if not 0 < f_low < f_high:
        raise SizingError(f"nominal corners {f_low} Hz and {f_high} Hz must run upwards from above zero")
    edges = []
    for name, nominal in (("f_low", f_low), ("f_high", f_high)):
        if name not in windows:
            raise SizingError(f"no window for {name}")
        minimum, maximum = windows[name]
        low, high = nominal * spread.down, nominal * spread.up
        edges.append(Edge(f"{name} low edge", low, minimum, low >= minimum))
        edges.append(Edge(f"{name} high edge", high, maximum, high <= maximum))
    return edges
