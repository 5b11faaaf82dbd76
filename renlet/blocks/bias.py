# PTAT bias branches

from __future__ import annotations

from dataclasses import dataclass, field

from ..primitives.mos import FingeredMos
from ..sizing import params
from ..units import GridError, UnitError
from .transconductor import Netlist, nfet, pfet

# The study's reference and output currents at 27 C, the reference fed into ibias
STUDY = params.read()
REFERENCE = STUDY.reference

# Each output and the cell that it feeds
CELLS = {
    "gm1l": "low-pass gm1",
    "gm2la": "low-pass gm2, first cell",
    "gm2lb": "low-pass gm2, second cell",
    "gm1h": "high-pass gm1",
    "gm2h": "high-pass gm2",
    "flp": "low-pass follower",
    "fhp": "high-pass follower",
    "fout": "output buffer",
}
OUTPUTS = {output: (cell, STUDY.bias[output]) for output, cell in CELLS.items()}


def ratio(output: str) -> float:
    """Design current of an output over the reference."""
    if output not in OUTPUTS:
        raise KeyError(f"unknown bias output {output!r}")
    return OUTPUTS[output][1] / REFERENCE


@dataclass(frozen=True)
class Ladder:
    """Series levels of one unit device, listed from the rail, each level a number of fingers in parallel.

    Its current is that of one unit at the same gate voltage over the sum of 1 / fingers of its levels.
    """

    levels: tuple[int, ...]

    def __post_init__(self):
        if not self.levels:
            raise GridError("a ladder needs one level or more")
        for fingers in self.levels:
            if isinstance(fingers, bool) or not isinstance(fingers, int):
                raise UnitError(f"fingers of a level must be a whole number, got {fingers!r}")
            if fingers < 1:
                raise GridError(f"fingers of a level must be 1 or more, got {fingers}")

    @classmethod
    def of(cls, *groups: tuple[int, int]) -> "Ladder":
        """Groups of (fingers, levels), the first group at the rail."""
        levels = []
        for fingers, count in groups:
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise GridError(f"a group needs 1 level or more, got {count!r}")
            levels += [fingers] * count
        return cls(tuple(levels))

    @property
    def squares(self) -> float:
        return sum(1 / fingers for fingers in self.levels)

    @property
    def units(self) -> int:
        return sum(self.levels)

    def draw(self, net: Netlist, name: str, unit: FingeredMos, top: str, gate: str, rail: str):
        nodes = [rail] + [f"{name}_{k}" for k in range(1, len(self.levels))] + [top]
        for k, fingers in enumerate(self.levels):
            net.device(f"{name}{k}", unit, nodes[k + 1], gate, nodes[k], rail, fingers)


def _default_outputs() -> dict[str, Ladder]:
    return {
        "gm1l": Ladder.of((1, 32)),
        "gm2la": Ladder.of((1, 32)),
        "gm2lb": Ladder.of((1, 32)),
        "gm1h": Ladder.of((3, 2), (1, 98)),
        "gm2h": Ladder.of((2, 1), (1, 207)),
        "flp": Ladder.of((5, 3), (7, 4)),
        "fhp": Ladder.of((2, 1), (1, 41)),
        "fout": Ladder.of((7, 1), (3, 1), (4, 6)),
    }


@dataclass(frozen=True)
class BiasBranches:
    """An nfet reference on ibias, one nfet branch into a pfet master diode, and pfet outputs on its gate line."""

    nfet_unit: FingeredMos = nfet("1.5", "20")
    pfet_unit: FingeredMos = pfet("0.42", "10")
    reference: Ladder = Ladder.of((1, 22))
    branch: Ladder = Ladder.of((1, 22))
    master: Ladder = Ladder.of((2, 32))
    outputs: dict = field(default_factory=_default_outputs)
    name: str = "bias_branches"

    ports = ("ibias", *OUTPUTS, "vdd", "vss")

    def __post_init__(self):
        if self.nfet_unit.device != "nfet_01v8" or self.pfet_unit.device != "pfet_01v8":
            raise UnitError("the reference and branch units must be nfet_01v8 and the master and outputs pfet_01v8")
        if self.nfet_unit.fingers != 1 or self.pfet_unit.fingers != 1:
            raise GridError("a unit is one finger, and a level sets its count")
        if set(self.outputs) != set(OUTPUTS):
            missing = sorted(set(OUTPUTS) - set(self.outputs))
            extra = sorted(set(self.outputs) - set(OUTPUTS))
            raise UnitError(f"outputs must be exactly {', '.join(OUTPUTS)} (missing {missing}, unknown {extra})")
        for output, ladder in self.outputs.items():
            if not isinstance(ladder, Ladder):
                raise UnitError(f"output {output} must be a Ladder, got {ladder!r}")

    def designed(self, output: str) -> float:
        """Current ratio of an output to ibias that the unit counts give."""
        ladder = self.outputs[output]
        return (self.reference.squares / self.branch.squares) * (self.master.squares / ladder.squares)

    def spice_lines(self) -> list[str]:
        net = Netlist()
        self.reference.draw(net, "ref", self.nfet_unit, "ibias", "ibias", "vss")
        self.branch.draw(net, "br", self.nfet_unit, "pgate", "ibias", "vss")
        self.master.draw(net, "pm", self.pfet_unit, "pgate", "pgate", "vdd")
        for output in OUTPUTS:
            self.outputs[output].draw(net, output, self.pfet_unit, output, "pgate", "vdd")
        return net.lines

    def gate_area_um2(self) -> float:
        n_unit = self.nfet_unit.w.um * self.nfet_unit.l.um
        p_unit = self.pfet_unit.w.um * self.pfet_unit.l.um
        pfets = self.master.units + sum(ladder.units for ladder in self.outputs.values())
        return n_unit * (self.reference.units + self.branch.units) + p_unit * pfets
