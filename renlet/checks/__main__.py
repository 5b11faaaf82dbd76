# Layout check runner

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from . import CheckError, Finding
from .centroid import check_groups
from .ring import check_rings

# Check of each cell entry, keyed by the items it counts
CHECKS = {"rings": check_rings, "groups": check_groups}


def load_manifest(path: Path) -> dict:
    try:
        manifest = json.loads(path.read_text())
    except OSError as error:
        raise CheckError(f"manifest {path} is unreadable ({error.strerror or error})") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckError(f"manifest {path} is not JSON ({error})") from None

    # Check the fields every check relies on
    if not isinstance(manifest, dict):
        raise CheckError(f"manifest {path} is not a JSON object")
    cells = manifest.get("cells")
    if not isinstance(cells, list):
        raise CheckError(f"manifest {path}: cells is not a list")
    if not cells:
        raise CheckError(f"manifest {path} has no cells")
    unchecked = manifest.setdefault("unchecked", [])
    if not isinstance(unchecked, list):
        raise CheckError(f"manifest {path}: unchecked is not a list")
    for index, entry in enumerate(cells + unchecked):
        if not isinstance(entry, dict) or not isinstance(entry.get("cell"), str) or not entry["cell"]:
            raise CheckError(f"manifest {path}: entry {index} has no cell name")
    for entry in cells:
        if not isinstance(entry.get("gds"), str) or not entry["gds"]:
            raise CheckError(f"manifest {path}: cell {entry['cell']} has no gds file name")
    return manifest


def run_checks(entry: dict, folder: Path, counts: dict[str, int]) -> list[Finding]:
    declared = [name for name in CHECKS if name in entry]
    if not declared:
        return [Finding(entry["cell"], "declares no ring and no centroid groups", True)]

    # Run the checks whose keys the entry has
    findings = []
    for name in declared:
        try:
            count, found = CHECKS[name](entry, folder)
        except Exception as error:
            count, found = 0, [Finding(entry["cell"], f"{name} check raised {type(error).__name__}: {error}", True)]
        counts[name] += count
        findings += found
    return findings


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m renlet.checks", description="Check layouts against a manifest.")
    parser.add_argument("manifest", type=Path)
    parser.add_argument("cells", nargs="*", help="check only these cells")
    args = parser.parse_args(argv)

    try:
        manifest = load_manifest(args.manifest)
    except CheckError as error:
        print(f"check-layout: FAIL {error}")
        return 1
    cells = manifest["cells"]
    unchecked = manifest["unchecked"]
    failures = 0

    # Restrict the run to the named cells
    known = {entry["cell"] for entry in cells + unchecked}
    if args.cells:
        cells = [entry for entry in cells if entry["cell"] in args.cells]
        unchecked = [entry for entry in unchecked if entry["cell"] in args.cells]
    print(f"check-layout: {args.manifest}, {len(cells)} cells")
    for name in args.cells:
        if name not in known:
            print(f"FAIL {name}: not in manifest {args.manifest}")
            failures += 1

    # Run every check on every cell
    counts = dict.fromkeys(CHECKS, 0)
    for entry in cells:
        for finding in run_checks(entry, args.manifest.parent, counts):
            print(finding.line())
            failures += finding.failed
    for entry in unchecked:
        print(f"{entry['cell']}: not checked, {entry.get('reason', 'no reason given')}")

    tally = ", ".join(f"{count} {name}" for name, count in counts.items())
    print(f"check-layout: {len(cells)} cells, {tally}, {failures} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
