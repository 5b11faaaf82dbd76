# Linearised nfet transconductors

from __future__ import annotations

from dataclasses import dataclass, field

from ..primitives.mos import FingeredMos
from ..units import GridError, UnitError

PORTS = ("inp", "inn", "out", "bias", "vdd", "vss")


def nfet(w, l) -> FingeredMos:
    return FingeredMos("nfet_01v8", w, l, 1)


def pfet(w, l) -> FingeredMos:
    return FingeredMos("pfet_01v8", w, l, 1)


@dataclass(frozen=True)
class Composite:
    """A self-cascode pair of one polarity: a wide upper device over a narrow lower one, gates joined.

    The lower device works near the linear region and sets the current, and the upper one holds
    its drain steady, so branches with different drain voltages still copy their reference.
    """

    upper: FingeredMos
    lower: FingeredMos

    def __post_init__(self):
        if self.upper.device != self.lower.device:
            raise UnitError(f"a composite needs one device kind, got {self.upper.device} over {self.lower.device}")


def _count(name: str, value, least: int = 1) -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        raise UnitError(f"{name} must be a whole number, got {value!r}")
    if value < least:
        raise GridError(f"{name} must be {least} or more, got {value}")
    return value


class Netlist:
    """Kit device lines of a cell, with the instance names kept unique."""

    def __init__(self):
        self.lines: list[str] = []

    def device(self, name: str, unit: FingeredMos, d: str, g: str, s: str, b: str, units: int = 1):
        if any(line.split()[0] == f"XM{name}" for line in self.lines):
            raise ValueError(f"device XM{name} appears twice")
        self.lines.append(unit.line(f"XM{name}", d, g, s, b, units))

    def composite(self, name: str, pair: Composite, d: str, g: str, s: str, b: str, units: int = 1):
        middle = f"{name}_m"
        self.device(f"{name}u", pair.upper, d, g, middle, b, units)
        self.device(f"{name}l", pair.lower, middle, g, s, b, units)

    def series(self, name: str, unit: FingeredMos, d: str, g: str, s: str, b: str, levels: int):
        """Gates of one size in series from d to s, one kit device line a gate, inner nets name_1 and up."""
        nets = [d, *(f"{name}_{level}" for level in range(1, levels)), s]
        for level in range(levels):
            self.device(f"{name}{level}", unit, nets[level], g, nets[level + 1], b)


@dataclass(frozen=True)
class Bias:
    """The reference diode on the bias pin and the tail sinks that copy it, all self-cascode nfets."""

    mirror: Composite = Composite(nfet("16", "1"), nfet("8", "20"))
    reference: int = 3

    def __post_init__(self):
        _count("reference units", self.reference)
        if self.mirror.upper.device != "nfet_01v8":
            raise UnitError("the bias mirror must be nfet_01v8")

    def draw(self, net: Netlist):
        net.composite("ref", self.mirror, "bias", "bias", "vss", "vss", self.reference)

    def tail(self, net: Netlist, name: str, node: str, units: int):
        net.composite(name, self.mirror, node, "bias", "vss", "vss", _count(f"{name} units", units))


@dataclass(frozen=True)
class Load:
    """A pfet mirror from the first input's drain to the output, self-cascode."""

    mirror: Composite = Composite(pfet("40", "1"), pfet("32", "10"))

    def __post_init__(self):
        if self.mirror.upper.device != "pfet_01v8":
            raise UnitError("the load mirror must be pfet_01v8")

    def draw(self, net: Netlist, diode: str):
        net.composite("load1", self.mirror, diode, diode, "vdd", "vdd")
        net.composite("load2", self.mirror, "out", diode, "vdd", "vdd")


