# Headroom window of a cell against vcm

from __future__ import annotations

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..blocks.transconductor import OffsetTriplet
from ..emit import spice
from . import kitdata
from .probe import CORNERS, LIBRARY, ptat, run_deck
from .targets import SizingError

PORTS = ("inp", "inn", "out", "bias", "vdd", "vss")
PEAK = 0.170
LIMIT = 0.100
SWEEP = (0.2, 1.6, 0.002)
TABLE = "window.txt"

# Offset inp and inn by these multiples of the peak, one case each
CASES = {
    "transconductor": [(-1, -1), (-1, 1), (1, -1), (1, 1)],
    "follower": [(-1, None), (1, None)],
}


@dataclass(frozen=True)
class Window:
    """The vcm range at one corner where every saturated device keeps the limit in every case.

    An empty window has no low or high. best is then the greatest least margin over the sweep,
    found at best_vcm on best_device, so that the miss can be printed.
    """

    corner: str
    low: float | None
    high: float | None
    low_device: str
    high_device: str
    best: float
    best_vcm: float
    best_device: str
    runs: int

    @property
    def empty(self) -> bool:
        return self.low is None

    def describe(self) -> str:
        if self.empty:
            return (f"{self.corner}: no window, best least margin {self.best * 1e3:.1f} mV "
                    f"at vcm {self.best_vcm:.3f} V on {self.best_device}")
        text = (f"{self.corner}: vcm {self.low:.4f} V ({self.low_device}) to "
                f"{self.high:.4f} V ({self.high_device})")
        if self.runs > 1:
            text += f", the widest of {self.runs} separate ranges"
        return text


@dataclass(frozen=True)
class Common:
    """The window that holds at every corner, with the corner and device that bound each edge."""

    low: float | None
    high: float | None
    low_corner: str
    high_corner: str
    low_device: str
    high_device: str
    empty_corners: tuple[str, ...]

    @property
    def empty(self) -> bool:
        return bool(self.empty_corners) or self.low > self.high

    def describe(self) -> str:
        if self.empty_corners:
            return f"no common window: none at {', '.join(self.empty_corners)}"
        text = (f"vcm {self.low:.4f} V ({self.low_corner}, {self.low_device}) to "
                f"{self.high:.4f} V ({self.high_corner}, {self.high_device})")
        if self.low > self.high:
            return f"no common window: {text}, {(self.high - self.low) * 1e3:.1f} mV wide"
        return f"{text}, {(self.high - self.low) * 1e3:.1f} mV wide"


def case_label(case, peak: float) -> str:
    """A case's inputs as offsets from vcm, for example 'inp+170/inn-170'."""
    names = []
    for port, sign in zip(("inp", "inn"), case):
        if sign is not None:
            names.append(f"{port}{'+' if sign > 0 else '-'}{peak * 1e3:.0f}")
    return "/".join(names)


def columns(desc, connection: str, peak: float) -> list[str]:
    """One label for each column of the table: a device in a case."""
    return [f"{device} at {case_label(case, peak)}" for case in CASES[connection] for device, _, _ in desc.saturated()]


def _check_cell(desc):
    if tuple(desc.ports) != PORTS:
        raise SizingError(f"{desc.name}: the window probe needs the ports {' '.join(PORTS)}, got {' '.join(desc.ports)}")
    devices = desc.saturated()
    if not devices:
        raise SizingError(f"{desc.name}: the cell names no device that must stay saturated")
    inner = {token for line in desc.spice_lines() for token in line.split()[1:5]}
    for label, high, low in devices:
        for net in (high, low):
            if net not in PORTS and net not in inner:
                raise SizingError(f"{desc.name}: device {label} names net {net!r}, which the cell does not hold")
    return devices


