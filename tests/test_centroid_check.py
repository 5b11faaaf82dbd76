# Common-centroid placement check

import json
import math
import random

import gdstk
import klayout.db as kdb
import pytest

from renlet.checks import __main__ as checks
from renlet.checks.centroid import extract, gate_centres
from renlet.kit import LABELS, LAYERS

# Drawn sizes in nm
W = 2000
L = 1000
REGION = 1000
PITCH = REGION + L
ROW_PITCH = 4000

# Net of each unit letter, with D for a dummy unit
NETS = {"A": "outp", "B": "outn", "D": "tail"}

# Outer box of the tap ring drawn around a single ABBA row
RING_BOX = [-2000, -2000, 23000, 4000]


def units(pattern):
    """Regions of a row of two-finger units on shared tails, with a dummy finger at each end."""
    regions = ["tail", "tail"]
    for letter in pattern:
        regions += [NETS[letter], "tail"]
    return regions + ["tail"]


def mirrored(pattern):
    """Regions of single-finger units on their own diffusion, with the right half drawn mirrored."""
    regions = []
    for index, letter in enumerate(pattern):
        unit = ["tail", NETS[letter]] if index < len(pattern) / 2 else [NETS[letter], "tail"]
        regions += unit + [None]
    return regions[:-1]


def draw(path, rows, lengths=None, skip=(), ring=False, cells=False):
    """Rows of nfets, one list of region nets each. A gate is drawn between neighbours and None breaks the diffusion.

    With cells, each diffusion run is its own cell, and a run that does not start on tail is drawn
    reversed and placed mirrored."""
    top = gdstk.Cell("pair")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    lengths = lengths or {}

    def rect(cell, layer, x0, y0, x1, y1):
        if layer not in skip:
            number, datatype = LAYERS[layer]
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))

    def island(cell, regions, x0, y, gates):
        width = len(regions) * PITCH - L
        rect(cell, "diff", x0, y, x0 + width, y + W)
        rect(cell, "nsdm", x0 - 100, y - 100, x0 + width + 100, y + W + 100)
        for index, net in enumerate(regions):
            x = x0 + index * PITCH
            if index + 1 < len(regions):
                centre = x + REGION + L // 2
                half = gates.get(index, L) // 2
                rect(cell, "poly", centre - half, y - 200, centre + half, y + W + 200)
            rect(cell, "licon1", x + 400, y + 400, x + 600, y + 600)
            rect(cell, "li1", x + 300, y + 300, x + 700, y + W - 300)
            number, texttype = LABELS["li1"]
            cell.add(gdstk.Label(net, ((x + 500) / 1000, (y + W / 2) / 1000), layer=number, texttype=texttype))
        return width

    # Draw each run of regions, in place or as a placed cell
    for row, regions in enumerate(rows):
        y = row * ROW_PITCH
        start = 0
        for end in range(len(regions) + 1):
            if end < len(regions) and regions[end] is not None:
                continue
            run = regions[start:end]
            gates = {index - start: length for (line, index), length in lengths.items() if line == row and start <= index < end}
            if run and not cells:
                island(top, run, start * PITCH, y, gates)
            elif run and run[0] == "tail":
                unit = library.new_cell(f"run_{row}_{start}")
                island(unit, run, 0, 0, gates)
                top.add(gdstk.Reference(unit, (start * PITCH / 1000, y / 1000)))
            elif run:
                unit = library.new_cell(f"run_{row}_{start}")
                gates = {len(run) - 2 - index: length for index, length in gates.items()}
                width = island(unit, run[::-1], 0, 0, gates)
                top.add(gdstk.Reference(unit, ((start * PITCH + width) / 1000, y / 1000), rotation=math.pi, x_reflection=True))
            start = end + 1

    # Draw a ptap ring around the first row
    if ring:
        x0, y0, x1, y1 = RING_BOX
        for corners in [(x0, y0, x1, y0 + 500), (x0, y1 - 500, x1, y1), (x0, y0 + 500, x0 + 500, y1 - 500), (x1 - 500, y0 + 500, x1, y1 - 500)]:
            rect(top, "tap", *corners)
            rect(top, "psdm", *corners)

    library.write_gds(path)
    return path


