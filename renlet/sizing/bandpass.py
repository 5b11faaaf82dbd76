# Band-pass networks and section placement

from __future__ import annotations

import math
from dataclasses import dataclass, replace

from .network import IDEAL_GM, SOURCE, Capacitor, Conductor, Network, Transconductor, corners
from .targets import SizingError

SQRT2 = math.sqrt(2.0)

# Transconductors of the gm-C band-pass, in the order of the signal
CELLS = ("gm1L", "gm2La", "gm2Lb", "gm1H", "gm2H")


@dataclass(frozen=True)
class Sections:
    """Section frequencies and the cascade corners that they give."""

    f_low_pass: float
    f_high_pass: float
    f_low: float
    f_high: float
    gain_mid_db: float


def butterworth_cascade(f_low_pass: float, f_high_pass: float) -> Network:
    """Unity-gain Butterworth sections with ideal followers and resistors of 1 MOhm."""
    resistance = 1e6
    c_low = 1 / (2 * math.pi * f_low_pass * resistance * SQRT2)
    c_high = 1 / (2 * math.pi * f_high_pass * resistance * SQRT2)
    return resistor_cascade(resistance, 2 * c_low, c_low, resistance, 2 * resistance, c_high, celsius=27.0)


def resistor_cascade(r_low, c1_low, c2_low, r1_high, r2_high, c_high, celsius=27.0) -> Network:
    """The thesis's resistor band-pass with ideal unity followers between and after the sections."""
    net = Network(output="o2", celsius=celsius)
    net.add(Conductor("R1L", SOURCE, "x1", 1 / r_low))
    net.add(Conductor("R2L", "x1", "y1", 1 / r_low))
    net.add(Capacitor("C1L", "x1", "o1", c1_low))
    net.add(Capacitor("C2L", "y1", "0", c2_low))
    net.add(Transconductor("F1", "y1", "o1", "o1", IDEAL_GM))
    net.add(Capacitor("C1H", "o1", "x2", c_high))
    net.add(Capacitor("C2H", "x2", "y2", c_high))
    net.add(Conductor("R1H", "x2", "o2", 1 / r1_high))
    net.add(Conductor("R2H", "y2", "0", 1 / r2_high))
    net.add(Transconductor("F2", "y2", "o2", "o2", IDEAL_GM))
    return net


def place_sections(f_low: float, f_high: float, f_mid: float) -> Sections:
    """Butterworth section frequencies whose cascade has its corners at f_low and f_high."""
    if not 0 < f_low < f_mid < f_high:
        raise SizingError(f"corners {f_low} Hz and {f_high} Hz must lie either side of {f_mid} Hz")
    f_lp, f_hp = f_high, f_low
    for _ in range(60):
        found = corners(butterworth_cascade(f_lp, f_hp), f_mid)
        f_lp *= f_high / found.f_high
        f_hp *= f_low / found.f_low
        if abs(found.f_high / f_high - 1) < 1e-9 and abs(found.f_low / f_low - 1) < 1e-9:
            break
    else:
        raise SizingError("section placement did not converge in 60 steps")
    found = corners(butterworth_cascade(f_lp, f_hp), f_mid)
    return Sections(f_lp, f_hp, found.f_low, found.f_high, found.gain_mid_db)


@dataclass(frozen=True)
class Design:
    """Capacitors, transconductances and followers of the gm-C band-pass."""

    c1_low: float
    c2_low: float
    c_high: float
    gm_low: float
    gm1_high: float
    gm2_high: float
    gm_over_go: float
    follower_gm: tuple[float, float, float]
    follower_gain: float
    wiring_c: float
    load_c: float
    load_r: float
    excess: float = 0.0
    follower_excess: float = 0.0
    celsius: float = 27.0
    poles: tuple[tuple[float, float], ...] = ()
    input_caps: tuple[tuple[float, float], ...] = ()
    currents: tuple[tuple[str, float], ...] = ()

    def branch(self, name: str, factor: float) -> "Design":
        """The same design with one cell's current, so its gm and pole, scaled."""
        if name not in CELLS:
            raise SizingError(f"no transconductor named {name}")
        if not factor > 0 or not math.isfinite(factor):
            raise SizingError(f"a current factor must be positive and finite, got {factor}")
        return replace(self, currents=(*self.currents, (name, factor)))

    def scaled(self, low: float = 1.0, high: float = 1.0, capacitors: float = 1.0, reference: float = 1.0) -> "Design":
        """The same design with section gm, every MIM capacitor and every bias current scaled."""
        return replace(
            self, c1_low=self.c1_low * capacitors, c2_low=self.c2_low * capacitors, c_high=self.c_high * capacitors,
            gm_low=self.gm_low * low * reference, gm1_high=self.gm1_high * high * reference,
            gm2_high=self.gm2_high * high * reference, follower_gm=tuple(gm * reference for gm in self.follower_gm))


def follower_loads(design_c1_low, design_c_high, wiring_c, load_c) -> tuple[float, float, float]:
    """Capacitance on the output of each follower: low-pass, high-pass and output buffer."""
    return (design_c1_low + design_c_high + wiring_c, wiring_c, load_c + wiring_c)


