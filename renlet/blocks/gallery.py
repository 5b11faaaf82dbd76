# Block schematics

from __future__ import annotations

import sys
from pathlib import Path

from ..emit import spice
from .bandpass import EmgBandpass
from .bias import BiasBranches
from .follower import FOLLOWERS
from .transconductor import OffsetTriplet, ServoTriode, SplitTail, Stacked

# Module that the views name as their generator
GENERATOR = "renlet.blocks.gallery"

# The degenerated form at the band-pass's three currents, its triodes lengthened with the current so
# that their overdrive stays the same
SERVO = [ServoTriode(), ServoTriode(half_levels=24, replica_levels=96, name="gm_servo_h1"),
         ServoTriode(half_levels=48, replica_levels=192, name="gm_servo_h2")]

# The chosen transconductor and the forms it was measured against
TRANSCONDUCTORS = [OffsetTriplet(), SplitTail(), Stacked(), *SERVO]

# Each group is written to its own folder under the build root
GROUPS = {
    "transconductor": TRANSCONDUCTORS,
    "follower": FOLLOWERS,
    "bias": [BiasBranches()],
    "bandpass": [EmgBandpass()],
}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    root = Path(argv[0] if argv else "build")
    for group, cells in GROUPS.items():
        folder = root / group
        folder.mkdir(parents=True, exist_ok=True)
        print(f"{group}: {len(cells)} schematics into {folder}")
        for desc in cells:
            path = folder / f"{desc.name}.spice"
            path.write_text(spice(desc, generator=GENERATOR))
            print(f"  {desc.name}: {path.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
