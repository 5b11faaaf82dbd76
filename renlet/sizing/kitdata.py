# Kit figures read from the model files

from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from .targets import SizingError

CONTINUOUS = "sky130A/libs.tech/combined/continuous"
CAP_FILES = {"cap_low": "parameters_cap_low.spice", "cap_nom": "parameters_cap_nom.spice", "cap_high": "parameters_cap_high.spice"}
GLOBAL_FILE = "models_global.spice"

# The corner libraries of the combined models set corner_factor to 1
CORNER_FACTOR = 1.0


def kit_path(part: str) -> Path:
    """A path under PDK_ROOT that must exist."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise SizingError("PDK_ROOT is not set, so the kit's files cannot be found")
    path = Path(root) / part
    if not path.exists():
        raise SizingError(f"kit path {path} does not exist")
    return path


def kit_folder() -> Path:
    return kit_path(CONTINUOUS)


def _param(text: str, name: str, source: str) -> float:
    """The corner value of one '.param NAME = {nominal+corner_factor*delta} + ...' line."""
    found = re.findall(rf"^\.param\s+{re.escape(name)}\s*=\s*\{{([^}}]*)\}}", text, re.M)
    if len(found) != 1:
        raise SizingError(f"{source}: expected one .param {name}, found {len(found)}")
    match = re.fullmatch(r"\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*", found[0])
    if not match:
        raise SizingError(f"{source}: cannot read .param {name} = {{{found[0]}}}")
    try:
        nominal, delta = float(match.group(1)), float(match.group(2))
    except ValueError:
        raise SizingError(f"{source}: .param {name} holds no number") from None
    return nominal + CORNER_FACTOR * delta


def _plus(text: str, name: str, source: str) -> float:
    """The value of one '+ NAME = VALUE' continuation line."""
    found = re.findall(rf"^\+\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if len(found) != 1:
        raise SizingError(f"{source}: expected one {name}, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise SizingError(f"{source}: {name} = {found[0]!r} is not a number") from None


@dataclass(frozen=True)
class MimCorner:
    name: str
    area_f_per_um2: float
    edge_um: float

    def unit(self, side_um: float) -> float:
        """Capacitance of one square unit, as the kit's cap_mim_m3_1 model computes it."""
        if side_um <= 0:
            raise SizingError(f"MIM unit side must be larger than zero, got {side_um}")
        drawn = side_um + self.edge_um
        return self.area_f_per_um2 * drawn * drawn


def mim_corners(folder: Path | None = None) -> dict[str, MimCorner]:
    folder = folder if folder is not None else kit_folder()
    corners = {}
    for name, file in CAP_FILES.items():
        path = folder / file
        if not path.is_file():
            raise SizingError(f"kit parameter file {path} does not exist")
        text = path.read_text()
        area = _param(text, "sw_cap_mim_ca", file)
        edge = _param(text, "sw_cap_mim_dw", file) * 1e6
        if area <= 0:
            raise SizingError(f"{file}: sw_cap_mim_ca must be positive, got {area}")
        corners[name] = MimCorner(name, area, edge)
    return corners


@dataclass(frozen=True)
class Mismatch:
    nfet_vth_v_um: float
    pfet_vth_v_um: float
    mim_per_um: float


def mismatch(folder: Path | None = None) -> Mismatch:
    folder = folder if folder is not None else kit_folder()
    path = folder / GLOBAL_FILE
    if not path.is_file():
        raise SizingError(f"kit parameter file {path} does not exist")
    text = path.read_text()
    return Mismatch(
        _plus(text, "sw_mm_vth0_sky130_fd_pr__nfet_01v8", GLOBAL_FILE),
        _plus(text, "sw_mm_vth0_sky130_fd_pr__pfet_01v8", GLOBAL_FILE),
        _plus(text, "sw_mm_cmim", GLOBAL_FILE),
    )
