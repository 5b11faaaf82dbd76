# Sizing study entry point

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import params, report, study
from .targets import SizingError, Targets, parse_setting


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m renlet.sizing", description="Size the gm-C band-pass.")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE", help="override one target")
    parser.add_argument("--out", default="doc/sizing.md", help="where to write the report")
    parser.add_argument("--params", default=str(params.FILE), help="where to write the band-pass parameter file")
    parser.add_argument("--work", default="build/sizing", help="folder for the kit probe's runs")
    args = parser.parse_args(argv)
    try:
        targets = Targets()
        changes = {}
        for setting in args.set:
            changes.update(parse_setting(setting, targets))
        targets = targets.changed(**changes)
        result = study.run(targets, Path(args.work))
        found = params.spice(params.from_study(result))
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report.markdown(result, args.set))
    print(f"wrote {out}")
    written = Path(args.params)
    written.parent.mkdir(parents=True, exist_ok=True)
    written.write_text(found)
    print(f"wrote {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
