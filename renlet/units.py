# Typed units

from __future__ import annotations

import math
from dataclasses import dataclass
from fractions import Fraction
from numbers import Real

GRID_NM = 5


class UnitError(TypeError):
    """Two kinds of quantity were mixed, or a value is not a finite number of the right kind."""


class GridError(ValueError):
    """A length or count is off the manufacturing grid or outside the range the kit allows."""


@dataclass(frozen=True, order=True)
class Length:
    """A layout length, held as whole nanometres on the 5 nm grid."""

    nm: int

    def __post_init__(self):
        if isinstance(self.nm, bool) or not isinstance(self.nm, int):
            raise UnitError(f"length must be a whole number of nanometres, got {self.nm!r}")
        if self.nm % GRID_NM:
            raise GridError(f"length {self.nm} nm is off the {GRID_NM} nm grid")

    @classmethod
    def from_um(cls, value, name: str = "length") -> "Length":
        if isinstance(value, Length):
            return value
        if isinstance(value, Quantity) or isinstance(value, bool) or not isinstance(value, (Real, str)):
            raise UnitError(f"{name} in um must be a plain number, got {value!r}")

        # Read the text exactly, so 0.15 stays 150 nm
        try:
            exact = Fraction(str(value)) * 1000
        except (ValueError, ZeroDivisionError):
            raise UnitError(f"{name} must be a finite number of um, got {value!r}") from None
        if exact.denominator != 1:
            raise GridError(f"{name} {value} um is not a whole number of nanometres")
        if exact.numerator % GRID_NM:
            raise GridError(f"{name} {value} um is off the {GRID_NM} nm grid")
        return cls(int(exact))

    @property
    def um(self) -> float:
        return self.nm / 1000

    def _same(self, other) -> "Length":
        if not isinstance(other, Length):
            raise UnitError(f"cannot combine a length with {other!r}")
        return other

    def __add__(self, other):
        return Length(self.nm + self._same(other).nm)

    def __sub__(self, other):
        return Length(self.nm - self._same(other).nm)

    def __mul__(self, factor):
        if isinstance(factor, bool) or not isinstance(factor, int):
            raise UnitError(f"a length can only be scaled by a whole number, got {factor!r}")
        return Length(self.nm * factor)

    __rmul__ = __mul__

    def __neg__(self):
        return Length(-self.nm)

    def spice(self) -> str:
        """Microns, as the kit's models take W and L."""
        return format_um(self.nm)

    def __str__(self):
        return f"{format_um(self.nm)} um"


def format_um(nm: int) -> str:
    text = f"{nm / 1000:.3f}".rstrip("0").rstrip(".")
    return text or "0"


def name_tag(length: Length) -> str:
    """A length as it appears in a cell name (0.15 um as 0p15)."""
    return length.spice().replace(".", "p")


def positive_length(name: str, value) -> Length:
    """A width or length that must be on the grid and larger than zero."""
    length = Length.from_um(value, name)
    if length.nm <= 0:
        raise GridError(f"{name} must be larger than 0 nm, got {length.nm} nm")
    return length


@dataclass(frozen=True)
class Quantity:
    """An electrical quantity in SI units; its kind is the class."""

    value: float
    symbol = ""

    def __post_init__(self):
        if isinstance(self.value, (Quantity, Length)) or isinstance(self.value, bool) or not isinstance(self.value, Real):
            raise UnitError(f"{type(self).__name__} needs a plain number, got {self.value!r}")
        if not _finite(self.value):
            raise UnitError(f"{type(self).__name__} needs a finite number, got {self.value!r}")

    def _same(self, other):
        if type(other) is not type(self):
            raise UnitError(f"cannot combine {type(self).__name__} with {type(other).__name__}")
        return other

    def __add__(self, other):
        return type(self)(self.value + self._same(other).value)

    def __sub__(self, other):
        return type(self)(self.value - self._same(other).value)

    def __mul__(self, factor):
        if isinstance(factor, (Quantity, Length)) or isinstance(factor, bool) or not isinstance(factor, Real):
            raise UnitError(f"{type(self).__name__} can only be scaled by a plain number")
        return type(self)(self.value * factor)

    __rmul__ = __mul__

    def __truediv__(self, other):
        if isinstance(other, Quantity):
            return self.value / self._same(other).value
        if isinstance(other, Length) or isinstance(other, bool) or not isinstance(other, Real):
            raise UnitError(f"{type(self).__name__} can only be divided by a plain number or its own kind")
        return self * (1 / other)

    def __lt__(self, other):
        return self.value < self._same(other).value

    def __le__(self, other):
        return self.value <= self._same(other).value

    def __gt__(self, other):
        return self.value > self._same(other).value

    def __ge__(self, other):
        return self.value >= self._same(other).value

    def __eq__(self, other):
        if not isinstance(other, Quantity):
            return NotImplemented
        return type(other) is type(self) and self.value == other.value

    def __hash__(self):
        return hash((type(self).__name__, self.value))

    def __str__(self):
        return f"{self.value:g} {self.symbol}"


def _finite(value) -> bool:
    try:
        return math.isfinite(value)
    except OverflowError:
        return False


class Voltage(Quantity):
    symbol = "V"


class Current(Quantity):
    symbol = "A"


class Capacitance(Quantity):
    symbol = "F"


class Conductance(Quantity):
    symbol = "S"


class Resistance(Quantity):
    symbol = "Ohm"


class Frequency(Quantity):
    symbol = "Hz"


class Temperature(Quantity):
    symbol = "C"
