# Gain plot of the band-pass schematic

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from renlet.blocks import nodeset
from renlet.sizing import kitdata, params
from renlet.sizing.probe import LIBRARY, run_deck

ROOT = Path(__file__).resolve().parents[1]

# tt_27 and the two corners that bound the response in signoff/bandpass.toml
CORNERS = {"tt_27": ("tt", 27), "fs_0": ("fs", 0), "sf_70": ("sf", 70)}


def deck(process: str, celsius: float, schematic: Path) -> str:
    return "\n".join([
        f"* gain of emg_bandpass at {process} and {celsius} C",
        f".lib {kitdata.kit_path(LIBRARY)} {process}",
        f".temp {celsius}",
        f".include {schematic.resolve()}",
        f".include {params.FILE}",
        f".include {ROOT / 'benches/bandpass/emg_bandpass.nodeset'}",
        nodeset.HARNESS.replace("Vin in 0 {vcm}", "Vin in 0 dc {vcm} ac 1"),
        ".option gmin=1e-15",
        ".control",
        "ac dec 100 20 20k",
        "wrdata gain.txt vdb(out)",
        ".endc",
        ".end",
    ]) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Plot the band-pass gain at tt_27 and its bounding corners.")
    parser.add_argument("--schematic", default="build/bandpass/emg_bandpass.spice")
    parser.add_argument("--work", default="build/doc/gain")
    parser.add_argument("--out", default=str(Path(__file__).with_suffix(".png")))
    args = parser.parse_args(argv)
    schematic = Path(args.schematic)
    if not schematic.is_file():
        print(f"{schematic} does not exist; run make views", file=sys.stderr)
        return 1

    # Sweep each corner in its own folder
    curves = {}
    for name, (process, celsius) in CORNERS.items():
        folder = Path(args.work) / name
        print(f"gain: {name} in {folder}")
        run_deck(folder, "gain", deck(process, celsius, schematic), "gain.txt", name)
        data = np.loadtxt(folder / "gain.txt")
        if data.ndim != 2 or data.shape[1] < 2 or len(data) < 100 or not np.all(np.isfinite(data)):
            print(f"{name}: gain.txt is not a sweep", file=sys.stderr)
            return 1
        curves[name] = (data[:, 0], data[:, 1])

    # Draw the gain with the limits of the corners
    figure = Figure(figsize=(6.4, 3.6), dpi=100)
    axes = figure.subplots()
    for name, (frequency, gain) in curves.items():
        axes.semilogx(frequency, gain, label=name, linewidth=1.2)
    for edge in (160, 240, 960, 1440):
        axes.axvline(edge, color="0.6", linewidth=0.8, linestyle=":")
    axes.set_xlim(20, 20e3)
    axes.set_ylim(-40, 2)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("emg_bandpass schematic, rated load on vout")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower center")
    figure.tight_layout()
    figure.savefig(args.out, metadata={"Software": None})
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
