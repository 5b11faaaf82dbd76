# Guard-ring closure check

import json
import random
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from renlet.checks import __main__ as checks
from renlet.kit import LAYERS

ROOT = Path(__file__).resolve().parents[1]
BOX = [0, 0, 9000, 7000]
INSIDE = [2500, 3500, 4500, 5500]
SEGMENTS = {
    "bottom": (0, 0, 9000, 500),
    "top": (0, 6500, 9000, 7000),
    "left": (0, 500, 500, 6500),
    "right": (8500, 500, 9000, 6500),
}


def draw(path, kind="ptap", gates=INSIDE, omit=(), skip=(), name="ring"):
    """Tap ring of four rectangles around single-finger gates, in nm."""
    cell = gdstk.Cell(name)
    tap_implant, diff_implant = ("psdm", "nsdm") if kind == "ptap" else ("nsdm", "psdm")

    def rect(layer, x0, y0, x1, y1):
        if layer not in skip:
            number, datatype = LAYERS[layer]
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))

    # Draw the ring and its implant
    for segment, corners in SEGMENTS.items():
        if segment not in omit:
            rect("tap", *corners)
            rect(tap_implant, *corners)
    if kind == "ntap":
        rect("nwell", -500, -500, 9500, 7500)

    # Draw one poly strip over its own diff for each gate
    for x in gates:
        rect("diff", x - 350, 2000, x + 500, 5000)
        rect(diff_implant, x - 350, 2000, x + 500, 5000)
        rect("poly", x, 1500, x + 150, 5500)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)
    return path


def run(tmp_path, capsys, rings, cell="ring", argv=()):
    manifest = tmp_path / "layout_checks.json"
    entry = {"cell": cell, "gds": "ring.gds"}
    if rings is not None:
        entry["rings"] = rings
    manifest.write_text(json.dumps({"generator": "test", "cells": [entry]}))
    code = checks.main([str(manifest), *argv])
    output = capsys.readouterr().out
    print(output)
    return code, output


def ring(kind="ptap", gates=4, box=BOX):
    return [{"kind": kind, "net": "b", "box": box, "gates": gates}]


# Closed rings
@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_closed_ring_passes(tmp_path, capsys, kind):
    draw(tmp_path / "ring.gds", kind)
    code, output = run(tmp_path, capsys, ring(kind))
    assert code == 0
    assert "closed, holds 4 of 4 gates" in output
    assert "check-layout: 1 cells, 1 rings, 0 groups, 0 failures" in output


# Open rings, with the outer box kept and with it shrunk
@pytest.mark.parametrize("segment", ["left", "top"])
def test_open_ring_fails(tmp_path, capsys, segment):
    draw(tmp_path / "ring.gds", omit=[segment])
    code, output = run(tmp_path, capsys, ring())
    assert code == 1
    assert "FAIL ring:" in output and "is open" in output


# Gate counts and placement
def test_gate_outside_ring_fails(tmp_path, capsys):
    draw(tmp_path / "ring.gds", gates=INSIDE[:3] + [10500])
    code, output = run(tmp_path, capsys, ring())
    assert code == 1
    assert "holds 3 of 4 declared gates: the hole misses a device" in output


def test_gate_across_ring_fails(tmp_path, capsys):
    draw(tmp_path / "ring.gds", gates=INSIDE[:3] + [8400])
    code, output = run(tmp_path, capsys, ring(gates=3))
    assert code == 1
    assert "has gates across the ring (1)" in output


@pytest.mark.parametrize("declared, cause", [(1, "an undeclared device is inside"), (3, "the hole misses a device")])
def test_gate_count_off_by_one_fails(tmp_path, capsys, declared, cause):
    draw(tmp_path / "ring.gds", gates=INSIDE[:2])
    code, output = run(tmp_path, capsys, ring(gates=declared))
    assert code == 1
    assert f"holds 2 of {declared} declared gates: {cause}" in output


# Broken inputs
def test_garbled_gds_fails(tmp_path, capsys):
    (tmp_path / "ring.gds").write_bytes(random.Random(1).randbytes(4096))
    code, output = run(tmp_path, capsys, ring())
    assert code == 1
    assert "FAIL ring: GDS" in output and "is unreadable" in output


