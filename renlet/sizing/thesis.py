# Sallen-Key and band-pass equations of the thesis

from __future__ import annotations

import math
from dataclasses import dataclass

import sympy as sp

from .targets import SizingError

s = sp.Symbol("s")
k = sp.Symbol("k", positive=True)
R1, R2, C1, C2, R, C = sp.symbols("R1 R2 C1 C2 R C", positive=True)
f, f0, Q = sp.symbols("f f0 Q", positive=True)


@dataclass(frozen=True)
class Check:
    """One printed equation against its derived form."""

    equation: str
    subject: str
    printed: str
    derived: str
    holds: bool


def sallen_key(z1, z2, z3, z4):
    """vout/vin of the general Sallen-Key network by nodal analysis."""
    vin, v1, v2 = sp.symbols("vin v1 v2")
    vout = k * v2
    node_1 = sp.Eq((v1 - vin) / z1 + (v1 - v2) / z2 + (v1 - vout) / z3, 0)
    node_2 = sp.Eq((v2 - v1) / z2 + v2 / z4, 0)
    solved = sp.solve([node_1, node_2], [v1, v2], dict=True)[0]
    return sp.simplify(solved[v2] * k / vin)


def _same(a, b) -> bool:
    return sp.simplify(sp.together(a - b)) == 0


def _denominator(h):
    """Monic denominator in s of a rational transfer function."""
    numerator, denominator = sp.fraction(sp.together(h))
    poly = sp.Poly(sp.expand(denominator), s)
    lead = poly.LC()
    return sp.expand(poly.as_expr() / lead), sp.simplify(numerator / lead)


def low_pass():
    return sallen_key(R1, R2, 1 / (s * C1), 1 / (s * C2))


def high_pass():
    return sallen_key(1 / (s * C1), 1 / (s * C2), R1, R2)


# Printed forms of Table 2.2
PRINTED_LOW_PASS = (k / (R1 * R2 * C1 * C2)) / (
    s**2 + s * ((1 + R1 / R2) * (1 / (R1 * C1)) - (1 / (R2 * C2)) * (k - 1)) + 1 / (R1 * R2 * C1 * C2))
PRINTED_HIGH_PASS = (k * s**2) / (
    s**2 + s * ((1 / R2) * (1 / C1 + 1 / C2) - (k - 1) / (R1 * C1)) + 1 / (R1 * R2 * C1 * C2))


def pole_parameters(h):
    """w0 and Q of a second-order denominator s^2 + s w0/Q + w0^2."""
    denominator, _ = _denominator(h)
    poly = sp.Poly(denominator, s)
    w0 = sp.sqrt(poly.coeff_monomial(1))
    quality = sp.simplify(w0 / poly.coeff_monomial(s))
    return sp.simplify(w0), quality


def table_checks() -> list[Check]:
    checks = []

    # Compare Table 2.2 with the nodal analysis
    for equation, subject, derived, printed in (
        ("2.8", "Sallen-Key low-pass, Z1 = R1, Z2 = R2, Z3 = 1/sC1, Z4 = 1/sC2", low_pass(), PRINTED_LOW_PASS),
        ("2.9", "Sallen-Key high-pass, Z1 = 1/sC1, Z2 = 1/sC2, Z3 = R1, Z4 = R2", high_pass(), PRINTED_HIGH_PASS),
    ):
        checks.append(Check(equation, subject, sp.sstr(printed), sp.sstr(derived), _same(derived, printed)))

    # Equal components give (2.13)
    equal = low_pass().subs({R1: R, R2: R, C1: C, C2: C})
    denominator, _ = _denominator(equal)
    printed_213 = s**2 + s * (3 - k) / (R * C) + (1 / (R * C)) ** 2
    checks.append(Check("2.13", "equal-component low-pass denominator, R1 = R2 = R, C1 = C2 = C",
                        sp.sstr(printed_213), sp.sstr(sp.collect(denominator, s)), _same(denominator, printed_213)))

    # Butterworth coefficient gives k of (2.14)
    gain = sp.solve(sp.Eq(3 - k, sp.sqrt(2)), k)[0]
    checks.append(Check("2.14", "gain k for 3 - k = 1.414 (the thesis rounds it to 1.58)",
                        "1.586", f"{float(gain):.4f}", abs(float(gain) - 1.586) < 5e-4))
    return checks


def unity_gain_conditions() -> dict[str, sp.Expr]:
    """Component ratios that give Q = 1/sqrt(2) with k = 1."""
    _, q_low = pole_parameters(low_pass().subs({k: 1, R2: R1}))
    _, q_high = pole_parameters(high_pass().subs({k: 1, C2: C1}))
    ratio = sp.Symbol("ratio", positive=True)
    c_ratio = sp.solve(sp.Eq(q_low.subs(C1, ratio * C2), 1 / sp.sqrt(2)), ratio)
    r_ratio = sp.solve(sp.Eq(q_high.subs(R2, ratio * R1), 1 / sp.sqrt(2)), ratio)
    return {"low_pass_c1_over_c2": c_ratio[0], "high_pass_r2_over_r1": r_ratio[0],
            "low_pass_q": sp.simplify(q_low), "high_pass_q": sp.simplify(q_high)}


def _positive_roots(poly, x):
    """Roots of a quadratic in x that are positive for Q near 0.5."""
    return [root for root in sp.solve(poly, x) if root.subs(Q, sp.Rational(1, 2)) > 0]