def groups(a=4, b=4, dummies=2, l=L, common=("tail",)):
    declared = {
        "device": "nfet_01v8",
        "nets": {"outp": {"count": a, "w": W, "l": l}, "outn": {"count": b, "w": W, "l": l}},
        "common": list(common),
    }
    if dummies is not None:
        declared["dummies"] = {"count": dummies, "w": W, "l": L}
    return declared


def run(tmp_path, capsys, declared, rings=None, cell="pair"):
    manifest = tmp_path / "layout_checks.json"
    entry = {"cell": cell, "gds": f"{cell}.gds"}
    if declared is not None:
        entry["groups"] = declared
    if rings is not None:
        entry["rings"] = rings
    manifest.write_text(json.dumps({"generator": "test", "cells": [entry]}))
    code = checks.main([str(manifest)])
    output = capsys.readouterr().out
    print(output)
    return code, output


# Matched placements
@pytest.mark.parametrize("rows, count, dummies, centre", [
    (["ABBAABBA"], 8, 2, "(18.5 1)"),
    (["ABBA", "BAAB"], 8, 4, "(10.5 3)"),
    (["AB", "BA"], 4, 4, "(6.5 3)"),
])
def test_common_centroid_passes(tmp_path, capsys, rows, count, dummies, centre):
    draw(tmp_path / "pair.gds", [units(row) for row in rows])
    code, output = run(tmp_path, capsys, groups(count, count, dummies))
    assert code == 0
    assert f"pair: centroids of outp and outn at {centre} um agree within 0 nm, {count} and {count} devices, {dummies} dummies, symmetric" in output
    assert "check-layout: 1 cells, 0 rings, 2 groups, 0 failures" in output


@pytest.mark.parametrize("cells", [False, True])
def test_mirrored_units_pass(tmp_path, capsys, cells):
    draw(tmp_path / "pair.gds", [mirrored("ABBA")], cells=cells)

    # Confirm that the extractor puts the source of the right half on its outer side
    layout = kdb.Layout()
    layout.read(str(tmp_path / "pair.gds"))
    l2n, circuit = extract(layout, layout.cell("pair"), "nfet_01v8")
    centres = gate_centres(l2n, circuit)
    sources = {}
    for device in circuit.each_device():
        x, y = centres[device.id()]
        sources[x] = device.net_for_terminal(kdb.DeviceClassMOS4Transistor.TERMINAL_S).name
    print(f"sources by gate x: {sources}")
    assert sources == {1500: "tail", 7500: "tail", 13500: "outn", 19500: "outp"}

    code, output = run(tmp_path, capsys, groups(2, 2, None))
    assert code == 0
    assert "centroids of outp and outn at (10.5 1) um agree within 0 nm, 2 and 2 devices, 0 dummies, symmetric" in output


# Unmatched placements
@pytest.mark.parametrize("pattern, gap, outp, outn", [
    ("AABB", 8000, "(6.5 1)", "(14.5 1)"),
    ("ABAB", 4000, "(8.5 1)", "(12.5 1)"),
    ("BABA", 4000, "(12.5 1)", "(8.5 1)"),
])
def test_centroids_differ(tmp_path, capsys, pattern, gap, outp, outn):
    draw(tmp_path / "pair.gds", [units(pattern)])
    code, output = run(tmp_path, capsys, groups())
    assert code == 1
    assert f"FAIL pair: outp and outn centroids differ by {gap} nm in x and 0 nm in y (outp at {outp} um, outn at {outn} um)" in output


