# Kit probe of gate-source voltages for the headroom budget

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kitdata
from .network import thermal_voltage
from .targets import SizingError

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# Eleven sign-off corners at 1.8 V and the four crossings at 1.62 V
CORNERS = [
    ("tt_27", "tt", 27, 1.8), ("tt_0", "tt", 0, 1.8), ("tt_70", "tt", 70, 1.8),
    ("ss_0", "ss", 0, 1.8), ("ss_70", "ss", 70, 1.8), ("ff_0", "ff", 0, 1.8), ("ff_70", "ff", 70, 1.8),
    ("sf_0", "sf", 0, 1.8), ("sf_70", "sf", 70, 1.8), ("fs_0", "fs", 0, 1.8), ("fs_70", "fs", 70, 1.8),
    ("ss_0_1v62", "ss", 0, 1.62), ("sf_0_1v62", "sf", 0, 1.62), ("fs_0_1v62", "fs", 0, 1.62),
    ("ff_70_1v62", "ff", 70, 1.62),
]
SWEEP = (0.2, 1.7, 0.005)
RUN_LIMIT_S = 600


@dataclass(frozen=True)
class Device:
    """One device kind of the probe: a size, its current grid at 27 C and its polarity.

    Polarity n is a source-follower nfet, p a pfet diode from vdd and d an nfet diode to vss.
    """

    name: str
    polarity: str
    w: float
    l: float
    currents: tuple[float, ...]


@dataclass
class CornerProbe:
    """Source voltage of each nfet against gate voltage, and |Vgs| of each pfet diode, at one corner."""

    corner: str
    process: str
    celsius: float
    vdd: float
    gate: np.ndarray
    sources: dict[str, np.ndarray]
    diodes: dict[str, np.ndarray]
    currents: dict[str, np.ndarray]

    def source_voltage(self, device: str, gate: float, current: float) -> float:
        """Source voltage of a source-follower nfet at a gate voltage and a current, by interpolation."""
        table, grid = self.sources[device], self.currents[device]
        _inside(device, current, grid)
        if not self.gate[0] <= gate <= self.gate[-1]:
            raise SizingError(f"{self.corner}: gate voltage {gate:.3f} V is outside the probe's sweep")
        at_gate = np.array([np.interp(gate, self.gate, column) for column in table.T])
        return float(np.interp(math.log(current), np.log(grid), at_gate))

    def gate_for_source(self, device: str, source: float, current: float) -> float:
        """Gate voltage that puts the source at a given voltage."""
        table, grid = self.sources[device], self.currents[device]
        _inside(device, current, grid)
        weight = np.interp(math.log(current), np.log(grid), np.arange(len(grid)))
        below = int(min(math.floor(weight), len(grid) - 2))
        column = table[:, below] * (1 - (weight - below)) + table[:, below + 1] * (weight - below)
        if not column[0] <= source <= column[-1]:
            raise SizingError(f"{self.corner}: {device} cannot put its source at {source:.3f} V within the sweep")
        return float(np.interp(source, column, self.gate))

    def diode_voltage(self, device: str, current: float) -> float:
        grid = self.currents[device]
        _inside(device, current, grid)
        return float(np.interp(math.log(current), np.log(grid), self.diodes[device]))

    def diode_slope_factor(self, device: str, current: float) -> float:
        """n of a diode-connected nfet at its source, from its gate voltage over one octave of current."""
        grid = self.currents[device]
        _inside(device, current, grid)
        volts = self.diodes[device]
        step = np.diff(volts) / np.diff(np.log(grid))
        centres = np.sqrt(grid[1:] * grid[:-1])
        slope = float(np.interp(math.log(current), np.log(centres), step))
        return slope / thermal_voltage(self.celsius)

    def slope_factor(self, device: str, gate: float, current: float) -> float:
        """n of a source-follower nfet, from dVs/dVg = 1/n in weak inversion."""
        step = 0.01
        rise = self.source_voltage(device, gate + step, current) - self.source_voltage(device, gate - step, current)
        if rise <= 0:
            raise SizingError(f"{self.corner}: {device} source does not follow its gate at {gate:.3f} V")
        return 2 * step / rise


def _inside(device, current, grid):
    if not grid[0] <= current <= grid[-1]:
        raise SizingError(f"{device}: current {current:.3g} A is outside the probe's grid {grid[0]:.3g} A to {grid[-1]:.3g} A")


def ptat(celsius: float) -> float:
    return (celsius + 273.15) / 300.15


