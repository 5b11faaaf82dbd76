# Bias, mismatch and distortion arithmetic

from __future__ import annotations

import math
from dataclasses import dataclass

from .network import Network, Transconductor
from .targets import SizingError


def _positive(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"{name} must be a positive number, got {value!r}")


def follower_current(gm: float, slope: float, thermal: float) -> float:
    """Tail current of a five-transistor follower whose input pair sits in weak inversion."""
    _positive(gm=gm, slope=slope, thermal=thermal)
    return 2 * slope * thermal * gm


def linear_range(slope: float, thermal: float, linearisation: float) -> float:
    """Input scale V_L of i = Gm V_L tanh(v / V_L), which is 2 n UT for a plain pair."""
    _positive(slope=slope, thermal=thermal, linearisation=linearisation)
    return 2 * slope * thermal * linearisation


# gm of a tanh cell falls by 10 % where sech^2(v / V_L) = 0.9
COMPRESSION_10 = math.acosh(1 / math.sqrt(0.9))


def branch_correlation(area_um2: float, reference_area_um2: float) -> float:
    """Correlation of two branches that share one reference device."""
    _positive(area_um2=area_um2, reference_area_um2=reference_area_um2)
    return (1 / reference_area_um2) / (1 / reference_area_um2 + 1 / area_um2)


def corner_sigma(error: float, correlation: float, weights: tuple[float, ...]) -> float:
    """1 sigma of a corner that goes as the product of branch currents raised to the given weights."""
    if not weights or not -1 <= correlation <= 1:
        raise SizingError("a corner needs one branch or more and a correlation within -1 to 1")
    _positive(error=error)
    own = sum(weight**2 for weight in weights)
    cross = sum(weights) ** 2 - own
    return error * math.sqrt(own + correlation * cross)


@dataclass(frozen=True)
class Distortion:
    hd3: float
    amplitude: dict[str, float]
    own_hd3: dict[str, float]
    share: dict[str, complex]


def third_harmonic(network: Network, frequency: float, output_peak: float, scales: dict[str, float]) -> Distortion:
    """HD3 at the output from each tanh transconductor's cubic term, to first order."""
    if output_peak <= 0 or frequency <= 0:
        raise SizingError("the output amplitude and the frequency must be larger than zero")
    voltages = network.voltages(frequency)
    gain = voltages[network.output]
    drive = output_peak / abs(gain)
    third = 0j
    amplitude, own, share = {}, {}, {}
    for element in network.elements:
        if not isinstance(element, Transconductor) or element.name not in scales:
            continue
        scale = scales[element.name]
        _positive(scale=scale)
        across = (voltages[element.plus] - voltages[element.minus]) * drive
        cubic = -element.gm / (3 * scale**2)
        injected = cubic * across**3 / 4
        out = network.current_transfer(3 * frequency, element.out, network.output) * injected
        amplitude[element.name] = abs(across)
        own[element.name] = abs(across) ** 2 / (12 * scale**2)
        share[element.name] = out / output_peak
        third += out
    if not amplitude:
        raise SizingError("no transconductor of the network was given a linear range")
    return Distortion(abs(third) / output_peak, amplitude, own, share)


@dataclass(frozen=True)
class SecondHarmonic:
    amplitude: dict[str, float]
    weight: dict[str, float]

    def limit(self, budget: float) -> float:
        """Largest HD2 of every cell at the row's peak whose shares, added in magnitude, stay within budget at vout."""
        _positive(budget=budget)
        return budget / sum(self.weight.values())


def second_harmonic(network: Network, frequency: float, output_peak: float, row_peak: float, names) -> SecondHarmonic:
    """HD2 at the output for an HD2 of one at row_peak in each named cell, from a square-law term.

    A cell i = Gm (v + b v^2) driven at peak a has HD2 = b a / 2, so its second-harmonic current is
    Gm b a^2 / 2 = HD2(row_peak) Gm a^2 / row_peak, carried to vout at twice the signal frequency.
    """
    _positive(frequency=frequency, output_peak=output_peak, row_peak=row_peak)
    names = set(names)
    voltages = network.voltages(frequency)
    drive = output_peak / abs(voltages[network.output])
    amplitude, weight = {}, {}
    for element in network.elements:
        if not isinstance(element, Transconductor) or element.name not in names:
            continue
        across = abs(voltages[element.plus] - voltages[element.minus]) * drive
        current = element.gm * across**2 / row_peak
        out = abs(network.current_transfer(2 * frequency, element.out, network.output)) * current
        amplitude[element.name] = across
        weight[element.name] = out / output_peak
    if not weight or set(weight) != names:
        raise SizingError(f"the network has no transconductor named {', '.join(sorted(names - set(weight))) or 'at all'}")
    return SecondHarmonic(amplitude, weight)


def second_harmonic_budget(thd_limit_db: float, margin_db: float, hd3: float) -> float:
    """HD2 at vout that the THD row leaves beside the network's HD3, less a margin."""
    _positive(margin_db=margin_db, hd3=hd3)
    goal = 10 ** ((thd_limit_db - margin_db) / 20)
    if hd3 >= goal:
        raise SizingError(f"HD3 of {20 * math.log10(hd3):.1f} dB leaves no room under {thd_limit_db - margin_db:.1f} dB")
    return math.sqrt(goal**2 - hd3**2)


def triplet_tail_units(cell) -> int:
    """Tail units of an offset-pair triplet: the centre tail and two offset tails."""
    return cell.centre_tail + 2 * cell.offset_tail


def triplet_efficiency(cell) -> float:
    """k of gm = k I / (n UT) for an offset-pair triplet, I its total tail current, at zero input.

    A weak-inversion pair whose sides differ in size by r gives d(I1 - I2)/dv = 2 r / (1 + r)^2 I / (n UT)
    at zero input, so the centre pair gives 1/2 of its tail and each offset pair 2 r / (1 + r)^2 of its own.
    """
    ratio = cell.offset
    pairs = [(cell.centre_tail, 1.0), (cell.offset_tail, ratio), (cell.offset_tail, ratio)]
    total = sum(tail for tail, _ in pairs)
    return sum(tail * 2 * r / (1 + r) ** 2 for tail, r in pairs) / total
