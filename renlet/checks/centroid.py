# Common-centroid placement check

from __future__ import annotations

from itertools import combinations
from pathlib import Path

import klayout.db as kdb

from ..kit import LABELS, LAYERS
from . import CheckError, Finding
from .ring import _is_count, format_box, layer_region, read_top

# Source and drain implant of each transistor
IMPLANTS = {"nfet_01v8": "nsdm", "pfet_01v8": "psdm"}

# Capacitors, and every device a group can name
CAPACITORS = ("cap_mim_m3_1",)
DEVICES = (*IMPLANTS, *CAPACITORS)

# Contact and metal stack up to met3, bottom up
STACK = ("licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3")

# Layers of a MIM unit and its top plate contact
MIM_LAYERS = ("capm", "met3", "via3", "met4")

# Any positive area capacitance in F/um2 will do, because units are sized from capm
AREA_CAPACITANCE = 2e-15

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


def parse_plates(where: str, value: dict) -> tuple[str, str]:
    plates = value.get("plates")
    if not (isinstance(plates, list) and len(plates) == 2 and all(isinstance(net, str) and net for net in plates)):
        raise CheckError(f"{where} plates {plates!r} is not a list of a top and a bottom net name")
    return tuple(plates)


def parse_groups(groups) -> dict:
    """A declared set of matched groups, checked field by field."""
    if not isinstance(groups, dict):
        raise CheckError("groups is not an object")
    device = groups.get("device")
    if device not in DEVICES:
        raise CheckError(f"groups device {device!r} is not one of {', '.join(DEVICES)}")
    if device in CAPACITORS:
        return parse_capacitor_groups(groups, device)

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


def parse_capacitor_groups(groups: dict, device: str) -> dict:
    """Groups of MIM units, each named by its top and bottom plate nets."""
    nets = groups.get("nets")
    if not isinstance(nets, dict):
        raise CheckError("groups nets is not an object")
    if not nets:
        raise CheckError(f"groups declare no nets, and a {device} array needs one or more")
    if "common" in groups:
        raise CheckError(f"groups common is not used for {device}")

    # Check sizes and plates of each group and of the dummies
    sizes = {}
    for net, value in nets.items():
        sizes[net] = parse_size(f"group {net}", value, 1)
        sizes[net]["plates"] = parse_plates(f"group {net}", value)
    dummies = groups.get("dummies")
    if dummies is None:
        dummies = {"count": 0, "w": None, "l": None, "plates": None}
    else:
        dummies = {**parse_size("dummies", dummies, 0), "plates": parse_plates("dummies", dummies)}

    # Refuse plates that would leave a unit's group in doubt
    owners = {}
    declared = [(f"group {net}", size["plates"]) for net, size in sizes.items()]
    if dummies["plates"]:
        declared.append(("dummies", dummies["plates"]))
    for label, plates in declared:
        if label != "dummies" and plates[0] == plates[1]:
            raise CheckError(f"{label} plates name {plates[0]} for both top and bottom")
        if plates in owners:
            raise CheckError(f"{owners[plates]} and {label} declare the same plates ({plates[0]} over {plates[1]})")
        owners[plates] = label
    return {"device": device, "nets": sizes, "common": set(), "dummies": dummies}


