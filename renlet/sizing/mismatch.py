# Mirror mismatch on the kit's two model sets

from __future__ import annotations

import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

import sympy

from .kitdata import kit_path
from .targets import SizingError

CONTINUOUS = "continuous"
BINNED = "binned"
MODEL_SETS = (CONTINUOUS, BINNED)
DEVICES = ("nfet_01v8", "pfet_01v8")

CONTINUOUS_FOLDER = "sky130A/libs.tech/combined/continuous"
BINNED_CORNER = "sky130A/libs.tech/ngspice/corners/tt.spice"

# Device physics of the kit's BSIM4 models
CHARGE = 1.602176634e-19
EPSILON_0 = 8.8541878128e-12
EPSILON_SI = 11.7 * EPSILON_0
INTRINSIC_PER_M3 = 1.45e16
BOLTZMANN = 1.380649e-23

# Deepest inversion level taken for the nfactor term, so that ln(IC) stays finite
LEAST_INVERSION = 0.01

# Weak-inversion form: a branch counts as weak below this inversion level
WEAK_INVERSION = 0.1

# Strong-inversion stack: narrow long units of the kit's longest bin
STACK_W = 0.42
STACK_L = 20.0
MOST_LEVELS = 400

# Weak-inversion form: wider devices are split into fingers of at most this width
WIDEST_FINGER = 50.0


def _kind(device: str) -> str:
    if device not in DEVICES:
        raise SizingError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
    return device


def _positive(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"{name} must be a positive number, got {value!r}")