def test_asymmetric_group_fails(tmp_path, capsys):
    pattern = "ABBDAAB"
    positions = {net: [index for index, letter in enumerate(pattern) if letter == net] for net in "AB"}
    assert sum(positions["A"]) / 3 == sum(positions["B"]) / 3 == 3
    draw(tmp_path / "pair.gds", [units(pattern)])
    code, output = run(tmp_path, capsys, groups(6, 6, 4))
    assert code == 1
    assert "centroids differ" not in output
    assert "FAIL pair: group outp is not symmetric about the common centre at (16.5 1) um" in output
    assert "FAIL pair: group outn is not symmetric about the common centre at (16.5 1) um" in output


# Device counts and sizes
def test_empty_group_fails(tmp_path, capsys):
    draw(tmp_path / "pair.gds", [units("AAAA")])
    code, output = run(tmp_path, capsys, groups(8, 8))
    assert code == 1
    assert "FAIL pair: group outn has no device" in output
    assert "FAIL pair: group outn has 0 of 8 declared devices: a declared device is missing" in output


def test_missing_device_fails(tmp_path, capsys):
    draw(tmp_path / "pair.gds", [units("ABBDABBA")])
    code, output = run(tmp_path, capsys, groups(8, 8, 4))
    assert code == 1
    assert "FAIL pair: group outp has 6 of 8 declared devices: a declared device is missing" in output


def test_extra_device_fails(tmp_path, capsys):
    regions = units("ABBAABBA")
    regions[-1] = "outp"
    draw(tmp_path / "pair.gds", [regions])
    code, output = run(tmp_path, capsys, groups(8, 8, 1))
    assert code == 1
    assert "FAIL pair: group outp has 9 of 8 declared devices: a device is found twice or undeclared" in output
    assert "dummies" not in output


def test_dummy_count_fails(tmp_path, capsys):
    draw(tmp_path / "pair.gds", [units("ABBA")])
    code, output = run(tmp_path, capsys, groups(dummies=4))
    assert code == 1
    assert "FAIL pair: 2 dummies are found and 4 are declared" in output


@pytest.mark.parametrize("regions, cells, gate, count, dummies, place", [
    (units("ABBA"), False, 1, 4, 2, "(3.5 1)"),
    (mirrored("ABBA"), True, 9, 2, None, "(19.5 1)"),
])
def test_wrong_length_fails(tmp_path, capsys, regions, cells, gate, count, dummies, place):
    draw(tmp_path / "pair.gds", [regions], lengths={(0, gate): 1100}, cells=cells)
    code, output = run(tmp_path, capsys, groups(count, count, dummies))
    assert code == 1
    assert (f"FAIL pair: group outp has 1 of {count} devices off the declared W 2000 nm and L 1000 nm, "
            f"such as the device at {place} um with W 2000 nm and L 1100 nm") in output


def test_wrong_declared_length_fails(tmp_path, capsys):
    draw(tmp_path / "pair.gds", [units("ABBA")])
    code, output = run(tmp_path, capsys, groups(l=500))
    assert code == 1
    assert "FAIL pair: group outp has 4 of 4 devices off the declared W 2000 nm and L 500 nm" in output
    assert "FAIL pair: group outn has 4 of 4 devices off the declared W 2000 nm and L 500 nm" in output


# Devices that belong to no group or to two
def test_device_on_two_group_nets_fails(tmp_path, capsys):
    regions = units("ABBA")
    regions[3] = "outn"
    draw(tmp_path / "pair.gds", [regions])
    code, output = run(tmp_path, capsys, groups())
    assert code == 1
    assert "FAIL pair: device at (5.5 1) um touches two group nets (outn and outp)" in output


def test_device_on_no_group_net_fails(tmp_path, capsys):
    regions = units("ABBA")
    regions[-1] = "bias"
    draw(tmp_path / "pair.gds", [regions])
    code, output = run(tmp_path, capsys, groups(dummies=1))
    assert code == 1
    assert "FAIL pair: device at (19.5 1) um touches no group net and is not a dummy (tail and bias)" in output


def test_uncommon_tail_fails(tmp_path, capsys):
    draw(tmp_path / "pair.gds", [units("ABBA")])
    code, output = run(tmp_path, capsys, groups(common=()))
    assert code == 1
    assert output.count("touches no group net and is not a dummy (tail and tail)") == 2
    assert "FAIL pair: 0 dummies are found and 2 are declared" in output


