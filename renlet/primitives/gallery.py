# Primitive gallery

from __future__ import annotations

import json
import sys
from pathlib import Path

from ..emit import write_views
from .mim import MimArray
from .mirror import Mirror
from .mos import FingeredMos
from .pair import Pair

# Module that the views name as their generator
GENERATOR = "renlet.primitives.gallery"

# Minimum length, an analog size and a long device, for each polarity
SIZES = [("1", "0.15", 1, 2), ("2", "1", 4, 1), ("4", "4", 2, 1)]

# Mirrors and the input current that their bench runs them at
MIRRORS = [
    (Mirror("nfet_01v8", "2", "2", (1, 4)), "100n"),
    (Mirror("pfet_01v8", "2", "2", (2, 3)), "1u"),
]

# Pairs: one row of ABBA ABBA, and ABBA over BAAB
PAIRS = [Pair("nfet_01v8", "2", "1", 4), Pair("pfet_01v8", "2", "1", 4, rows=2)]

# MIM arrays: one capacitor, and splits of 1:1 and 1:2
MIMS = [MimArray("10", "10", counts) for counts in ((16,), (8, 8), (4, 8))]

# Name of the layout checks' manifest in the build folder
MANIFEST = "layout_checks.json"


def cells() -> list:
    transistors = [
        FingeredMos(device, w, l, fingers, columns)
        for device in ("nfet_01v8", "pfet_01v8")
        for w, l, fingers, columns in SIZES
    ]
    ringed = [FingeredMos(device, "2", "1", 4, ring=True) for device in ("nfet_01v8", "pfet_01v8")]
    return transistors + ringed + [mirror for mirror, _ in MIRRORS] + PAIRS + MIMS


def manifest(gallery: list) -> dict:
    """Declare each cell's rings and centroid groups for make check-layout, and name the cells that declare neither."""
    checked, unchecked = [], []
    for desc in gallery:
        entry = {"cell": desc.name, "gds": f"{desc.name}.gds"}
        rings = desc.layout().rings
        if rings:
            entry["rings"] = [{"kind": r.kind, "net": r.net, "box": list(r.box), "gates": r.gates} for r in rings]
        if hasattr(desc, "groups"):
            entry["groups"] = desc.groups()
        if len(entry) == 2:
            unchecked.append({"cell": desc.name, "reason": "declares no ring and no centroid groups"})
        else:
            checked.append(entry)
    return {"generator": GENERATOR, "cells": checked, "unchecked": unchecked}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else "build/primitives")
    gallery = cells()
    print(f"gallery: {len(gallery)} cells into {folder}")
    for desc in gallery:
        paths = write_views(desc, folder, generator=GENERATOR)
        print(f"  {desc.name}: {', '.join(p.name for p in paths.values())}")
    (folder / MANIFEST).write_text(json.dumps(manifest(gallery), indent=2) + "\n")
    print(f"  {MANIFEST}: rings and centroid groups declared for the layout checks")
    return 0


if __name__ == "__main__":
    sys.exit(main())