@dataclass(frozen=True)
class OffsetTriplet:
    """Three nfet pairs summed on one load: a balanced centre pair and two pairs offset by a size ratio.

    Each offset pair has `offset` input units on one side and one on the other, and the centre
    pair's tail is `centre_tail` units against `offset_tail` for each offset pair. The offsets are
    n UT ln(offset), so every device stays in saturation and gm follows the tail current as a plain
    pair's does.
    """

    input: FingeredMos = nfet("2", "8")
    centre: int = 2
    offset: int = 11
    narrow: int = 2
    centre_tail: int = 2
    offset_tail: int = 3
    bias: Bias = field(default_factory=Bias)
    load: Load = field(default_factory=Load)
    name: str = "gm_triplet"

    ports = PORTS

    def __post_init__(self):
        for label in ("centre", "narrow", "centre_tail", "offset_tail"):
            _count(label, getattr(self, label))
        _count("offset", self.offset, 2)
        if self.input.device != "nfet_01v8":
            raise UnitError("the inputs must be nfet_01v8, so that gm holds under a PTAT current")

    def spice_lines(self) -> list[str]:
        net = Netlist()
        net.device("a1", self.input, "d1", "inp", "sa", "vss", self.centre)
        net.device("a2", self.input, "out", "inn", "sa", "vss", self.centre)
        wide = self.offset * self.narrow
        net.device("b1", self.input, "d1", "inp", "sb", "vss", wide)
        net.device("b2", self.input, "out", "inn", "sb", "vss", self.narrow)
        net.device("c1", self.input, "d1", "inp", "sc", "vss", self.narrow)
        net.device("c2", self.input, "out", "inn", "sc", "vss", wide)
        self.load.draw(net, "d1")
        self.bias.draw(net)
        self.bias.tail(net, "ta", "sa", self.centre_tail)
        self.bias.tail(net, "tb", "sb", self.offset_tail)
        self.bias.tail(net, "tc", "sc", self.offset_tail)
        return net.lines

    def saturated(self) -> list[tuple[str, str, str]]:
        """Each device that must stay saturated, as its label and the nets above and below it."""
        return [
            ("a1", "d1", "sa"), ("a2", "out", "sa"),
            ("b1", "d1", "sb"), ("b2", "out", "sb"),
            ("c1", "d1", "sc"), ("c2", "out", "sc"),
            ("tail_a", "sa", "vss"), ("tail_b", "sb", "vss"), ("tail_c", "sc", "vss"),
            ("reference", "bias", "vss"),
            ("load1", "vdd", "d1"), ("load2", "vdd", "out"),
        ]


@dataclass(frozen=True)
class SplitTail:
    """Each input's source on its own tail, with one degeneration nfet between the two sources.

    The degeneration gate comes from a diode-connected replica whose source sits on a replica
    pair of input units (gates on inp and inn), so that it sees the inputs' source voltage, and
    whose current comes from a pfet copy of the reference.
    """

    input: FingeredMos = nfet("2.5", "2")
    input_units: int = 4
    replica_units: int = 1
    degeneration: FingeredMos = nfet("2", "8")
    degeneration_units: int = 2
    tail: int = 8
    replica_tail: int = 5
    replica_current: int = 1
    current_mirror: Composite = Composite(pfet("16", "10"), pfet("4", "10"))
    replica_load: Composite = Composite(pfet("8", "10"), pfet("2", "10"))
    bias: Bias = field(default_factory=lambda: Bias(reference=2))
    load: Load = field(default_factory=Load)
    name: str = "gm_split"

    ports = PORTS

    def __post_init__(self):
        for label in ("input_units", "replica_units", "degeneration_units", "tail", "replica_tail", "replica_current"):
            _count(label, getattr(self, label))

    def spice_lines(self) -> list[str]:
        net = Netlist()
        net.device("1", self.input, "d1", "inp", "s1", "vss", self.input_units)
        net.device("2", self.input, "out", "inn", "s2", "vss", self.input_units)
        net.device("d", self.degeneration, "s1", "g", "s2", "vss", self.degeneration_units)
        net.device("r", self.degeneration, "g", "g", "s3", "vss")
        net.device("i3a", self.input, "d3", "inp", "s3", "vss", self.replica_units)
        net.device("i3b", self.input, "d3", "inn", "s3", "vss", self.replica_units)
        net.composite("rload", self.replica_load, "d3", "d3", "vdd", "vdd")
        self.load.draw(net, "d1")
        self.bias.draw(net)
        self.bias.tail(net, "t1", "s1", self.tail)
        self.bias.tail(net, "t2", "s2", self.tail)
        self.bias.tail(net, "t3", "s3", self.replica_tail)
        self.bias.tail(net, "tp", "pd", self.replica_current)
        net.composite("pd", self.current_mirror, "pd", "pd", "vdd", "vdd")
        net.composite("pr", self.current_mirror, "g", "pd", "vdd", "vdd")
        return net.lines

    def saturated(self) -> list[tuple[str, str, str]]:
        """Each device that must stay saturated, as its label and the nets above and below it."""
        return [
            ("input1", "d1", "s1"), ("input2", "out", "s2"), ("replica_inputs", "d3", "s3"),
            ("tail1", "s1", "vss"), ("tail2", "s2", "vss"), ("tail3", "s3", "vss"),
            ("replica_reference", "pd", "vss"), ("replica", "g", "s3"), ("replica_source", "vdd", "g"),
            ("reference", "bias", "vss"),
            ("load1", "vdd", "d1"), ("load2", "vdd", "out"),
            ("replica_load", "vdd", "d3"), ("replica_mirror", "vdd", "pd"),
        ]