def gm_c_cascade(design: Design) -> Network:
    """The gm-C band-pass with output conductance, real followers and its load, where load_c is 0 or load_r infinite for none."""
    d = design
    go = (lambda gm: gm / d.gm_over_go) if math.isfinite(d.gm_over_go) else (lambda gm: 0.0)
    f_low, f_high, f_out = d.follower_gm
    net = Network(output="out", celsius=d.celsius)

    # Each cell drives its minus input, and its pole and input capacitance follow its gm
    def cell(name, plus, minus, gm):
        gm *= math.prod(factor for branch, factor in d.currents if branch == name)
        pole = along(gm, d.poles) if d.poles else math.inf
        net.add(Transconductor(name, plus, minus, minus, gm, go(gm), d.excess, pole))
        if d.input_caps:
            for side, node in (("p", plus), ("n", minus)):
                if node not in (SOURCE, "0"):
                    net.add(Capacitor(f"Cin_{name}_{side}", node, "0", along(gm, d.input_caps)))

    # Low-pass section
    cell("gm1L", SOURCE, "x1", d.gm_low)
    cell("gm2La", "x1", "y1", d.gm_low)
    cell("gm2Lb", "y1", "x1", d.gm_low)
    net.add(Capacitor("C1L", "x1", "o1", d.c1_low))
    net.add(Capacitor("C2L", "y1", "0", d.c2_low))
    net.add(Transconductor("F1", "y1", "o1", "o1", f_low, f_low / d.follower_gain, d.follower_excess))
    net.add(Capacitor("CwL", "o1", "0", d.wiring_c))

    # High-pass section
    net.add(Capacitor("C1H", "o1", "x2", d.c_high))
    net.add(Capacitor("C2H", "x2", "y2", d.c_high))
    cell("gm1H", "o2", "x2", d.gm1_high)
    cell("gm2H", "0", "y2", d.gm2_high)
    net.add(Transconductor("F2", "y2", "o2", "o2", f_high, f_high / d.follower_gain, d.follower_excess))
    net.add(Capacitor("CwH", "o2", "0", d.wiring_c))

    # Output buffer and its load
    net.add(Transconductor("F3", "o2", "out", "out", f_out, f_out / d.follower_gain, d.follower_excess))
    net.add(Capacitor("Cw", "out", "0", d.wiring_c))
    if d.load_c > 0:
        net.add(Capacitor("Cload", "out", "0", d.load_c))
    if math.isfinite(d.load_r):
        net.add(Conductor("Rload", "out", "0", 1 / d.load_r, noisy=False))
    return net


def calibrate(design: Design, f_low: float, f_high: float, f_mid: float) -> tuple[Design, float, float]:
    """Scale each section's gm until the full network has its corners at f_low and f_high."""
    low, high = 1.0, 1.0
    for _ in range(60):
        found = corners(gm_c_cascade(design.scaled(low, high)), f_mid)
        low *= f_high / found.f_high
        high *= f_low / found.f_low
        if abs(found.f_high / f_high - 1) < 1e-9 and abs(found.f_low / f_low - 1) < 1e-9:
            return design.scaled(low, high), low, high
    raise SizingError("gm calibration did not converge in 60 steps")


@dataclass(frozen=True)
class LowPassUnits:
    """Whole MIM units of the low-pass capacitors with the cells' input capacitance counted."""

    c1_units: int
    c2_units: int
    c_x: float
    c_y: float
    q: float


def low_pass_units(c2_units: int, unit: float, input_c: float) -> LowPassUnits:
    """C1 and C2 units that keep Q = 0.7071 with three cell inputs on x and two on y.

    With C2' = C2 + Cy and Cx from x to ground, the unity-gain section has
    Q = sqrt(C2' (C1 + Cx)) / (Cx + 2 C2'), so C1 = (Cx + 2 C2')^2 / (2 C2') - Cx.
    """
    if not unit > 0 or not input_c >= 0 or not math.isfinite(input_c):
        raise SizingError(f"unit {unit} F and input capacitance {input_c} F must be positive and finite")
    if isinstance(c2_units, bool) or not isinstance(c2_units, int) or c2_units < 1:
        raise SizingError(f"C2 must be a whole number of units, got {c2_units!r}")
    c_x, c_y = 3 * input_c, 2 * input_c
    drawn_c2 = round((c2_units * unit - c_y) / unit)
    if drawn_c2 < 1:
        raise SizingError(f"the cells' {c_y * 1e12:.2f} pF on y exceed C2 of {c2_units} units")
    c2 = drawn_c2 * unit + c_y
    drawn_c1 = round(((c_x + 2 * c2) ** 2 / (2 * c2) - c_x) / unit)
    q = math.sqrt(c2 * (drawn_c1 * unit + c_x)) / (c_x + 2 * c2)
    return LowPassUnits(drawn_c1, drawn_c2, c_x, c_y, q)


def along(gm: float, table: tuple[tuple[float, float], ...]) -> float:
    """A cell figure at a gm, straight in log-log between the measured points and beyond the ends."""
    if len(table) < 2:
        raise SizingError("a cell table needs two or more points")
    points = sorted(table)
    if not gm > 0 or any(not (x > 0 and y > 0) for x, y in points):
        raise SizingError(f"gm {gm} S and every table point must be positive")
    index = 0
    while index < len(points) - 2 and gm > points[index + 1][0]:
        index += 1
    (x0, y0), (x1, y1) = points[index], points[index + 1]
    slope = math.log(y1 / y0) / math.log(x1 / x0)
    return y0 * (gm / x0) ** slope