def extract(layout: kdb.Layout, top: kdb.Cell, device: str) -> tuple[kdb.LayoutToNetlist, kdb.Circuit]:
    """Extract the cell flat, one device for each gate finger or MIM unit."""
    transistor = device in IMPLANTS
    needed = ("diff", "poly", IMPLANTS[device]) if transistor else MIM_LAYERS
    names = dict.fromkeys((*needed, *(("tap",) if transistor else ()), *STACK, *MIM_LAYERS))
    layers = {name: layer_region(layout, top, name, name in needed) for name in names}

    # Extract from flat copies of the layers, so that devices placed in subcells land in the top circuit
    l2n = kdb.LayoutToNetlist(top.name, layout.dbu)
    for name, region in layers.items():
        l2n.register(region, name)
    if transistor:
        extract_transistors(l2n, layers, device)
    else:
        extract_capacitors(l2n, layers, device)

    # Split via3 by the plate it lands on, so that every unit keeps its two plates apart
    top_via = layers["via3"] & layers["capm"]
    bottom_via = layers["via3"] - layers["capm"]
    l2n.register(top_via, "via3_capm")
    l2n.register(bottom_via, "via3_met3")

    # Connect the stack and name nets by their labels
    capm, met3, met4 = layers["capm"], layers["met3"], layers["met4"]
    for region in [layers[name] for name in STACK] + [top_via, bottom_via, capm, met4]:
        l2n.connect(region)
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])
    for lower, upper in ((capm, top_via), (top_via, met4), (met3, bottom_via), (bottom_via, met4)):
        l2n.connect(lower, upper)
    for name, (number, datatype) in LABELS.items():
        index = layout.find_layer(number, datatype)
        if index is not None and name in layers:
            labels = kdb.Texts(top.begin_shapes_rec(index))
            l2n.register(labels, f"{name}_label")
            l2n.connect(layers[name], labels)

    l2n.extract_netlist()
    return l2n, l2n.netlist().circuit_by_name(top.name)


def extract_transistors(l2n: kdb.LayoutToNetlist, layers: dict[str, kdb.Region], device: str) -> None:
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

    # Contact diffusion, poly and tap through licon1
    for region in (bulk, source_drain, layers["poly"], layers["tap"]):
        l2n.connect(region)
    for region in (source_drain, layers["poly"], layers["tap"]):
        l2n.connect(region, layers["licon1"])


def extract_capacitors(l2n: kdb.LayoutToNetlist, layers: dict[str, kdb.Region], device: str) -> None:
    # Extract one device for each capm plate over met3
    extractor = kdb.DeviceExtractorCapacitor(device, AREA_CAPACITANCE)
    l2n.extract_devices(extractor, {"P1": layers["capm"], "P2": layers["met3"]})


def terminal_shapes(l2n: kdb.LayoutToNetlist, circuit: kdb.Circuit, terminal_id: int) -> dict[int, kdb.Region]:
    """Shapes of one terminal of each device, by device id."""
    shapes = {}
    for net in circuit.each_net():
        for terminal in net.each_terminal():
            if terminal.terminal_id() != terminal_id:
                continue
            shape = shapes.setdefault(terminal.device().id(), kdb.Region())
            for region in l2n.shapes_of_terminal(terminal).values():
                shape += region
    return shapes


def box_centre(box: kdb.Box, scale: float) -> tuple[float, float]:
    return ((box.left + box.right) * scale / 2, (box.bottom + box.top) * scale / 2)


def gate_centres(l2n: kdb.LayoutToNetlist, circuit: kdb.Circuit) -> dict[int, tuple[float, float]]:
    """Centre of each device's gate shape in nm, by device id."""
    scale = l2n.internal_layout().dbu * 1000
    shapes = terminal_shapes(l2n, circuit, kdb.DeviceClassMOS4Transistor.TERMINAL_G)
    return {device: box_centre(shape.bbox(), scale) for device, shape in shapes.items()}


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
    # Accept a group that sits on the centre, such as a single capacitor
    if all(_near(point, centre) for point in points):
        return True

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


def sort_transistors(l2n: kdb.LayoutToNetlist, circuit: kdb.Circuit, top: kdb.Cell, groups: dict) -> tuple[dict, list, list]:
    """Sort each transistor into its group by the nets on its source or drain."""
    name = top.name
    centres = gate_centres(l2n, circuit)
    sizes, common = groups["nets"], groups["common"]
    source, drain = kdb.DeviceClassMOS4Transistor.TERMINAL_S, kdb.DeviceClassMOS4Transistor.TERMINAL_D
    members = {net: [] for net in sizes}
    dummies, failures = [], []
    for device in circuit.each_device():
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
    return members, dummies, failures


