# Primitive gallery

from __future__ import annotations

import sys
from pathlib import Path

from ..emit import write_views
from .mos import FingeredMos

# Module that the views name as their generator
GENERATOR = "renlet.primitives.gallery"

# Minimum length, an analog size and a long device, for each polarity
SIZES = [("1", "0.15", 1, 2), ("2", "1", 4, 1), ("4", "4", 2, 1)]


def cells() -> list:
    return [
        FingeredMos(device, w, l, fingers, columns)
        for device in ("nfet_01v8", "pfet_01v8")
        for w, l, fingers, columns in SIZES
    ]


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else "build/primitives")
    gallery = cells()
    print(f"gallery: {len(gallery)} cells into {folder}")
    for desc in gallery:
        paths = write_views(desc, folder, generator=GENERATOR)
        print(f"  {desc.name}: {', '.join(p.name for p in paths.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
