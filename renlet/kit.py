# Kit, devices and layer map

from __future__ import annotations

from dataclasses import dataclass

KITS = ("sky130",)


class KitError(ValueError):
    """A kit or device that this library does not know."""


def check_kit(name: str) -> str:
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; known kits: {', '.join(KITS)}")
    return name


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: str
    min_w_nm: int
    min_l_nm: int
    max_w_nm: int
    max_l_nm: int


# The last bins of nshort_model and pshort_model in the kit's continuous models
# end at W = 1010 um and L = 20.2 um, and ngspice finds no model one grid step past either.
DEVICES = {
    "nfet_01v8": Device("nfet_01v8", "sky130_fd_pr__nfet_01v8", "n", 420, 150, 1_010_000, 20_200),
    "pfet_01v8": Device("pfet_01v8", "sky130_fd_pr__pfet_01v8", "p", 420, 150, 1_010_000, 20_200),
}


def device(name: str) -> Device:
    try:
        return DEVICES[name]
    except KeyError:
        raise KitError(f"unknown device {name!r}; known devices: {', '.join(DEVICES)}") from None


# GDS layer and datatype of each drawn layer
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "capm": (89, 44),
    "met4": (71, 20),
    "boundary": (235, 4),
}

# Label and pin purposes of the routing layers
LABELS = {
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}
PINS = {
    "li1": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
}

# Names of the routing layers in the kit's technology LEF
LEF_LAYERS = {"li1": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}