def deck(devices: list[Device], process: str, celsius: float, vdd: float, library: Path) -> str:
    scale = ptat(celsius)
    lines = [f"* headroom probe: {process} at {celsius} C and {vdd} V", f".lib {library} {process}",
             f".temp {celsius}", f"Vdd vdd 0 {vdd}", "Vg g 0 0.9", "Voff off 0 0.3"]
    echoes = []
    for device in devices:
        for i, current in enumerate(device.currents):
            tag = f"{device.name}_{i}"
            amps = current * scale
            if device.polarity == "n":
                # Hold each drain 0.3 V above its source, as in the filter
                lines += [f"E{tag} d{tag} off s{tag} 0 1",
                          f"X{tag} d{tag} g s{tag} 0 {NFET} W={device.w} L={device.l}",
                          f"I{tag} s{tag} 0 {amps:.6e}"]
            elif device.polarity == "p":
                lines += [f"X{tag} p{tag} p{tag} vdd vdd {PFET} W={device.w} L={device.l}",
                          f"I{tag} p{tag} 0 {amps:.6e}"]
                echoes.append(f'echo "diode {tag} = $&v(p{tag})"')
            else:
                lines += [f"X{tag} m{tag} m{tag} 0 0 {NFET} W={device.w} L={device.l}",
                          f"I{tag} vdd m{tag} {amps:.6e}"]
                echoes.append(f'echo "diode {tag} = $&v(m{tag})"')
    sources = [f"v(s{device.name}_{i})" for device in devices if device.polarity == "n" for i in range(len(device.currents))]
    start, stop, step = SWEEP
    lines += [".option gmin=1e-15", ".control", "op", *echoes,
              f"dc Vg {start} {stop} {step}", f"wrdata sweep.txt {' '.join(sources)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(output: str, sweep_text: str, devices: list[Device], corner, vdd: float) -> CornerProbe:
    name, process, celsius, _ = corner
    diodes, sources, currents = {}, {}, {}
    nfets = [d for d in devices if d.polarity == "n"]
    count = sum(len(d.currents) for d in nfets)

    # Read the pfet diodes
    for device in devices:
        currents[device.name] = np.array(device.currents) * ptat(celsius)
        if device.polarity in ("p", "d"):
            values = []
            for i in range(len(device.currents)):
                found = re.findall(rf"^diode {device.name}_{i} = (\S+)\s*$", output, re.M)
                if len(found) != 1:
                    raise SizingError(f"{name}: expected one line for diode {device.name}_{i}, found {len(found)}")
                try:
                    value = float(found[0])
                except ValueError:
                    raise SizingError(f"{name}: diode {device.name}_{i} reads {found[0]!r}") from None
                values.append(vdd - value if device.polarity == "p" else value)
            diodes[device.name] = np.array(values)

    # Read the swept source voltages, written as pairs of scale and value
    rows = []
    for line in sweep_text.splitlines():
        if not line.strip():
            continue
        try:
            numbers = [float(token) for token in line.split()]
        except ValueError:
            raise SizingError(f"{name}: unreadable sweep line {line[:60]!r}") from None
        if len(numbers) != 2 * count:
            raise SizingError(f"{name}: sweep line holds {len(numbers)} numbers, expected {2 * count}")
        rows.append(numbers)
    start, stop, step = SWEEP
    expected = int(round((stop - start) / step)) + 1
    if len(rows) != expected:
        raise SizingError(f"{name}: sweep holds {len(rows)} points, expected {expected}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SizingError(f"{name}: sweep holds a value that is not finite")
    gate = table[:, 0]
    column = 1
    for device in nfets:
        width = len(device.currents)
        sources[device.name] = table[:, column:column + 2 * width:2]
        column += 2 * width
    for device_name, values in sources.items():
        if np.any(np.diff(values, axis=0) <= 0):
            raise SizingError(f"{name}: {device_name} source voltage does not rise with its gate")
    return CornerProbe(name, process, celsius, vdd, gate, sources, diodes, currents)


def run_deck(folder: Path, stem: str, text: str, table: str, name: str) -> str:
    """Run one deck on one ngspice thread in its own folder, and return its output once it has written its table."""
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / table).unlink(missing_ok=True)
    (folder / f"{stem}.sp").write_text(text)
    env = {**os.environ, "OMP_NUM_THREADS": "1"}
    try:
        result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, env=env, capture_output=True,
                                text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise SizingError(f"{name}: ngspice did not finish {stem}.sp") from None
    output = result.stdout + result.stderr
    log = folder / f"{stem}.log"
    log.write_text(output)
    if result.returncode != 0:
        raise SizingError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    if not (folder / table).is_file():
        raise SizingError(f"{name}: ngspice wrote no sweep, see {log}")
    return output


def run_corner(devices: list[Device], corner, folder: Path) -> CornerProbe:
    name, process, celsius, vdd = corner
    text = deck(devices, process, celsius, vdd, kitdata.kit_path(LIBRARY))
    output = run_deck(folder, "probe", text, "sweep.txt", name)
    return parse(output, (folder / "sweep.txt").read_text(), devices, corner, vdd)


def run(devices: list[Device], folder: Path, corners=CORNERS, workers: int | None = None, report=print) -> dict[str, CornerProbe]:
    """Probe every corner, each in its own folder with one ngspice thread."""
    workers = workers or max(1, min(len(corners), os.cpu_count() or 1))
    report(f"probe: {len(corners)} corners on {workers} workers in {folder}")
    results = {}
    with ThreadPoolExecutor(workers) as pool:
        futures = {corner[0]: pool.submit(run_corner, devices, corner, folder / corner[0]) for corner in corners}
        for name, future in futures.items():
            results[name] = future.result()
            report(f"  {name}: done")
    return results
