# EMG band-pass

from __future__ import annotations

from dataclasses import dataclass, field

from ..primitives.mim import MimArray
from ..sizing import params as sizing
from ..units import UnitError
from .bias import OUTPUTS, BiasBranches
from .follower import FOLLOWERS, Follower
from .transconductor import OffsetTriplet

PORTS = ("vdd", "vss", "ibias", "vcm", "vin", "vout")

# Side of a MIM unit in um, as the study sizes it
MIM_UNIT = "10"

# Nets inside the sections
LOW_X, LOW_Y, LOW_OUT = "lp_x", "lp_y", "lp_out"
HIGH_X, HIGH_Y, HIGH_OUT = "hp_x", "hp_y", "hp_out"


def _follower(name: str) -> Follower:
    return next(desc for desc in FOLLOWERS if desc.name == name)


@dataclass(frozen=True)
class EmgBandpass:
    """A unity-gain Sallen-Key low-pass and high-pass in gm-C form, with an output buffer outside both loops.

    Every resistor of the thesis's band-pass is a gm_triplet, and each cell's bias is a branch of
    one bias_branches cell on ibias. The capacitors are two common-centroid MIM arrays in the unit
    counts of the sizing study, whose dummies sit on vss.
    """

    parameters: sizing.Parameters = field(default_factory=sizing.read)
    transconductor: OffsetTriplet = field(default_factory=OffsetTriplet)
    follower_lp: Follower = field(default_factory=lambda: _follower("follower_lp"))
    follower_hp: Follower = field(default_factory=lambda: _follower("follower_hp"))
    buffer: Follower = field(default_factory=lambda: _follower("buffer_out"))
    bias: BiasBranches = field(default_factory=BiasBranches)
    name: str = "emg_bandpass"

    ports = PORTS

    def __post_init__(self):
        if not isinstance(self.parameters, sizing.Parameters):
            raise UnitError(f"parameters must come from the sizing study, got {self.parameters!r}")
        names = [self.transconductor.name, self.follower_lp.name, self.follower_hp.name, self.buffer.name, self.bias.name]
        if len(set(names)) != len(names):
            raise UnitError(f"each placed cell needs its own name, got {', '.join(names)}")

    @property
    def low_pass_array(self) -> MimArray:
        p = self.parameters
        return MimArray(MIM_UNIT, MIM_UNIT, (p.c1l_units, p.c2l_units))

    @property
    def high_pass_array(self) -> MimArray:
        p = self.parameters
        return MimArray(MIM_UNIT, MIM_UNIT, (p.chp_units, p.chp_units))

    def children(self) -> list:
        """Every cell that the block places, each once."""
        return [self.bias, self.transconductor, self.follower_lp, self.follower_hp, self.buffer,
                self.low_pass_array, self.high_pass_array]

    def spice_lines(self) -> list[str]:
        gm, bias = self.transconductor.name, {output: f"bias_{output}" for output in OUTPUTS}
        lines = [f"Xbias ibias {' '.join(bias.values())} vdd vss {self.bias.name}"]

        # Low-pass: gm1 from vin into x, the floating gm2 as two cells, C1 from x to the follower, C2 to vss
        lines += [
            f"Xgm1l vin {LOW_X} {LOW_X} {bias['gm1l']} vdd vss {gm}",
            f"Xgm2la {LOW_X} {LOW_Y} {LOW_Y} {bias['gm2la']} vdd vss {gm}",
            f"Xgm2lb {LOW_Y} {LOW_X} {LOW_X} {bias['gm2lb']} vdd vss {gm}",
            f"Xflp {LOW_Y} {LOW_OUT} {LOW_OUT} {bias['flp']} vdd vss {self.follower_lp.name}",
            f"Xclp {LOW_X} {LOW_OUT} {LOW_Y} vss vss {self.low_pass_array.name}",
        ]

        # High-pass: C1 from the low-pass output into x, C2 from x to y, gm1 from the follower into x, gm2 from vcm into y
        lines += [
            f"Xchp {HIGH_X} {LOW_OUT} {HIGH_Y} {HIGH_X} vss {self.high_pass_array.name}",
            f"Xgm1h {HIGH_OUT} {HIGH_X} {HIGH_X} {bias['gm1h']} vdd vss {gm}",
            f"Xgm2h vcm {HIGH_Y} {HIGH_Y} {bias['gm2h']} vdd vss {gm}",
            f"Xfhp {HIGH_Y} {HIGH_OUT} {HIGH_OUT} {bias['fhp']} vdd vss {self.follower_hp.name}",
        ]

        # Output buffer outside both loops
        lines.append(f"Xfout {HIGH_OUT} vout vout {bias['fout']} vdd vss {self.buffer.name}")
        return lines