# Broken inputs
def test_garbled_gds_fails(tmp_path, capsys):
    (tmp_path / "pair.gds").write_bytes(random.Random(2).randbytes(4096))
    code, output = run(tmp_path, capsys, groups())
    assert code == 1
    assert "FAIL pair: GDS" in output and "is unreadable" in output


def test_missing_gds_fails(tmp_path, capsys):
    code, output = run(tmp_path, capsys, groups())
    assert code == 1
    assert "pair.gds is missing" in output


@pytest.mark.parametrize("layer, text", [("nsdm", "layer nsdm (93/44) is missing"), ("poly", "layer poly (66/20) is missing")])
def test_missing_layer_fails(tmp_path, capsys, layer, text):
    draw(tmp_path / "pair.gds", [units("ABBA")], skip=[layer])
    code, output = run(tmp_path, capsys, groups())
    assert code == 1
    assert f"FAIL pair: {text}" in output


@pytest.mark.parametrize("ring, text", [(False, "layer psdm (94/20) is missing"), (True, "no pfet_01v8 device is found")])
def test_wrong_device_kind_fails(tmp_path, capsys, ring, text):
    draw(tmp_path / "pair.gds", [units("ABBA")], ring=ring)
    declared = groups()
    declared["device"] = "pfet_01v8"
    code, output = run(tmp_path, capsys, declared)
    assert code == 1
    assert f"FAIL pair: {text}" in output


def garble(declared, change):
    change(declared)
    return declared


@pytest.mark.parametrize("declared, text", [
    ([], "groups is not an object"),
    (garble(groups(), lambda g: g.update(device="xfet")), "groups device 'xfet' is not one of nfet_01v8, pfet_01v8, cap_mim_m3_1"),
    (garble(groups(), lambda g: g.update(nets=["outp", "outn"])), "groups nets is not an object"),
    (garble(groups(), lambda g: g["nets"].update(outn=16)), "group outn is not an object of count, w and l"),
    (garble(groups(), lambda g: g["nets"]["outn"].update(count=0)), "group outn count 0 is not a positive integer"),
    (garble(groups(), lambda g: g["nets"]["outp"].update(w=2.0)), "group outp w 2.0 is not a positive integer"),
    (garble(groups(), lambda g: g["nets"].pop("outn")), "groups declare 1 nets, and a match needs two or more"),
    (garble(groups(), lambda g: g.update(common="tail")), "groups common is not a list of net names"),
    (garble(groups(), lambda g: g.update(common=["tail", "outn"])), "groups net outn is both a group net and a common net"),
    (garble(groups(), lambda g: g["dummies"].update(count=-1)), "dummies count -1 is not a non-negative integer"),
])
def test_garbled_declaration_fails(tmp_path, capsys, declared, text):
    draw(tmp_path / "pair.gds", [units("ABBA")])
    code, output = run(tmp_path, capsys, declared)
    assert code == 1
    assert f"FAIL pair: {text}" in output


def test_upper_metal_labels_pass(tmp_path, capsys):
    draw(tmp_path / "pair.gds", [units("ABBA")])

    # Add labelled met3 and met4 routes beside the row
    library = gdstk.read_gds(tmp_path / "pair.gds")
    cell = library.cells[0]
    for layer, net, y in (("met3", "outp", -3), ("met4", "outn", -4)):
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((0, y), (10, y + 0.5), layer=number, datatype=datatype))
        number, texttype = LABELS[layer]
        cell.add(gdstk.Label(net, (1, y + 0.25), layer=number, texttype=texttype))
    library.write_gds(tmp_path / "pair.gds")

    code, output = run(tmp_path, capsys, groups())
    assert code == 0
    assert "pair: centroids of outp and outn at (10.5 1) um agree within 0 nm, 4 and 4 devices, 2 dummies, symmetric" in output


