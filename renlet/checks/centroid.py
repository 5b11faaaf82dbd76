# Common-centroid placement check

from __future__ import annotations

from itertools import combinations
from pathlib import Path

import klayout.db as kdb

from ..kit import LABELS, LAYERS
from . import CheckError, Finding
from .ring import _is_count, format_box, layer_region, read_top

# Source and drain implant of each device
IMPLANTS = {"nfet_01v8": "nsdm", "pfet_01v8": "psdm"}

# Contact and metal stack, bottom up
STACK = ("licon1", "li1", "mcon", "met1", "via", "met2")

# Tolerances in nm
SIZE_TOLERANCE = 1
PLACE_TOLERANCE = 5

SIZE_KEYS = ("count", "w", "l")


def parse_size(where: str, value, least: int) -> dict:
    if not isinstance(value, dict):
        raise CheckError(f"{where} is not an object of count, w and l")
    for key in SIZE_KEYS:
        field = value.get(key)
        bound = least if key == "count" else 1
        if not _is_count(field) or field < bound:
            kind = "a positive" if bound else "a non-negative"
            raise CheckError(f"{where} {key} {field!r} is not {kind} integer")
    return {key: value[key] for key in SIZE_KEYS}


def parse_groups(groups) -> dict:
    """A declared set of matched groups, checked field by field."""
    if not isinstance(groups, dict):
        raise CheckError("groups is not an object")
    device = groups.get("device")
    if device not in IMPLANTS:
        raise CheckError(f"groups device {device!r} is not one of {', '.join(IMPLANTS)}")

    # Check the group nets and their sizes
    nets = groups.get("nets")
    if not isinstance(nets, dict):
        raise CheckError("groups nets is not an object")
    sizes = {net: parse_size(f"group {net}", value, 1) for net, value in nets.items()}
    if len(sizes) < 2:
        raise CheckError(f"groups declare {len(sizes)} nets, and a match needs two or more")

    # Check the common nets and the dummies
    common = groups.get("common", [])
    if not (isinstance(common, list) and all(isinstance(net, str) and net for net in common)):
        raise CheckError("groups common is not a list of net names")
    for net in common:
        if net in sizes:
            raise CheckError(f"groups net {net} is both a group net and a common net")
    dummies = groups.get("dummies")
    dummies = {"count": 0, "w": None, "l": None} if dummies is None else parse_size("dummies", dummies, 0)
    return {"device": device, "nets": sizes, "common": set(common), "dummies": dummies}


def extract(layout: kdb.Layout, top: kdb.Cell, device: str) -> tuple[kdb.LayoutToNetlist, kdb.Circuit]:
    """Extract the cell flat, one device for each gate finger."""
    needed = ("diff", "poly", IMPLANTS[device])
    layers = {name: layer_region(layout, top, name, name in needed) for name in (*needed, "tap", *STACK)}

    # Extract from flat copies of the layers, so that devices placed in subcells land in the top circuit
    l2n = kdb.LayoutToNetlist(top.name, layout.dbu)
    for name, region in layers.items():
        l2n.register(region, name)

    # Derive the gate and source/drain layers
    diffusion = layers["diff"] & layers[IMPLANTS[device]]
    gate = diffusion & layers["poly"]
    source_drain = diffusion - gate
    bulk = kdb.Region()
    for name, region in (("gate", gate), ("source_drain", source_drain), ("bulk", bulk)):
        l2n.register(region, name)

    # Extract the devices without combining fingers
    extractor = kdb.DeviceExtractorMOS4Transistor(device)
    l2n.extract_devices(extractor, {"SD": source_drain, "G": gate, "P": layers["poly"], "W": bulk})

    # Connect the stack and name nets by their labels
    for region in [bulk, source_drain, layers["poly"], layers["tap"]] + [layers[name] for name in STACK]:
        l2n.connect(region)
    for region in (source_drain, layers["poly"], layers["tap"]):
        l2n.connect(region, layers["licon1"])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])
    for name, (number, datatype) in LABELS.items():
        index = layout.find_layer(number, datatype)
        if index is not None:
            labels = kdb.Texts(top.begin_shapes_rec(index))
            l2n.register(labels, f"{name}_label")
            l2n.connect(layers[name], labels)

    l2n.extract_netlist()
    return l2n, l2n.netlist().circuit_by_name(top.name)


def gate_centres(l2n: kdb.LayoutToNetlist, circuit: kdb.Circuit) -> dict[int, tuple[float, float]]:
    """Centre of each device's gate shape in nm, by device id."""
    scale = l2n.internal_layout().dbu * 1000
    gate = kdb.DeviceClassMOS4Transistor.TERMINAL_G
    centres = {}
    for net in circuit.each_net():
        for terminal in net.each_terminal():
            if terminal.terminal_id() != gate:
                continue
            shape = kdb.Region()
            for region in l2n.shapes_of_terminal(terminal).values():
                shape += region
            box = shape.bbox()
            centres[terminal.device().id()] = ((box.left + box.right) * scale / 2, (box.bottom + box.top) * scale / 2)
    return centres


def net_names(device: kdb.Device, terminal: int) -> set[str]:
    net = device.net_for_terminal(terminal)
    if net is None:
        return set()

    # A net with several labels carries them joined by commas
    return set(net.name.split(",")) if net.name else {net.expanded_name()}


def format_point(point: tuple[float, float]) -> str:
    return format_box([round(value) for value in point])


def centroid(devices: list[dict]) -> tuple[float, float]:
    total = sum(device["area"] for device in devices)
    return tuple(sum(device["area"] * device["at"][axis] for device in devices) / total for axis in (0, 1))


