# ngspice runs for the tests

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
RUN_LIMIT_S = 600


def kit_library() -> Path:
    """The kit's combined model library, failing the test when the kit or ngspice is missing."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the sky130 models cannot be found")
    library = Path(root) / LIBRARY
    if not library.is_file():
        pytest.fail(f"kit model library {library} does not exist")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return library


def read_values(output: str, names) -> dict[str, float]:
    """The value of the one 'NAME = VALUE' line of each name in the ngspice output."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=[ \t]*(.*?)\s*$", output, re.M)
        if len(found) != 1:
            raise ValueError(f"expected one '{name} =' line in the ngspice output, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"{name} = {found[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} = {found[0]!r} is not finite")
        values[name] = value
    return values


def run_deck(folder: Path, name: str, text: str) -> str:
    """Write a deck into its own folder, run it on one ngspice thread and return the output."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    env = {**os.environ, "OMP_NUM_THREADS": "1"}
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True,
                                text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{name}: ngspice did not finish within {RUN_LIMIT_S} s")
    output = result.stdout + result.stderr
    (folder / f"{Path(name).stem}.log").write_text(output)
    if result.returncode != 0:
        pytest.fail(f"{name}: ngspice exited with {result.returncode}:\n{output}")
    return output
