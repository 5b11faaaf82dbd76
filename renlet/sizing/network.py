# Linear network of the gm-C band-pass

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from .targets import SizingError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
GROUND = "0"
SOURCE = "in"

# A follower drawn as an ideal buffer uses this transconductance, so its gain is 1 within 1e-9
IDEAL_GM = 1e3


def thermal_voltage(celsius: float) -> float:
    return BOLTZMANN * (celsius + 273.15) / CHARGE


@dataclass(frozen=True)
class Transconductor:
    """Current gm (v(plus) - v(minus)) into out, with go from out to ground."""

    name: str
    plus: str
    minus: str
    out: str
    gm: float
    go: float = 0.0
    excess: float = 0.0
    pole: float = math.inf

    def at(self, frequency: float) -> complex:
        """gm at a frequency, falling as one pole."""
        return self.gm / (1 + 1j * frequency / self.pole)


@dataclass(frozen=True)
class Capacitor:
    name: str
    a: str
    b: str
    c: float


@dataclass(frozen=True)
class Conductor:
    name: str
    a: str
    b: str
    g: float
    noisy: bool = True


@dataclass
class Network:
    elements: list = field(default_factory=list)
    output: str = "out"
    celsius: float = 27.0

    def add(self, element):
        for value in _values(element):
            if not math.isfinite(value) or value < 0:
                raise SizingError(f"{element.name}: element values must be finite and not negative, got {value}")
        if isinstance(element, Capacitor) and element.c <= 0:
            raise SizingError(f"{element.name}: a capacitor must be larger than zero, got {element.c} F")
        if isinstance(element, Transconductor) and element.gm <= 0:
            raise SizingError(f"{element.name}: gm must be larger than zero, got {element.gm} S")
        if isinstance(element, Transconductor) and not element.pole > 0:
            raise SizingError(f"{element.name}: the gm pole must be larger than zero, got {element.pole} Hz")
        if isinstance(element, Conductor) and element.g <= 0:
            raise SizingError(f"{element.name}: a conductance must be larger than zero, got {element.g} S")
        self.elements.append(element)
        return element

    def element(self, name: str):
        for element in self.elements:
            if element.name == name:
                return element
        raise SizingError(f"no element named {name}")

    @property
    def nodes(self) -> list[str]:
        names = []
        for element in self.elements:
            for node in _terminals(element):
                if node not in (GROUND, SOURCE) and node not in names:
                    names.append(node)
        if self.output not in names:
            raise SizingError(f"output node {self.output} is not in the network")
        return names

    def _system(self, frequency: float):
        nodes = self.nodes
        index = {node: i for i, node in enumerate(nodes)}
        size = len(nodes)
        matrix = np.zeros((size, size), complex)
        drive = np.zeros(size, complex)
        omega = 2j * math.pi * frequency

        # Stamp an admittance between two nodes
        def admittance(a, b, y):
            for node, sign in ((a, 1), (b, -1)):
                if node in index:
                    matrix[index[node], index[node]] += y
                    other = b if sign == 1 else a
                    if other in index:
                        matrix[index[node], index[other]] -= y
                    elif other == SOURCE:
                        drive[index[node]] += y

        for element in self.elements:
            if isinstance(element, Capacitor):
                admittance(element.a, element.b, omega * element.c)
            elif isinstance(element, Conductor):
                admittance(element.a, element.b, element.g)
            elif isinstance(element, Transconductor):
                if element.out not in index:
                    raise SizingError(f"{element.name}: output {element.out} must be a network node")
                row = index[element.out]
                matrix[row, row] += element.go
                gm = element.at(frequency)
                for node, sign in ((element.plus, 1), (element.minus, -1)):
                    if node in index:
                        matrix[row, index[node]] -= sign * gm
                    elif node == SOURCE:
                        drive[row] += sign * gm
        return nodes, index, matrix, drive

    def response(self, frequencies, node: str | None = None) -> np.ndarray:
        """Voltage at a node for 1 V at the source."""
        node = node or self.output
        values = []
        for frequency in np.atleast_1d(frequencies):
            nodes, index, matrix, drive = self._system(float(frequency))
            if node not in index:
                raise SizingError(f"no node named {node}")
            values.append(np.linalg.solve(matrix, drive)[index[node]])
        return np.array(values)

    def voltages(self, frequency: float) -> dict[str, complex]:
        nodes, index, matrix, drive = self._system(frequency)
        solved = np.linalg.solve(matrix, drive)
        values = {node: solved[index[node]] for node in nodes}
        values[SOURCE], values[GROUND] = 1.0 + 0j, 0j
        return values

    def current_transfer(self, frequency: float, node: str, into: str) -> complex:
        """Voltage at into for 1 A injected into node."""
        nodes, index, matrix, _ = self._system(frequency)
        injection = np.zeros(len(nodes), complex)
        injection[index[node]] = 1.0
        return np.linalg.solve(matrix, injection)[index[into]]

    def noise_sources(self) -> list[tuple[str, str, str, float]]:
        """Name, node, return node and current PSD in A^2/Hz of every noisy element."""
        four_kt = 4 * BOLTZMANN * (self.celsius + 273.15)
        sources = []
        for element in self.elements:
            if isinstance(element, Transconductor) and element.excess > 0:
                sources.append((element.name, element.out, GROUND, four_kt * element.excess * element.gm))
            elif isinstance(element, Conductor) and element.noisy:
                sources.append((element.name, element.a, element.b, four_kt * element.g))
        return sources

    def noise_density(self, frequencies) -> dict[str, np.ndarray]:
        """Output noise PSD in V^2/Hz of each source."""
        sources = self.noise_sources()
        densities = {name: [] for name, *_ in sources}
        for frequency in np.atleast_1d(frequencies):
            nodes, index, matrix, _ = self._system(float(frequency))
            inverse = np.linalg.inv(matrix)
            out = index[self.output]
            for name, node, back, psd in sources:
                gain = sum(sign * inverse[out, index[n]] for n, sign in ((node, 1), (back, -1)) if n in index)
                densities[name].append(abs(gain) ** 2 * psd)
        return {name: np.array(values) for name, values in densities.items()}

    def integrated_noise(self, low: float, high: float, points: int = 4000) -> tuple[float, dict[str, float]]:
        """RMS output noise from low to high, and each source's share of the power."""
        if not 0 < low < high:
            raise SizingError(f"noise band {low} Hz to {high} Hz must run upwards from above zero")
        frequencies = np.geomspace(low, high, points)
        densities = self.noise_density(frequencies)
        powers = {name: float(np.trapezoid(values, frequencies)) for name, values in densities.items()}
        total = sum(powers.values())
        if total <= 0:
            raise SizingError("the network has no noise source")
        return math.sqrt(total), {name: power / total for name, power in powers.items()}