def symmetric(points: list[tuple[float, float]], centre: tuple[float, float]) -> bool:
    """Whether the points map onto themselves under a mirror or the point reflection through the centre."""
    cx, cy = centre
    reflections = [lambda x, y: (2 * cx - x, y), lambda x, y: (x, 2 * cy - y), lambda x, y: (2 * cx - x, 2 * cy - y)]
    for reflect in reflections:
        images = [reflect(*point) for point in points]

        # Skip a mirror that moves no point, as the horizontal one does for a single row
        if all(_near(image, point) for image, point in zip(images, points)):
            continue
        unused = list(points)
        for image in images:
            match = next((point for point in unused if _near(image, point)), None)
            if match is None:
                break
            unused.remove(match)
        else:
            return True
    return False


def _near(first: tuple[float, float], second: tuple[float, float]) -> bool:
    return abs(first[0] - second[0]) <= PLACE_TOLERANCE and abs(first[1] - second[1]) <= PLACE_TOLERANCE


def _size_fails(devices: list[dict], size: dict) -> list[dict]:
    return [device for device in devices
            if abs(device["w"] - size["w"]) > SIZE_TOLERANCE or abs(device["l"] - size["l"]) > SIZE_TOLERANCE]


def _join(names: list[str]) -> str:
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def check_placement(layout: kdb.Layout, top: kdb.Cell, groups: dict) -> list[Finding]:
    name = top.name
    l2n, circuit = extract(layout, top, groups["device"])
    centres = gate_centres(l2n, circuit)
    sizes, common = groups["nets"], groups["common"]
    source, drain = kdb.DeviceClassMOS4Transistor.TERMINAL_S, kdb.DeviceClassMOS4Transistor.TERMINAL_D

    devices = list(circuit.each_device())
    if not devices:
        raise CheckError(f"no {groups['device']} device is found")

    # Sort each device into its group by the nets on its source or drain
    members = {net: [] for net in sizes}
    dummies, failures = [], []
    for device in devices:
        record = {
            "at": centres[device.id()],
            "w": device.parameter("W") * 1000,
            "l": device.parameter("L") * 1000,
        }
        record["area"] = record["w"] * record["l"]
        where = f"device at {format_point(record['at'])}"
        ends = [net_names(device, source), net_names(device, drain)]
        hits = sorted((ends[0] | ends[1]) & sizes.keys())
        if len(hits) == 1:
            members[hits[0]].append(record)
        elif hits:
            failures.append(Finding(name, f"{where} touches two group nets ({_join(hits)})", True))
        elif all(names and names <= common for names in ends):
            dummies.append(record)
        else:
            nets = " and ".join(",".join(sorted(names)) or "no net" for names in ends)
            failures.append(Finding(name, f"{where} touches no group net and is not a dummy ({nets})", True))

    # Compare device counts and sizes with the declaration
    for net, size in sizes.items():
        held = len(members[net])
        if held < size["count"]:
            failures.append(Finding(name, f"group {net} has {held} of {size['count']} declared devices: a declared device is missing", True))
        elif held > size["count"]:
            failures.append(Finding(name, f"group {net} has {held} of {size['count']} declared devices: a device is found twice or undeclared", True))
    declared = groups["dummies"]
    if len(dummies) != declared["count"]:
        failures.append(Finding(name, f"{len(dummies)} dummies are found and {declared['count']} are declared", True))
    checked = [(f"group {net}", members[net], size) for net, size in sizes.items()]
    if declared["count"]:
        checked.append(("dummies", dummies, declared))
    for label, devices, size in checked:
        wrong = _size_fails(devices, size)
        if wrong:
            first = wrong[0]
            failures.append(Finding(name, f"{label} has {len(wrong)} of {len(devices)} devices off the declared W {size['w']} nm and L {size['l']} nm, "
                                          f"such as the device at {format_point(first['at'])} with W {first['w']:g} nm and L {first['l']:g} nm", True))

    # Refuse empty groups, then compare the others' centroids
    filled = [net for net in sizes if members[net]]
    for net in sizes:
        if not members[net]:
            failures.append(Finding(name, f"group {net} has no device", True))
    if len(filled) < 2:
        return failures
    centroids = {net: centroid(members[net]) for net in filled}
    largest = 0.0
    for first, second in combinations(filled, 2):
        dx, dy = (abs(centroids[first][axis] - centroids[second][axis]) for axis in (0, 1))
        largest = max(largest, dx, dy)
        if max(dx, dy) > PLACE_TOLERANCE:
            failures.append(Finding(name, f"{first} and {second} centroids differ by {dx:.0f} nm in x and {dy:.0f} nm in y "
                                          f"({first} at {format_point(centroids[first])}, {second} at {format_point(centroids[second])})", True))
    if failures:
        return failures

    # Mirror each group's pattern about the common centre
    centre = centroid([device for net in filled for device in members[net]])
    for net in filled:
        if not symmetric([device["at"] for device in members[net]], centre):
            failures.append(Finding(name, f"group {net} is not symmetric about the common centre at {format_point(centre)}", True))
    if failures:
        return failures

    counts = _join([str(len(members[net])) for net in filled])
    text = (f"centroids of {_join(filled)} at {format_point(centre)} agree within {largest:.0f} nm, "
            f"{counts} devices, {len(dummies)} dummies, symmetric")
    return [Finding(name, text)]


def check_groups(entry: dict, folder: Path) -> tuple[int, list[Finding]]:
    """Check the matched groups that a manifest cell entry declares."""
    name = entry["cell"]
    declared = entry["groups"]
    count = len(declared["nets"]) if isinstance(declared, dict) and isinstance(declared.get("nets"), dict) else 0
    try:
        groups = parse_groups(declared)
        layout, top = read_top(folder / entry["gds"], name)
        return count, check_placement(layout, top, groups)
    except CheckError as error:
        return count, [Finding(name, str(error), True)]