# Runner
def test_rings_and_groups_both_counted(tmp_path, capsys):
    draw(tmp_path / "pair.gds", [units("ABBA")], ring=True)
    rings = [{"kind": "ptap", "net": "body", "box": RING_BOX, "gates": 10}]
    code, output = run(tmp_path, capsys, groups(), rings)
    assert code == 0
    assert "pair: ring body ptap at (-2 -2 23 4) um closed, holds 10 of 10 gates" in output
    assert "pair: centroids of outp and outn at (10.5 1) um agree" in output
    assert "check-layout: 1 cells, 1 rings, 2 groups, 0 failures" in output


def test_entry_without_checks_fails(tmp_path, capsys):
    draw(tmp_path / "pair.gds", [units("ABBA")])
    code, output = run(tmp_path, capsys, None)
    assert code == 1
    assert "FAIL pair: declares no ring and no centroid groups" in output
    assert "check-layout: 1 cells, 0 rings, 0 groups, 1 failures" in output


# MIM units in nm, one a site
CAP = 2000
ENCLOSURE = 140
CAP_PITCH = 4000

# Top and bottom plate nets of each unit letter, with D for a dummy and C for an undeclared unit
PLATES = {"A": ("top_a", "bot_a"), "B": ("top_b", "bot_b"), "C": ("top_c", "bot_c"), "D": ("dum", "dum")}


def ringed(rows):
    """The rows inside a ring of dummy units."""
    edge = "D" * (len(rows[0]) + 2)
    return [edge] + [f"D{row}D" for row in rows] + [edge]


