# Primitive gallery

from __future__ import annotations

import json
import sys
from pathlib import Path

from ..emit import write_views
from .mirror import Mirror
from .mos import FingeredMos

# Module that the views name as their generator
GENERATOR = "renlet.primitives.gallery"

# Minimum length, an analog size and a long device, for each polarity
SIZES = [("1", "0.15", 1, 2), ("2", "1", 4, 1), ("4", "4", 2, 1)]

# Mirrors and the input current that their bench runs them at
MIRRORS = [
    (Mirror("nfet_01v8", "2", "2", (1, 4)), "100n"),
    (Mirror("pfet_01v8", "2", "2", (2, 3)), "1u"),
]

# Name of the layout checks' manifest in the build folder
MANIFEST = "layout_checks.json"


def cells() -> list:
    transistors = [
        FingeredMos(device, w, l, fingers, columns)
        for device in ("nfet_01v8", "pfet_01v8")
        for w, l, fingers, columns in SIZES
    ]
    ringed = [FingeredMos(device, "2", "1", 4, ring=True) for device in ("nfet_01v8", "pfet_01v8")]
    return transistors + ringed + [mirror for mirror, _ in MIRRORS]


def manifest(gallery: list) -> dict:
    """Declare each cell's rings for make check-layout, and name the cells that declare none."""
    checked, unchecked = [], []
    for desc in gallery:
        rings = desc.layout().rings
        if not rings:
            unchecked.append({"cell": desc.name, "reason": "declares no ring"})
            continue
        declared = [{"kind": ring.kind, "net": ring.net, "box": list(ring.box), "gates": ring.gates} for ring in rings]
        checked.append({"cell": desc.name, "gds": f"{desc.name}.gds", "rings": declared})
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
    print(f"  {MANIFEST}: rings declared for layout checks")
    return 0


if __name__ == "__main__":
    sys.exit(main())