def band_pass_checks() -> list[Check]:
    checks = []
    x = sp.Symbol("x", positive=True)

    # Magnitude of (3.1) gives (3.2)
    h0 = sp.Symbol("H0", positive=True)
    h = h0 * (1 / Q) * (s / (2 * sp.pi * f0)) / ((s / (2 * sp.pi * f0)) ** 2 + (1 / Q) * (s / (2 * sp.pi * f0)) + 1)
    magnitude_squared = sp.simplify(sp.Abs(h.subs(s, sp.I * 2 * sp.pi * f)) ** 2)
    printed_32 = h0**2 / (1 + Q**2 * (f / f0 - f0 / f) ** 2)
    checks.append(Check("3.2", "magnitude of the second-order band-pass (3.1)",
                        sp.sstr(printed_32), sp.sstr(magnitude_squared), _same(magnitude_squared, printed_32)))

    # Half power gives (3.4), whose two signs give the quadratics (3.5)
    half_power = _positive_roots(sp.numer(sp.together(printed_32.subs(f, x * f0) - h0**2 / 2)), x)
    rebuilt = sorted(half_power, key=lambda root: float(root.subs(Q, sp.Rational(1, 2))))
    quadratic_a = sp.expand((Q * (x - 1 / x) + 1) * x / Q)
    quadratic_b = sp.expand((Q * (x - 1 / x) - 1) * x / Q)
    checks.append(Check("3.5-a", "Q (f/f0 - f0/f) = -1 as a quadratic in x = f/f0",
                        "x**2 + x/Q - 1", sp.sstr(quadratic_a), _same(quadratic_a, x**2 + x / Q - 1)))
    checks.append(Check("3.5-b", "Q (f/f0 - f0/f) = +1 as a quadratic in x = f/f0",
                        "x**2 - x/Q - 1", sp.sstr(quadratic_b), _same(quadratic_b, x**2 - x / Q - 1)))

    # The printed roots of (3.6) and (3.7)
    printed_36 = 1 / (2 * Q) + sp.sqrt(1 / (4 * Q**2) + 1)
    printed_37 = -1 / (2 * Q) + sp.sqrt(1 / (4 * Q**2) + 1)
    roots_a = _positive_roots(quadratic_a, x)
    roots_b = _positive_roots(quadratic_b, x)
    checks.append(Check("3.6", "positive root of (3.5-b); the thesis derives it from (3.5-a)",
                        sp.sstr(printed_36), sp.sstr(roots_b), len(roots_b) == 1 and _same(roots_b[0], printed_36)))
    checks.append(Check("3.7", "positive root of (3.5-a); the thesis derives it from (3.5-b)",
                        sp.sstr(printed_37), sp.sstr(roots_a), len(roots_a) == 1 and _same(roots_a[0], printed_37)))

    # Both half-power points give (3.8)
    holds = len(rebuilt) == 2 and _same(rebuilt[0], printed_37) and _same(rebuilt[1], printed_36)
    checks.append(Check("3.8-a", "upper cut-off fH / f0 from the half-power points of (3.2)",
                        sp.sstr(printed_36), sp.sstr(rebuilt[-1]), holds))
    checks.append(Check("3.8-b", "lower cut-off fL / f0 from the half-power points of (3.2)",
                        sp.sstr(printed_37), sp.sstr(rebuilt[0]), holds))

    # The cut-offs multiply to f0^2 and differ by f0/Q
    product = sp.simplify(printed_36 * printed_37)
    difference = sp.simplify(printed_36 - printed_37)
    checks.append(Check("3.8", "fH fL = f0^2 and fH - fL = f0/Q",
                        "1, 1/Q", f"{sp.sstr(product)}, {sp.sstr(difference)}",
                        _same(product, 1) and _same(difference, 1 / Q)))
    return checks


@dataclass(frozen=True)
class BandPass:
    f_low: float
    f_high: float
    f0: float
    q: float
    f_low_rebuilt: float
    f_high_rebuilt: float


def band_pass(f_low: float, f_high: float) -> BandPass:
    """Centre, Q and the cut-offs rebuilt from them by (3.8)."""
    if not (math.isfinite(f_low) and math.isfinite(f_high)) or f_low <= 0:
        raise SizingError(f"cut-offs must be positive and finite, got {f_low} Hz and {f_high} Hz")
    if f_low >= f_high:
        raise SizingError(f"the lower cut-off {f_low} Hz must lie below the upper {f_high} Hz")
    centre = math.sqrt(f_low * f_high)
    quality = centre / (f_high - f_low)
    root = math.sqrt(1 / (4 * quality**2) + 1)
    return BandPass(f_low, f_high, centre, quality,
                    centre * (-1 / (2 * quality) + root), centre * (1 / (2 * quality) + root))


@dataclass(frozen=True)
class Prototype:
    r1: float = 12e3
    r2: float = 82e3
    c: float = 10e-9
    measured_low: float = 190.0
    measured_high: float = 1110.0

    @property
    def f_high(self) -> float:
        return rc_corner(self.r1, self.c)

    @property
    def f_low(self) -> float:
        return rc_corner(self.r2, self.c)


def rc_corner(r: float, c: float) -> float:
    """1/(2 pi R C) of (2.1)."""
    if not (r > 0 and c > 0 and math.isfinite(r) and math.isfinite(c)):
        raise SizingError(f"R and C must be positive and finite, got {r} Ohm and {c} F")
    return 1 / (2 * math.pi * r * c)