def sort_capacitors(l2n: kdb.LayoutToNetlist, circuit: kdb.Circuit, top: kdb.Cell, groups: dict) -> tuple[dict, list, list]:
    """Sort each MIM unit into its group by its top and bottom plate nets, and size it from its capm shape."""
    name = top.name
    scale = l2n.internal_layout().dbu * 1000
    capm = layer_region(top.layout(), top, "capm").merged()
    plates = terminal_shapes(l2n, circuit, kdb.DeviceClassCapacitor.TERMINAL_A)
    owners = {size["plates"]: net for net, size in groups["nets"].items()}
    members = {net: [] for net in groups["nets"]}
    dummies, failures = [], []
    for device in circuit.each_device():
        outline = capm.overlapping(plates[device.id()])
        box = outline.bbox()
        record = {"at": box_centre(box, scale), "w": box.width() * scale, "l": box.height() * scale}
        record["area"] = record["w"] * record["l"]
        where = f"capacitor at {format_point(record['at'])}"
        if outline.count() != 1 or not next(iter(outline.each())).is_box():
            failures.append(Finding(name, f"{where} has a capm shape that is not a rectangle", True))
            continue

        # Name the plates top first, as the declaration does
        terminals = (kdb.DeviceClassCapacitor.TERMINAL_A, kdb.DeviceClassCapacitor.TERMINAL_B)
        nets = [device.net_for_terminal(terminal) for terminal in terminals]
        shorted = None not in nets and nets[0].cluster_id == nets[1].cluster_id
        found = tuple(",".join(sorted(net_names(device, terminal))) or "no net" for terminal in terminals)
        if found == groups["dummies"]["plates"]:
            dummies.append(record)
        elif shorted:
            failures.append(Finding(name, f"{where} touches one net only ({found[0]}): its plates are shorted", True))
        elif found in owners:
            members[owners[found]].append(record)
        elif found[::-1] in owners:
            failures.append(Finding(name, f"{where} has the plates of group {owners[found[::-1]]} swapped "
                                          f"(top on {found[0]}, bottom on {found[1]})", True))
        else:
            failures.append(Finding(name, f"{where} has plates of no group (top on {found[0]}, bottom on {found[1]})", True))
    return members, dummies, failures


def check_placement(layout: kdb.Layout, top: kdb.Cell, groups: dict) -> list[Finding]:
    name = top.name
    l2n, circuit = extract(layout, top, groups["device"])
    sizes = groups["nets"]
    noun = "capacitor" if groups["device"] in CAPACITORS else "device"

    if not list(circuit.each_device()):
        raise CheckError(f"no {groups['device']} device is found")
    sort = sort_capacitors if groups["device"] in CAPACITORS else sort_transistors
    members, dummies, failures = sort(l2n, circuit, top, groups)

    # Compare device counts and sizes with the declaration
    for net, size in sizes.items():
        held = len(members[net])
        if held < size["count"]:
            failures.append(Finding(name, f"group {net} has {held} of {size['count']} declared {noun}s: a declared {noun} is missing", True))
        elif held > size["count"]:
            failures.append(Finding(name, f"group {net} has {held} of {size['count']} declared {noun}s: a {noun} is found twice or undeclared", True))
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
            failures.append(Finding(name, f"{label} has {len(wrong)} of {len(devices)} {noun}s off the declared W {size['w']} nm and L {size['l']} nm, "
                                          f"such as the {noun} at {format_point(first['at'])} with W {first['w']:g} nm and L {first['l']:g} nm", True))

    # Refuse empty groups, then compare the others' centroids
    filled = [net for net in sizes if members[net]]
    for net in sizes:
        if not members[net]:
            failures.append(Finding(name, f"group {net} has no {noun}", True))
    if not filled:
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

    # Report a single MIM group by its own centre
    if len(filled) == 1:
        count = len(members[filled[0]])
        text = f"group {filled[0]} centred at {format_point(centre)}, {count} {noun}{'s' if count > 1 else ''}, {len(dummies)} dummies, symmetric"
        return [Finding(name, text)]
    counts = _join([str(len(members[net])) for net in filled])
    text = (f"centroids of {_join(filled)} at {format_point(centre)} agree within {largest:.0f} nm, "
            f"{counts} {noun}s, {len(dummies)} dummies, symmetric")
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