def _terminals(element) -> tuple[str, ...]:
    if isinstance(element, Transconductor):
        return (element.plus, element.minus, element.out)
    return (element.a, element.b)


def _values(element) -> list[float]:
    if isinstance(element, Transconductor):
        return [element.gm, element.go, element.excess] + ([element.pole] if math.isfinite(element.pole) else [])
    if isinstance(element, Capacitor):
        return [element.c]
    return [element.g]


def gain_db(network: Network, frequency: float) -> float:
    return 20 * math.log10(abs(network.response([frequency])[0]))


@dataclass(frozen=True)
class Corners:
    gain_mid_db: float
    f_low: float
    f_high: float


def corners(network: Network, f_mid: float, low_limit: float = 1.0, high_limit: float = 1e6) -> Corners:
    """Frequencies where the gain is 3 dB below its value at f_mid, by bisection on log frequency."""
    mid = gain_db(network, f_mid)
    level = mid - 3.0

    def crossing(a, b):
        below_a = gain_db(network, a) < level
        below_b = gain_db(network, b) < level
        if below_a == below_b:
            raise SizingError(f"the gain does not cross {level:.2f} dB between {a:g} Hz and {b:g} Hz")
        for _ in range(80):
            middle = math.sqrt(a * b)
            if (gain_db(network, middle) < level) == below_a:
                a = middle
            else:
                b = middle
        return math.sqrt(a * b)

    return Corners(mid, crossing(low_limit, f_mid), crossing(f_mid, high_limit))