def test_missing_gds_fails(tmp_path, capsys):
    code, output = run(tmp_path, capsys, ring())
    assert code == 1
    assert "ring.gds is missing" in output


def test_gds_without_tap_fails(tmp_path, capsys):
    draw(tmp_path / "ring.gds", skip=["tap"])
    code, output = run(tmp_path, capsys, ring())
    assert code == 1
    assert "FAIL ring: ring b ptap: layer tap (65/44) is missing" in output


def test_missing_manifest_fails(tmp_path, capsys):
    code = checks.main([str(tmp_path / "absent.json")])
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    assert "is unreadable" in output


@pytest.mark.parametrize("field, value, text", [
    ("box", [0, 0, 9000], "box [0, 0, 9000] is not four integers"),
    ("gates", -1, "gates -1 is not a non-negative integer"),
    ("kind", "ptab", "kind 'ptab' is not one of ptap, ntap"),
])
def test_garbled_field_fails(tmp_path, capsys, field, value, text):
    draw(tmp_path / "ring.gds")
    rings = ring()
    rings[0][field] = value
    code, output = run(tmp_path, capsys, rings)
    assert code == 1
    assert f"FAIL ring: ring 0 {text}" in output


def test_cells_not_a_list_fails(tmp_path, capsys):
    manifest = tmp_path / "layout_checks.json"
    manifest.write_text(json.dumps({"cells": {"cell": "ring"}}))
    assert checks.main([str(manifest)]) == 1
    assert "cells is not a list" in capsys.readouterr().out


@pytest.mark.parametrize("rings", [None, []])
def test_cell_without_ring_fails(tmp_path, capsys, rings):
    draw(tmp_path / "ring.gds")
    code, output = run(tmp_path, capsys, rings)
    assert code == 1
    assert "FAIL ring: declares no ring" in output


def test_other_top_cell_fails(tmp_path, capsys):
    draw(tmp_path / "ring.gds", name="other")
    code, output = run(tmp_path, capsys, ring())
    assert code == 1
    assert "has no top cell named ring (top cells: other)" in output


def test_unknown_cell_name_fails(tmp_path, capsys):
    draw(tmp_path / "ring.gds")
    code, output = run(tmp_path, capsys, ring(), argv=["absent"])
    assert code == 1
    assert "FAIL absent: not in manifest" in output


def test_check_exception_becomes_failure(tmp_path, capsys, monkeypatch):
    def broken(entry, folder):
        raise ValueError("bad geometry")

    draw(tmp_path / "ring.gds")
    monkeypatch.setitem(checks.CHECKS, "rings", broken)
    code, output = run(tmp_path, capsys, ring())
    assert code == 1
    assert "FAIL ring: rings check raised ValueError: bad geometry" in output


# Wrong kind
def test_ntap_ring_without_nwell_fails(tmp_path, capsys):
    draw(tmp_path / "ring.gds", "ntap", skip=["nwell"])
    code, output = run(tmp_path, capsys, ring("ntap"))
    assert code == 1
    assert "FAIL ring: ring b ntap: layer nwell (64/20) is missing" in output


def test_ptap_ring_declared_ntap_fails(tmp_path, capsys):
    draw(tmp_path / "ring.gds", "ptap")
    code, output = run(tmp_path, capsys, ring("ntap"))
    assert code == 1
    assert "FAIL ring: ring b ntap" in output


def test_ntap_ring_declared_ptap_fails(tmp_path, capsys):
    draw(tmp_path / "ring.gds", "ntap")
    code, output = run(tmp_path, capsys, ring("ptap"))
    assert code == 1
    assert "FAIL ring: ring b ptap" in output


# Command line
@pytest.mark.parametrize("omit, status", [([], 0), (["left"], 1)])
def test_command_exit_status(tmp_path, omit, status):
    draw(tmp_path / "ring.gds", omit=omit)
    manifest = tmp_path / "layout_checks.json"
    entry = {"cell": "ring", "gds": "ring.gds", "rings": ring()}
    unchecked = [{"cell": "bare", "reason": "a bare transistor declares no ring"}]
    manifest.write_text(json.dumps({"cells": [entry], "unchecked": unchecked}))
    result = subprocess.run([sys.executable, "-m", "renlet.checks", str(manifest)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == status
    assert "bare: not checked, a bare transistor declares no ring" in result.stdout