def draw_mim(path, rows, sizes=None, swap=(), short=(), notch=(), skip=()):
    """Rows of MIM units, one letter a site and a dot for an empty site, row 0 at the bottom.

    Sites are (row, column) pairs. sizes gives a site its capm width and height in nm, swap exchanges
    its plate labels, short lands a via3 on both capm and the met3 tab, and notch makes its capm an L."""
    top = gdstk.Cell("mim")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    sizes = sizes or {}

    def rect(layer, x0, y0, x1, y1):
        if layer not in skip:
            number, datatype = LAYERS[layer]
            top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))

    def label(layer, net, x, y):
        number, texttype = LABELS[layer]
        top.add(gdstk.Label(net, (x / 1000, y / 1000), layer=number, texttype=texttype))

    for row, letters in enumerate(rows):
        for column, letter in enumerate(letters):
            if letter == ".":
                continue
            site = (row, column)
            x, y = column * CAP_PITCH, row * CAP_PITCH
            width, height = sizes.get(site, (CAP, CAP))
            top_net, bottom_net = PLATES[letter][::-1] if site in swap else PLATES[letter]

            # Draw the plates and the bottom plate tab
            rect("capm", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
            if site in notch:
                rect("capm", x + width / 2, y - height / 2, x + width / 2 + 100, y)
            edge = y - height / 2 - ENCLOSURE
            rect("met3", x - width / 2 - ENCLOSURE, edge, x + width / 2 + ENCLOSURE, y + height / 2 + ENCLOSURE)
            rect("met3", x - 300, edge - 600, x + 300, edge)
            label("met3", bottom_net, x, edge - 300)

            # Contact the top plate
            rect("via3", x - 100, y - 100, x + 100, y + 100)
            rect("met4", x - 300, y - 300, x + 300, y + 300)
            label("met4", top_net, x, y)

            # Run a via3 from capm across the enclosure onto the tab
            if site in short:
                rect("via3", x - 100, edge - 300, x + 100, y - height / 2 + 100)
                rect("met4", x - 300, edge - 400, x + 300, y)

    library.write_gds(path)
    return path


def mim_groups(rows):
    """A declaration with the count of each letter in the rows."""
    text = "".join(rows)
    nets = {letter.lower(): {"count": text.count(letter), "w": CAP, "l": CAP, "plates": list(PLATES[letter])}
            for letter in "AB" if letter in text}
    declared = {"device": "cap_mim_m3_1", "nets": nets}
    if "D" in text:
        declared["dummies"] = {"count": text.count("D"), "w": CAP, "l": CAP, "plates": list(PLATES["D"])}
    return declared


def run_mim(tmp_path, capsys, rows, declared=None, **faults):
    draw_mim(tmp_path / "mim.gds", rows, **faults)
    return run(tmp_path, capsys, mim_groups(rows) if declared is None else declared, cell="mim")


ABBA = ringed(["ABBA", "BAAB"])


# Matched MIM arrays
@pytest.mark.parametrize("rows, counts, dummies, centre", [
    (ABBA, "4 and 4", 16, "(10 6)"),
    (ringed(["ABAB", "BABA"]), "4 and 4", 16, "(10 6)"),
    (ringed(["BAB", "BAB"]), "2 and 4", 14, "(8 6)"),
    (ringed(["BBAB", "BABB"]), "2 and 6", 16, "(10 6)"),
])
def test_mim_array_passes(tmp_path, capsys, rows, counts, dummies, centre):
    code, output = run_mim(tmp_path, capsys, rows)
    assert code == 0
    assert f"mim: centroids of a and b at {centre} um agree within 0 nm, {counts} capacitors, {dummies} dummies, symmetric" in output
    assert "check-layout: 1 cells, 0 rings, 2 groups, 0 failures" in output


def test_mim_plates_extract_apart(tmp_path):
    draw_mim(tmp_path / "mim.gds", ["AB"])
    layout = kdb.Layout()
    layout.read(str(tmp_path / "mim.gds"))
    _, circuit = extract(layout, layout.cell("mim"), "cap_mim_m3_1")
    terminals = (kdb.DeviceClassCapacitor.TERMINAL_A, kdb.DeviceClassCapacitor.TERMINAL_B)
    plates = sorted(tuple(device.net_for_terminal(terminal).name for terminal in terminals) for device in circuit.each_device())
    print(f"plates of each unit: {plates}")
    assert plates == [("top_a", "bot_a"), ("top_b", "bot_b")]


def test_single_mim_passes(tmp_path, capsys):
    code, output = run_mim(tmp_path, capsys, ringed(["A"]))
    assert code == 0
    assert "mim: group a centred at (4 4) um, 1 capacitor, 8 dummies, symmetric" in output
    assert "check-layout: 1 cells, 0 rings, 1 groups, 0 failures" in output


# Unmatched MIM arrays
def test_mim_centroids_differ(tmp_path, capsys):
    code, output = run_mim(tmp_path, capsys, ["AABB"])
    assert code == 1
    assert "FAIL mim: a and b centroids differ by 8000 nm in x and 0 nm in y (a at (2 0) um, b at (10 0) um)" in output


def test_asymmetric_mim_group_fails(tmp_path, capsys):
    code, output = run_mim(tmp_path, capsys, ["ABBDAAB"])
    assert code == 1
    assert "centroids differ" not in output
    assert "FAIL mim: group a is not symmetric about the common centre at (12 0) um" in output
    assert "FAIL mim: group b is not symmetric about the common centre at (12 0) um" in output


# Faulty MIM units
def test_missing_mim_fails(tmp_path, capsys):
    draw_mim(tmp_path / "mim.gds", ringed(["ABBA", "BA.B"]))
    code, output = run(tmp_path, capsys, mim_groups(ABBA), cell="mim")
    assert code == 1
    assert "FAIL mim: group a has 3 of 4 declared capacitors: a declared capacitor is missing" in output


def test_swapped_plates_fail(tmp_path, capsys):
    code, output = run_mim(tmp_path, capsys, ABBA, swap=[(1, 1)])
    assert code == 1
    assert "FAIL mim: capacitor at (4 4) um has the plates of group a swapped (top on bot_a, bottom on top_a)" in output


def test_undeclared_plates_fail(tmp_path, capsys):
    rows = ringed(["ABBA", "BAAB"])
    rows[0] = "DDCDDD"
    code, output = run_mim(tmp_path, capsys, rows, declared=mim_groups(ABBA))
    assert code == 1
    assert "FAIL mim: capacitor at (8 0) um has plates of no group (top on top_c, bottom on bot_c)" in output
    assert "FAIL mim: 15 dummies are found and 16 are declared" in output


def test_wrong_mim_size_fails(tmp_path, capsys):
    code, output = run_mim(tmp_path, capsys, ABBA, sizes={(1, 1): (2200, 2000)})
    assert code == 1
    assert ("FAIL mim: group a has 1 of 4 capacitors off the declared W 2000 nm and L 2000 nm, "
            "such as the capacitor at (4 4) um with W 2200 nm and L 2000 nm") in output


def test_notched_capm_fails(tmp_path, capsys):
    code, output = run_mim(tmp_path, capsys, ABBA, notch=[(2, 4)])
    assert code == 1
    assert "FAIL mim: capacitor at (16.05 8) um has a capm shape that is not a rectangle" in output
    assert "FAIL mim: group b has 3 of 4 declared capacitors: a declared capacitor is missing" in output


def test_shorted_plates_fail(tmp_path, capsys):
    code, output = run_mim(tmp_path, capsys, ABBA, short=[(1, 1)])
    assert code == 1
    assert "FAIL mim: capacitor at (4 4) um touches one net only (bot_a,top_a): its plates are shorted" in output
    assert "FAIL mim: group a has 3 of 4 declared capacitors: a declared capacitor is missing" in output


# Broken MIM inputs
@pytest.mark.parametrize("layer, text", [
    ("capm", "layer capm (89/44) is missing"),
    ("met3", "layer met3 (70/20) is missing"),
    ("via3", "layer via3 (70/44) is missing"),
    ("met4", "layer met4 (71/20) is missing"),
])
def test_missing_mim_layer_fails(tmp_path, capsys, layer, text):
    code, output = run_mim(tmp_path, capsys, ABBA, skip=[layer])
    assert code == 1
    assert f"FAIL mim: {text}" in output


def test_no_mim_device_fails(tmp_path, capsys):
    draw_mim(tmp_path / "mim.gds", ["AB"])

    # Move every capm plate off its met3 plate
    library = gdstk.read_gds(tmp_path / "mim.gds")
    number, datatype = LAYERS["capm"]
    for polygon in library.cells[0].polygons:
        if (polygon.layer, polygon.datatype) == (number, datatype):
            polygon.translate(0, 20)
    library.write_gds(tmp_path / "mim.gds")

    code, output = run(tmp_path, capsys, mim_groups(["AB"]), cell="mim")
    assert code == 1
    assert "FAIL mim: no cap_mim_m3_1 device is found" in output


@pytest.mark.parametrize("change, text", [
    (lambda g: g.update(nets={}), "groups declare no nets, and a cap_mim_m3_1 array needs one or more"),
    (lambda g: g.update(common=["dum"]), "groups common is not used for cap_mim_m3_1"),
    (lambda g: g["nets"]["a"].pop("plates"), "group a plates None is not a list of a top and a bottom net name"),
    (lambda g: g["nets"]["b"].update(plates=["top_b"]), "group b plates ['top_b'] is not a list of a top and a bottom net name"),
    (lambda g: g["nets"]["a"].update(plates=["top_a", "top_a"]), "group a plates name top_a for both top and bottom"),
    (lambda g: g["nets"]["a"].update(plates=["top_b", "bot_b"]), "group a and group b declare the same plates (top_b over bot_b)"),
    (lambda g: g["dummies"].update(plates=["top_b", "bot_b"]), "group b and dummies declare the same plates (top_b over bot_b)"),
    (lambda g: g["dummies"].pop("plates"), "dummies plates None is not a list of a top and a bottom net name"),
    (lambda g: g["nets"]["a"].update(l=0), "group a l 0 is not a positive integer"),
])
def test_garbled_mim_declaration_fails(tmp_path, capsys, change, text):
    code, output = run_mim(tmp_path, capsys, ABBA, declared=garble(mim_groups(ABBA), change))
    assert code == 1
    assert f"FAIL mim: {text}" in output