def deck(desc, connection: str, current: float, corner, library: Path, netlist: str,
         peak: float = PEAK, sweep=SWEEP) -> str:
    """An ngspice deck that sweeps vcm and writes every device's margin in every case."""
    if connection not in CASES:
        raise SizingError(f"unknown connection {connection!r}, expected one of {', '.join(CASES)}")
    devices = _check_cell(desc)
    name, process, celsius, vdd = corner
    amps = current * ptat(celsius)
    lines = [f"* vcm window of {desc.name} as a {connection}: {name}", f".lib {library} {process}",
             f".temp {celsius}", netlist.rstrip("\n"), f"Vdd vdd 0 {vdd}", "Vcm cm 0 0.9"]
    margins = []
    for k, case in enumerate(CASES[connection], start=1):
        inp_sign, inn_sign = case
        lines.append(f"Vp{k} p{k} cm dc {inp_sign * peak:.6f}")
        lines.append(f"I{k} vdd b{k} dc {amps:.6e}")

        # Hold the output at vcm, or close the follower's loop on inn
        if inn_sign is None:
            nodes = {"inp": f"p{k}", "inn": f"o{k}", "out": f"o{k}"}
        else:
            lines.append(f"Vn{k} n{k} cm dc {inn_sign * peak:.6f}")
            nodes = {"inp": f"p{k}", "inn": f"n{k}", "out": "cm"}
        nodes.update({"bias": f"b{k}", "vdd": "vdd", "vss": "0"})
        lines.append(f"X{k} {' '.join(nodes[port] for port in PORTS)} {desc.name}")
        for label, high, low in devices:
            high_node, low_node = (nodes.get(net, f"x{k}.{net}") for net in (high, low))
            term = f"v({high_node})" if low_node == "0" else f"v({high_node}) - v({low_node})"
            margins.append(f"let m{len(margins)} = {term}")
    start, stop, step = sweep
    names = " ".join(f"m{i}" for i in range(len(margins)))
    lines += [".option gmin=1e-15", ".control", f"dc Vcm {start} {stop} {step}", *margins,
              "set wr_singlescale", "set wr_vecnames", f"wrdata {TABLE} {names}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text: str, count: int, sweep=SWEEP, corner: str = "") -> tuple[np.ndarray, np.ndarray]:
    """vcm and the margin table from ngspice's wrdata text, refusing anything short or garbled."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise SizingError(f"{corner}: the sweep table is empty")

    # Check the header names every margin in order
    expected = [f"m{i}" for i in range(count)]
    if rows[0][1:] != expected:
        raise SizingError(f"{corner}: the sweep table's header reads {' '.join(rows[0][:4])}..., "
                          f"expected the scale and m0 to m{count - 1}")
    values = []
    for row in rows[1:]:
        if len(row) != count + 1:
            raise SizingError(f"{corner}: a sweep line holds {len(row)} numbers, expected {count + 1}")
        try:
            values.append([float(token) for token in row])
        except ValueError:
            raise SizingError(f"{corner}: unreadable sweep line {' '.join(row)[:60]!r}") from None
    start, stop, step = sweep
    points = int(round((stop - start) / step)) + 1
    if len(values) != points:
        raise SizingError(f"{corner}: the sweep holds {len(values)} points, expected {points}")
    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise SizingError(f"{corner}: the sweep holds a value that is not finite")
    if not np.allclose(table[:, 0], start + step * np.arange(points), atol=step / 100):
        raise SizingError(f"{corner}: the sweep's vcm does not run from {start} V to {stop} V in steps of {step} V")
    return table[:, 0], table[:, 1:]


def find(corner: str, vcm, margins, labels, limit: float = LIMIT) -> Window:
    """The window where every column keeps the limit, with its edges interpolated between points."""
    vcm = np.asarray(vcm, dtype=float)
    margins = np.asarray(margins, dtype=float)
    if vcm.ndim != 1 or len(vcm) < 2:
        raise SizingError(f"{corner}: the sweep needs two or more points of vcm")
    if margins.shape != (len(vcm), len(labels)) or not labels:
        raise SizingError(f"{corner}: the margin table is {margins.shape}, expected {(len(vcm), len(labels))}")
    if not (np.all(np.isfinite(vcm)) and np.all(np.isfinite(margins))):
        raise SizingError(f"{corner}: the margin table holds a value that is not finite")
    if np.any(np.diff(vcm) <= 0):
        raise SizingError(f"{corner}: vcm must rise from point to point")

    # Find the widest run of points where every device passes
    least = margins.min(axis=1)
    passing = least >= limit
    runs = []
    index = 0
    while index < len(vcm):
        if passing[index]:
            end = index
            while end + 1 < len(vcm) and passing[end + 1]:
                end += 1
            runs.append((index, end))
            index = end + 1
        else:
            index += 1
    if not runs:
        best = int(np.argmax(least))
        return Window(corner, None, None, "", "", float(least[best]), float(vcm[best]),
                      labels[int(np.argmin(margins[best]))], 0)
    first, last = max(runs, key=lambda run: vcm[run[1]] - vcm[run[0]])
    if first == 0 or last == len(vcm) - 1:
        raise SizingError(f"{corner}: the window reaches the end of the sweep ({vcm[0]:.3f} V to {vcm[-1]:.3f} V), "
                          "so an edge is not found")

    # Interpolate each failing device's crossing, and keep the innermost
    low, low_device = _edge(vcm, margins, labels, limit, first - 1, first, max)
    high, high_device = _edge(vcm, margins, labels, limit, last + 1, last, min)
    best = first + int(np.argmax(least[first:last + 1]))
    return Window(corner, low, high, low_device, high_device, float(least[best]), float(vcm[best]),
                  labels[int(np.argmin(margins[best]))], len(runs))


def _edge(vcm, margins, labels, limit, outside: int, inside: int, pick):
    crossings = []
    for column, label in enumerate(labels):
        outer, inner = margins[outside, column], margins[inside, column]
        if outer < limit:
            where = vcm[outside] + (limit - outer) * (vcm[inside] - vcm[outside]) / (inner - outer)
            crossings.append((float(where), label))
    return pick(crossings, key=lambda crossing: crossing[0])


def common(windows: dict[str, Window]) -> Common:
    """The window of every corner together, with the corners that bound it."""
    if not windows:
        raise SizingError("no corner was probed")
    empty = tuple(name for name, window in windows.items() if window.empty)
    if empty:
        return Common(None, None, "", "", "", "", empty)
    low = max(windows.values(), key=lambda window: window.low)
    high = min(windows.values(), key=lambda window: window.high)
    return Common(low.low, high.high, low.corner, high.corner, low.low_device, high.high_device, ())


def run_corner(desc, connection: str, current: float, corner, folder: Path, limit: float = LIMIT,
               peak: float = PEAK, sweep=SWEEP) -> Window:
    name = corner[0]
    netlist = spice(desc, generator="renlet.sizing.window")
    text = deck(desc, connection, current, corner, kitdata.kit_path(LIBRARY), netlist, peak, sweep)
    run_deck(folder, "window", text, TABLE, name)
    table = folder / TABLE
    labels = columns(desc, connection, peak)
    vcm, margins = parse(table.read_text(), len(labels), sweep, name)
    return find(name, vcm, margins, labels, limit)


def run(desc, connection: str, current: float, folder: Path, corners=CORNERS, limit: float = LIMIT,
        peak: float = PEAK, workers: int | None = None, report=print) -> dict[str, Window]:
    """Probe the window at every corner, each in its own folder with one ngspice thread."""
    workers = workers or max(1, min(len(corners), os.cpu_count() or 1))
    report(f"window: {desc.name} as a {connection} at {current * 1e9:.4g} nA, "
           f"{len(corners)} corners on {workers} workers in {folder}")
    results = {}
    with ThreadPoolExecutor(workers) as pool:
        futures = {corner[0]: pool.submit(run_corner, desc, connection, current, corner, folder / corner[0],
                                          limit, peak)
                   for corner in corners}
        for name, future in futures.items():
            results[name] = future.result()
            report(f"  {results[name].describe()}")
    return results


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m renlet.sizing.window",
                                     description="Probe gm_triplet's vcm window at bias currents given in nA at 27 C.")
    parser.add_argument("currents", nargs="+", type=float, metavar="NA")
    parser.add_argument("--work", default="build/sizing/window", help="folder for the runs")
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)
    desc = OffsetTriplet()
    try:
        for current in args.currents:
            folder = Path(args.work) / f"{desc.name}_{current:g}na"
            windows = run(desc, "transconductor", current * 1e-9, folder, workers=args.workers)
            print(f"{desc.name} at {current:g} nA: {common(windows).describe()}")
    except SizingError as error:
        print(f"window: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