def _count(name: str, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizingError(f"{name} must be a whole number of 1 or more, got {value!r}")


def _read(path: Path) -> str:
    if not path.is_file():
        raise SizingError(f"kit file {path} does not exist")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SizingError(f"kit file {path} cannot be read: {error}") from None


def _number(text: str, source: str, name: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise SizingError(f"{source}: {name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SizingError(f"{source}: {name} = {text!r} is not finite")
    return value


def _subckt(text: str, name: str, source: str) -> str:
    found = re.findall(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", text, re.M | re.S)
    if len(found) != 1:
        raise SizingError(f"{source}: expected one .subckt {name}, found {len(found)}")
    return "\n".join(line for line in found[0].splitlines() if not line.lstrip().startswith("*"))


def _braced(text: str, name: str, source: str) -> str:
    found = re.findall(rf"(?<![\w.]){re.escape(name)}\s*=\s*\{{([^}}]*)\}}", text)
    if len(found) != 1:
        raise SizingError(f"{source}: expected one {name} = {{...}}, found {len(found)}")
    return found[0]


@dataclass(frozen=True)
class ThresholdFactor:
    """The continuous models' threshold mismatch of one device: A / sqrt(W L mult) times a factor of W and L."""

    device: str
    a_vt: float
    expression: str

    def __call__(self, w: float, l: float) -> float:
        _positive(w=w, l=l)
        value = float(_compiled(self.expression)(w, l))
        if not math.isfinite(value) or value <= 0:
            raise SizingError(f"{self.device}: threshold factor {value} at W {w} um, L {l} um is not usable")
        return value


@functools.lru_cache(maxsize=None)
def _compiled(expression: str):
    return sympy.lambdify((sympy.Symbol("w"), sympy.Symbol("l")), sympy.sympify(expression))


def continuous_factor(device: str, folder: Path | None = None) -> ThresholdFactor:
    """The factor that multiplies A / sqrt(W L mult), from the delvto line of the device's subcircuit."""
    model = f"sky130_fd_pr__{_kind(device)}"
    folder = folder if folder is not None else kit_path(CONTINUOUS_FOLDER)
    names = "models_global.spice"
    constants = _read(folder / names)
    coefficient = f"sw_mm_vth0_{model}"
    found = re.findall(rf"^\+\s*{re.escape(coefficient)}\s*=\s*(\S+)", constants, re.M)
    if len(found) != 1:
        raise SizingError(f"{names}: expected one {coefficient}, found {len(found)}")
    a_vt = _number(found[0], names, coefficient)
    if a_vt <= 0:
        raise SizingError(f"{names}: {coefficient} must be positive, got {a_vt}")

    # Take d(delvto)/d(AGAUSS) with the kit's own expression
    source = "models_fet.spice"
    body = _subckt(_read(folder / source), model, source)
    delvto = _braced(body, "delvto", source)
    if "swx_vth" in delvto:
        delvto = delvto.replace("swx_vth", f"({_braced(body, 'swx_vth', source)})")
    delvto = delvto.replace("AGAUSS(0,1.0,1)", "draw")
    if "draw" not in delvto or "AGAUSS" in delvto:
        raise SizingError(f"{source}: the delvto of {model} holds no single mismatch draw")
    try:
        parsed = sympy.sympify(delvto)
    except (sympy.SympifyError, SyntaxError, TypeError) as error:
        raise SizingError(f"{source}: cannot read the delvto of {model}: {error}") from None
    slope = sympy.diff(parsed, sympy.Symbol("draw"))
    slope = slope.subs({coefficient: a_vt, "mismatch_factor": 1, "MC_MM_SWITCH": 1})
    factor = sympy.simplify(slope * sympy.sqrt(sympy.Symbol("l") * sympy.Symbol("w") * sympy.Symbol("mult")) / a_vt)
    if factor.free_symbols - {sympy.Symbol("w"), sympy.Symbol("l")}:
        raise SizingError(f"{source}: the mismatch term of {model} depends on {factor.free_symbols}")
    return ThresholdFactor(device, a_vt, str(factor))


@dataclass(frozen=True)
class Bin:
    """One bin of the binned models with its mismatch slopes in V um, um or relative um."""

    device: str
    name: str
    l_range: tuple[float, float]
    w_range: tuple[float, float]
    slopes: dict
    params: dict

    def value(self, name: str, w: float, l: float) -> float:
        """A binned model parameter, P0 + PL / L + PW / W + PP / (W L) with lengths in metres."""
        if name not in self.params:
            raise SizingError(f"{self.device} bin {self.name}: no {name}")
        w_m, l_m = w * 1e-6, l * 1e-6
        return (self.params[name] + self.params.get(f"l{name}", 0.0) / l_m + self.params.get(f"w{name}", 0.0) / w_m
                + self.params.get(f"p{name}", 0.0) / (w_m * l_m))


MISMATCH_TERMS = ("vth0", "voff", "toxe", "nfactor")


def _corner_files(device: str, corner: Path) -> tuple[Path, Path]:
    """The model file and the mismatch file that the binned tt corner includes for a device."""
    text = _read(corner)
    includes = re.findall(r'^\.include\s+"?([^"\s]+)"?', text, re.M)
    model = f"sky130_fd_pr__{device}__"
    models = [name for name in includes if Path(name).name.startswith(model + "tt.")]
    mismatch = [name for name in includes if Path(name).name == model + "mismatch.corner.spice"]
    if len(models) != 1 or len(mismatch) != 1:
        raise SizingError(f"{corner}: expected one tt model and one mismatch include for {device}")
    path = (corner.parent / models[0]).resolve()

    # Follow a corner file on to the model file that it includes
    if path.name.endswith(".corner.spice"):
        inner = re.findall(r'^\.include\s+"?([^"\s]+)"?', _read(path), re.M)
        if len(inner) != 1:
            raise SizingError(f"{path}: expected one include of the device's models, found {len(inner)}")
        path = (path.parent / inner[0]).resolve()
    return path, (corner.parent / mismatch[0]).resolve()


def binned_bins(device: str, corner: Path | None = None) -> list[Bin]:
    """Every bin of a device in the binned tt models, with the slope of each mismatch term."""
    _kind(device)
    corner = corner if corner is not None else kit_path(BINNED_CORNER)
    model_file, mismatch_file = _corner_files(device, corner)
    slopes_text = _read(mismatch_file)
    constants = {name: _number(value, mismatch_file.name, name)
                 for name, value in re.findall(r"^\.param\s+(\S+?)\s*=\s*(\S+)", slopes_text, re.M)}
    text = _read(model_file)
    blocks = re.split(r"^\.model\s+", text, flags=re.M)[1:]
    bins = []
    for block in blocks:
        name = block.split()[0]
        if not name.startswith(f"sky130_fd_pr__{device}__model."):
            continue
        params = {key.lower(): float(value) for key, value in
                  re.findall(r"(?<![\w{*/])(\w+)\s*=\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)(?![\w.])", block)}
        slopes = {}
        for term in MISMATCH_TERMS:
            found = re.findall(rf"^\+\s*{term}\s*=\s*\{{([^}}]*)\}}", block, re.M)
            if not found:
                continue
            if len(found) != 1:
                raise SizingError(f"{model_file.name} {name}: {term} is given {len(found)} times")
            match = re.fullmatch(r"\s*([-+0-9.eE]+)\s*\+\s*MC_MM_SWITCH\s*\*\s*AGAUSS\(0,1\.0,1\)\s*\*\s*\((.*)\)\s*", found[0])
            slope = re.search(r"(sky130_fd_pr__\w+_slope\d*)\s*/\s*sqrt\(l\*w\*mult\)", found[0])
            if not match or not slope:
                raise SizingError(f"{model_file.name} {name}: cannot read the mismatch of {term}: {found[0]}")
            if slope.group(1) not in constants:
                raise SizingError(f"{mismatch_file.name}: no {slope.group(1)}, which {name} uses for {term}")
            params[term] = _number(match.group(1), model_file.name, f"{name} {term}")
            slopes[term] = constants[slope.group(1)]
        for key in ("lmin", "lmax", "wmin", "wmax"):
            if key not in params:
                raise SizingError(f"{model_file.name} {name}: no {key}")
        if "vth0" not in slopes:
            raise SizingError(f"{model_file.name} {name}: vth0 carries no mismatch")
        bins.append(Bin(device, name, (params["lmin"] * 1e6, params["lmax"] * 1e6),
                        (params["wmin"] * 1e6, params["wmax"] * 1e6), slopes, params))
    if not bins:
        raise SizingError(f"{model_file.name}: no model bins of {device}")
    return bins


def find_bin(bins: list[Bin], w: float, l: float) -> Bin:
    _positive(w=w, l=l)
    for candidate in bins:
        (l0, l1), (w0, w1) = candidate.l_range, candidate.w_range
        if l0 <= l * (1 + 1e-9) and l < l1 and w0 <= w * (1 + 1e-9) and w < w1:
            return candidate
    raise SizingError(f"{bins[0].device}: no model bin holds W {w} um, L {l} um")


@dataclass(frozen=True)
class Coefficients:
    """Mismatch of one device kind at one W and L on one model set, per square root of its area in um2.

    vth and voff are in V um, toxe and nfactor in um (relative for toxe). body is the threshold's shift for
    a relative change of oxide thickness, K1 sqrt(phi), and depletion is dn/dnfactor.
    """

    model_set: str
    device: str
    vth: float
    voff: float = 0.0
    toxe: float = 0.0
    nfactor: float = 0.0
    body: float = 0.0
    depletion: float = 0.0


class Kit:
    """The mismatch terms of both devices on both model sets, read from the kit once."""

    def __init__(self, continuous_folder: Path | None = None, binned_corner: Path | None = None):
        self.factors = {device: continuous_factor(device, continuous_folder) for device in DEVICES}
        self.bins = {device: binned_bins(device, binned_corner) for device in DEVICES}

    def coefficients(self, model_set: str, device: str, w: float, l: float) -> Coefficients:
        _kind(device)
        _positive(w=w, l=l)
        if model_set == CONTINUOUS:
            factor = self.factors[device]
            return Coefficients(model_set, device, factor.a_vt * factor(w, l))
        if model_set != BINNED:
            raise SizingError(f"unknown model set {model_set!r}, expected one of {', '.join(MODEL_SETS)}")
        found = find_bin(self.bins[device], w, l)
        slopes = found.slopes
        k1 = found.value("k1", w, l)
        ndep = found.value("ndep", w, l) * 1e6
        tnom = found.params.get("tnom", 27.0)
        thermal = BOLTZMANN * (tnom + 273.15) / CHARGE
        if ndep <= INTRINSIC_PER_M3:
            raise SizingError(f"{device} bin {found.name}: ndep {ndep:g} m-3 is not a doping")
        phi = 0.4 + found.params.get("phin", 0.0) + thermal * math.log(ndep / INTRINSIC_PER_M3)
        oxide = EPSILON_0 * found.params.get("epsrox", 3.9) / found.params["toxe"]
        depletion = math.sqrt(CHARGE * EPSILON_SI * ndep / (2 * phi)) / oxide
        return Coefficients(model_set, device, slopes["vth0"], slopes.get("voff", 0.0), slopes.get("toxe", 0.0),
                            slopes.get("nfactor", 0.0), abs(k1) * math.sqrt(phi), depletion)


def device_error(c: Coefficients, w: float, l: float, fingers: int, gm_over_i: float, slope: float,
                 thermal: float) -> float:
    """1 sigma current error of one kit device line of `fingers` fingers at its gm/I.

    voff and nfactor act only in weak inversion, so they are weighted by gm/I over its weak-inversion value,
    and the oxide moves the current prefactor only where that weight has fallen.
    """
    _positive(w=w, l=l, gm_over_i=gm_over_i, slope=slope, thermal=thermal)
    _count("fingers", fingers)
    weak = min(1.0, gm_over_i * slope * thermal)
    level = max(LEAST_INVERSION, inversion(gm_over_i, slope, thermal))
    depth = thermal * abs(math.log(level)) if level < 1 else 0.0
    terms = (
        gm_over_i * c.vth,
        gm_over_i * weak * c.voff,
        (gm_over_i * c.body + (1 - weak)) * c.toxe,
        gm_over_i * weak * depth * c.depletion * c.nfactor,
    )
    return math.sqrt(sum(term * term for term in terms) / (w * l * fingers))


@dataclass(frozen=True)
class Level:
    """One level of a series stack: a kit device line of `fingers` fingers."""

    w: float
    l: float
    fingers: int = 1

    def __post_init__(self):
        _positive(w=self.w, l=self.l)
        _count("fingers", self.fingers)

    @property
    def squares(self) -> float:
        return self.l / (self.w * self.fingers)


@dataclass(frozen=True)
class Stage:
    """A device of a mirror chain at its operating point, as series levels from source to drain."""

    device: str
    levels: tuple[Level, ...]
    gm_over_i: float
    slope: float
    label: str = ""

    def __post_init__(self):
        _kind(self.device)
        if not self.levels:
            raise SizingError(f"stage {self.label or self.device} has no levels")
        _positive(gm_over_i=self.gm_over_i, slope=self.slope)

    @property
    def area_um2(self) -> float:
        return sum(level.w * level.l * level.fingers for level in self.levels)

    @property
    def w_over_l(self) -> float:
        return 1 / sum(level.squares for level in self.levels)


def stack(device: str, w: float, l: float, fingers: int, levels: int, gm_over_i: float, slope: float,
          label: str = "") -> Stage:
    _count("levels", levels)
    return Stage(device, tuple(Level(w, l, fingers) for _ in range(levels)), gm_over_i, slope, label)


def inversion(gm_over_i: float, slope: float, thermal: float) -> float:
    """Inversion coefficient IC from gm/I, by gm n UT / I = 2 / (1 + sqrt(1 + 4 IC))."""
    _positive(gm_over_i=gm_over_i, slope=slope, thermal=thermal)
    weak = min(1.0, gm_over_i * slope * thermal)
    return ((2 / weak - 1) ** 2 - 1) / 4


def level_weights(stage: Stage, thermal: float) -> list[float]:
    """Share of the stage's current error that each level's threshold carries.

    The normalized forward current falls linearly with the squares passed from the source, and the
    inversion charge q follows from i = q^2 + q, so a level weighs as the charge that it drops. Deep in
    weak inversion that is its share of the squares, and in strong inversion the drain end weighs more.
    """
    start = inversion(stage.gm_over_i, stage.slope, thermal)
    total = sum(level.squares for level in stage.levels)

    def charge(current):
        return (math.sqrt(1 + 4 * current) - 1) / 2

    if start < 1e-9:
        return [level.squares / total for level in stage.levels]
    weights, passed = [], 0.0
    for level in stage.levels:
        before = charge(start * (1 - passed / total))
        passed += level.squares
        after = charge(start * max(0.0, 1 - passed / total))
        weights.append((before - after) / charge(start))
    return weights


def stage_error(kit: Kit, model_set: str, stage: Stage, thermal: float) -> float:
    """1 sigma current error of a stage, each level weighted by the inversion charge that it drops."""
    variance = 0.0
    for level, weight in zip(stage.levels, level_weights(stage, thermal)):
        c = kit.coefficients(model_set, stage.device, level.w, level.l)
        own = device_error(c, level.w, level.l, level.fingers, stage.gm_over_i, stage.slope, thermal)
        variance += (weight * own) ** 2
    return math.sqrt(variance)


def chain_error(kit: Kit, model_set: str, stages: list[Stage], thermal: float) -> float:
    """1 sigma error of the last stage's current against the first's input, every stage independent."""
    if len(stages) < 2:
        raise SizingError("a chain needs a reference and at least one copy")
    return math.sqrt(sum(stage_error(kit, model_set, stage, thermal) ** 2 for stage in stages))


def worst(errors: dict[str, float]) -> tuple[str, float]:
    """The name and value of the largest error."""
    if not errors:
        raise SizingError("no errors to compare")
    name = max(errors, key=lambda key: errors[key])
    return name, errors[name]


@dataclass(frozen=True)
class Form:
    """One way to build a branch and its equal reference, with its 1 sigma error on both model sets."""

    name: str
    device: str
    w: float
    l: float
    fingers: int
    levels: int
    gm_over_i: float
    headroom_v: float
    overdrive_v: float
    errors: dict

    @property
    def area_um2(self) -> float:
        """Gate area of one device, the reference being another of the same."""
        return self.w * self.l * self.fingers * self.levels


def _mobility_oxide(kit: Kit, device: str, w: float, l: float) -> float:
    """u0 Cox of the binned model's bin, for the square law and the specific current."""
    found = find_bin(kit.bins[device], w, l)
    oxide = EPSILON_0 * found.params.get("epsrox", 3.9) / found.params["toxe"]
    return found.value("u0", w, l) * oxide


def _branch(kit: Kit, name: str, device: str, w: float, l: float, fingers: int, levels: int, gm_over_i: float,
            slope: float, thermal: float, headroom: float, overdrive: float) -> Form:
    part = stack(device, w, l, fingers, levels, gm_over_i, slope)
    errors = {model_set: math.sqrt(2) * stage_error(kit, model_set, part, thermal) for model_set in MODEL_SETS}
    return Form(name, device, w, l, fingers, levels, gm_over_i, headroom, overdrive, errors)


def weak_form(kit: Kit, current: float, target: float, device: str, slope: float, thermal: float,
              l: float = STACK_L) -> Form:
    """A branch of one wide device deep in weak inversion, sized for the target on the continuous set."""
    _positive(current=current, target=target, slope=slope, thermal=thermal, l=l)
    gm_over_i = 1 / (slope * thermal)
    specific = 2 * slope * thermal**2
    total, fingers = STACK_W, 1
    for _ in range(50):
        fingers = math.ceil(total / WIDEST_FINGER)
        w = total / fingers
        c = kit.coefficients(CONTINUOUS, device, w, l)
        per_root_area = device_error(c, w, l, 1, gm_over_i, slope, thermal) * math.sqrt(w * l)
        area = 2 * (per_root_area / target) ** 2
        weak_w = current / (WEAK_INVERSION * specific * _mobility_oxide(kit, device, w, l)) * l
        wider = max(STACK_W, area / l, weak_w)
        if abs(wider - total) < 1e-6:
            break
        total = wider
    fingers = math.ceil(total / WIDEST_FINGER)
    w = math.ceil(total / fingers * 100) / 100
    return _branch(kit, "weak", device, w, l, fingers, 1, gm_over_i, slope, thermal, 4 * thermal, 0.0)


def strong_form(kit: Kit, current: float, target: float, device: str, slope: float, thermal: float,
                overdrive: float = 0.2, w: float = STACK_W, l: float = STACK_L) -> Form:
    """A branch of narrow long units in series (and in parallel where the error asks for more area)."""
    _positive(current=current, target=target, slope=slope, thermal=thermal, overdrive=overdrive, w=w, l=l)
    gm_over_i = 2 / overdrive
    ratio = 2 * slope * current / (_mobility_oxide(kit, device, w, l) * overdrive**2)
    for fingers in range(1, MOST_LEVELS + 1):
        levels = max(1, round(fingers * w / (ratio * l)))
        if levels > MOST_LEVELS:
            break
        form = _branch(kit, "strong", device, w, l, fingers, levels, gm_over_i, slope, thermal, overdrive, overdrive)
        if form.errors[CONTINUOUS] <= target:
            return form
    raise SizingError(f"{current:g} A needs more than {MOST_LEVELS} levels of {w}/{l} at {overdrive} V")


def size_branch(kit: Kit, current: float, slope: float, thermal: float, target: float = 0.006,
                device: str = "nfet_01v8", overdrive: float = 0.2) -> dict[str, Form]:
    """Both forms of a branch and its equal reference for a 1 sigma target on the continuous set."""
    return {"weak": weak_form(kit, current, target, device, slope, thermal),
            "strong": strong_form(kit, current, target, device, slope, thermal, overdrive)}
