# Unity-gain followers

from __future__ import annotations

import re
from dataclasses import dataclass

from ..primitives.mos import FingeredMos
from ..units import GridError, UnitError
from .transconductor import PORTS, Composite, Netlist, nfet, pfet

# Tail current over the current into the bias pin
TAIL_RATIO = 4

CELL_NAME = re.compile(r"[a-z][a-z0-9_]*")


def _polarity(part) -> str:
    unit = part.upper if isinstance(part, Composite) else part
    return unit.device


def _units(part) -> list[FingeredMos]:
    return [part.upper, part.lower] if isinstance(part, Composite) else [part]


def _place(net: Netlist, name: str, part, d: str, g: str, s: str, b: str, units: int):
    if isinstance(part, Composite):
        net.composite(name, part, d, g, s, b, units)
    else:
        net.device(name, part, d, g, s, b, units)


@dataclass(frozen=True)
class Follower:
    """Five-transistor OTA for unity gain: an nfet pair on an nfet tail, with a pfet mirror as its load.

    The bias pin feeds a diode-connected copy of the tail, so the tail carries TAIL_RATIO times the
    bias current. Any of the three parts may be a self-cascode.
    """

    name: str
    input: FingeredMos | Composite
    load: FingeredMos | Composite
    tail: FingeredMos | Composite
    input_units: int = 1
    load_units: int = 1
    reference_units: int = 1

    ports = PORTS

    def __post_init__(self):
        if not isinstance(self.name, str) or not CELL_NAME.fullmatch(self.name):
            raise UnitError(f"name must be a lower-case cell name, got {self.name!r}")

        # Check each part's kind and each count
        for label, kind in (("input", "nfet_01v8"), ("load", "pfet_01v8"), ("tail", "nfet_01v8")):
            part = getattr(self, label)
            if not isinstance(part, (FingeredMos, Composite)):
                raise UnitError(f"{label} must be a FingeredMos or a Composite, got {part!r}")
            if _polarity(part) != kind:
                raise UnitError(f"{label} must be {kind}, got {_polarity(part)}")
        for label in ("input_units", "load_units", "reference_units"):
            value = getattr(self, label)
            if isinstance(value, bool) or not isinstance(value, int):
                raise UnitError(f"{label} must be a whole number, got {value!r}")
            if value < 1:
                raise GridError(f"{label} must be 1 or more, got {value}")

    @property
    def tail_units(self) -> int:
        return TAIL_RATIO * self.reference_units

    def spice_lines(self) -> list[str]:
        net = Netlist()

        # Place the pair and its load mirror
        _place(net, "in1", self.input, "d1", "inp", "tail", "vss", self.input_units)
        _place(net, "in2", self.input, "out", "inn", "tail", "vss", self.input_units)
        _place(net, "load1", self.load, "d1", "d1", "vdd", "vdd", self.load_units)
        _place(net, "load2", self.load, "out", "d1", "vdd", "vdd", self.load_units)

        # Copy the bias diode into the tail
        _place(net, "ref", self.tail, "bias", "bias", "vss", "vss", self.reference_units)
        _place(net, "tail", self.tail, "tail", "bias", "vss", "vss", self.tail_units)
        return net.lines

    def saturated(self) -> list[tuple[str, str, str]]:
        """Each device that must stay saturated, as (label, high net, low net); a self-cascode counts once."""
        return [
            ("in1", "d1", "tail"),
            ("in2", "out", "tail"),
            ("tail", "tail", "vss"),
            ("ref", "bias", "vss"),
            ("load1", "vdd", "d1"),
            ("load2", "vdd", "out"),
        ]

    def gate_area_um2(self) -> float:
        """Total drawn gate area, W x L summed over every finger of every device."""
        total_nm2 = 0
        counts = (
            (self.input, 2 * self.input_units),
            (self.load, 2 * self.load_units),
            (self.tail, self.reference_units + self.tail_units),
        )
        for part, count in counts:
            for unit in _units(part):
                total_nm2 += unit.w.nm * unit.l.nm * unit.fingers * count
        return total_nm2 / 1e6


# The three sizes. follower_lp and buffer_out share their devices and differ only in bias current.
FOLLOWERS = [
    Follower("follower_lp", input=Composite(nfet("20", "0.5"), nfet("10", "1")), input_units=4,
             load=pfet("20", "1"), load_units=4, tail=Composite(nfet("16", "0.5"), nfet("4", "2"))),
    Follower("follower_hp", input=Composite(nfet("8", "1"), nfet("4", "2")), input_units=4,
             load=pfet("4", "4"), load_units=4, tail=Composite(nfet("2", "1"), nfet("1", "8"))),
    Follower("buffer_out", input=Composite(nfet("20", "0.5"), nfet("10", "1")), input_units=4,
             load=pfet("20", "1"), load_units=4, tail=Composite(nfet("16", "0.5"), nfet("4", "2"))),
]