@dataclass(frozen=True)
class Stacked:
    """Each input's source into a diode-connected nfet, the two diodes meeting at one tail."""

    input: FingeredMos = nfet("10", "2")
    diode: FingeredMos = nfet("4", "4")
    tail: int = 8
    bias: Bias = field(default_factory=lambda: Bias(reference=2))
    load: Load = field(default_factory=Load)
    name: str = "gm_stacked"

    ports = PORTS

    def __post_init__(self):
        _count("tail", self.tail)

    def spice_lines(self) -> list[str]:
        net = Netlist()
        net.device("1", self.input, "d1", "inp", "s1", "vss")
        net.device("2", self.input, "out", "inn", "s2", "vss")
        net.device("x1", self.diode, "s1", "s1", "t", "vss")
        net.device("x2", self.diode, "s2", "s2", "t", "vss")
        self.load.draw(net, "d1")
        self.bias.draw(net)
        self.bias.tail(net, "t", "t", self.tail)
        return net.lines

    def saturated(self) -> list[tuple[str, str, str]]:
        """Each device that must stay saturated, as its label and the nets above and below it."""
        return [
            ("input1", "d1", "s1"), ("input2", "out", "s2"),
            ("tail", "t", "vss"), ("reference", "bias", "vss"),
            ("load1", "vdd", "d1"), ("load2", "vdd", "out"),
            ("diode1", "s1", "t"),
        ]


@dataclass(frozen=True)
class ServoTriode:
    """Split tails joined by a triode nfet in two halves, whose gate a one-transistor servo sets from a replica triode.

    The replica is a longer triode of the same unit from node b to the halves' midpoint. Servo device a
    (one unit, diode) and servo device b (`ratio` units) carry equal currents from pfet copies of the
    reference, so in weak inversion b sits UT ln(ratio) above the midpoint and device b pulls the common
    gate until the replica conducts its current at that drain voltage. The replica's conductance is then
    its PTAT current over a PTAT voltage, and the halves copy it by their length ratio.
    """

    input: FingeredMos = nfet("4", "4")
    input_units: int = 2
    tail: int = 6
    triode: FingeredMos = nfet("0.5", "20")
    half_levels: int = 8
    replica_levels: int = 32
    servo: FingeredMos = nfet("4", "4")
    ratio: int = 4
    copy: int = 1
    source: Composite = Composite(pfet("16", "10"), pfet("4", "10"))
    bias: Bias = field(default_factory=Bias)
    load: Load = field(default_factory=Load)
    name: str = "gm_servo"

    ports = PORTS

    def __post_init__(self):
        for label in ("input_units", "tail", "half_levels", "replica_levels", "copy"):
            _count(label, getattr(self, label))
        _count("ratio", self.ratio, 2)
        for label in ("input", "triode", "servo"):
            if getattr(self, label).device != "nfet_01v8":
                raise UnitError(f"the {label} devices must be nfet_01v8")
        if self.source.upper.device != "pfet_01v8":
            raise UnitError("the servo's current sources must be pfet_01v8")

    def spice_lines(self) -> list[str]:
        net = Netlist()
        net.device("1", self.input, "d1", "inp", "s1", "vss", self.input_units)
        net.device("2", self.input, "out", "inn", "s2", "vss", self.input_units)

        # Degeneration halves and the replica, every gate on g
        net.series("da", self.triode, "s1", "g", "mid", "vss", self.half_levels)
        net.series("db", self.triode, "mid", "g", "s2", "vss", self.half_levels)
        net.series("rt", self.triode, "b", "g", "mid", "vss", self.replica_levels)

        # Servo pair and its current sources
        net.device("sa", self.servo, "p", "p", "mid", "vss")
        net.device("sb", self.servo, "g", "p", "b", "vss", self.ratio)
        self.bias.tail(net, "tp", "pd", self.copy)
        net.composite("pd", self.source, "pd", "pd", "vdd", "vdd")
        net.composite("pa", self.source, "p", "pd", "vdd", "vdd")
        net.composite("pb", self.source, "g", "pd", "vdd", "vdd")

        self.load.draw(net, "d1")
        self.bias.draw(net)
        self.bias.tail(net, "t1", "s1", self.tail)
        self.bias.tail(net, "t2", "s2", self.tail)
        return net.lines

    def saturated(self) -> list[tuple[str, str, str]]:
        """Each device that must stay saturated, as its label and the nets above and below it."""
        return [
            ("input1", "d1", "s1"), ("input2", "out", "s2"),
            ("tail1", "s1", "vss"), ("tail2", "s2", "vss"),
            ("servo_a", "p", "mid"), ("servo_b", "g", "b"),
            ("copy", "pd", "vss"), ("source_d", "vdd", "pd"), ("source_a", "vdd", "p"), ("source_b", "vdd", "g"),
            ("reference", "bias", "vss"),
            ("load1", "vdd", "d1"), ("load2", "vdd", "out"),
        ]
