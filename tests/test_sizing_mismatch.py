# Mismatch model of the sizing study

import math
import os
import re
import shutil
import statistics
from pathlib import Path

import pytest

from ngspice_run import kit_library, run_deck
from renlet.sizing import mismatch
from renlet.sizing.targets import SizingError

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build/test_sizing_mismatch"
LIBRARIES = {mismatch.CONTINUOUS: "sky130A/libs.tech/combined/sky130.lib.spice",
             mismatch.BINNED: "sky130A/libs.tech/ngspice/sky130.lib.spice"}
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
UT = 0.025852


@pytest.fixture(scope="module")
def kit():
    return mismatch.Kit()


def kit_root() -> Path:
    kit_library()
    return Path(os.environ["PDK_ROOT"])


# Read the kit's coefficients
def test_continuous_factor_is_the_kits(kit):
    nfet = kit.factors["nfet_01v8"]
    print(f"nfet_01v8: {nfet.a_vt * 1e3:.3f} mV um times {nfet.expression}")
    assert nfet.a_vt == pytest.approx(3.356e-3)
    assert kit.factors["pfet_01v8"].a_vt == pytest.approx(5.856e-3)
    for w, l in ((0.42, 20), (2, 1), (8, 20), (4, 4)):
        hand = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
        print(f"  W {w} L {l}: factor {nfet(w, l):.5f}, by hand {hand:.5f}")
        assert nfet(w, l) == pytest.approx(hand, rel=1e-9)
        assert kit.factors["pfet_01v8"](w, l) == pytest.approx(1.0)
    assert 0.035 * 7 / 0.42 + 0.965 == pytest.approx(1.5483, abs=1e-4)


def test_binned_slopes_follow_the_bin(kit):
    wide = kit.coefficients(mismatch.BINNED, "nfet_01v8", 4, 4)
    print(wide)
    assert (wide.vth, wide.voff, wide.toxe, wide.nfactor) == pytest.approx((3.356e-3, 7e-3, 3.443e-3, 0.0))
    assert 0.4 < wide.body < 0.6

    # A narrow nfet from 4 um to 8 um long takes the kit's second vth0 slope
    narrow = kit.coefficients(mismatch.BINNED, "nfet_01v8", 0.42, 6)
    assert narrow.vth == pytest.approx(7.356e-3)
    pfet = kit.coefficients(mismatch.BINNED, "pfet_01v8", 0.42, 20)
    print(pfet)
    assert (pfet.vth, pfet.voff, pfet.toxe, pfet.nfactor) == pytest.approx((5.856e-3, 0.0, 4.443e-3, 0.1))


@pytest.mark.parametrize("w, l", [(0.359, 20), (4, 100.01)], ids=["below_narrowest_bin", "past_longest_bin"])
def test_outside_every_bin_raises(kit, w, l):
    with pytest.raises(SizingError, match="no model bin"):
        kit.coefficients(mismatch.BINNED, "nfet_01v8", w, l)


def test_edges_of_the_bins_are_held(kit):
    assert kit.coefficients(mismatch.BINNED, "nfet_01v8", 0.36, 100 - 1e-6).vth == pytest.approx(3.356e-3)


@pytest.mark.parametrize("model_set, device", [("nokit", "nfet_01v8"), (mismatch.CONTINUOUS, "nfet_03v3")])
def test_unknown_names_raise(kit, model_set, device):
    with pytest.raises(SizingError, match="unknown"):
        kit.coefficients(model_set, device, 1, 1)


# Break a copy of the kit's files
def copy_continuous(tmp_path) -> Path:
    source = kit_root() / mismatch.CONTINUOUS_FOLDER
    folder = tmp_path / "continuous"
    folder.mkdir()
    for name in ("models_global.spice", "models_fet.spice"):
        shutil.copy(source / name, folder / name)
    return folder


def copy_binned(tmp_path) -> Path:
    corner = kit_root() / mismatch.BINNED_CORNER
    folder = tmp_path / "ngspice/corners"
    folder.mkdir(parents=True)
    text = corner.read_text()
    for name in re.findall(r'^\.include\s+"?([^"\s]+)"?', text, re.M):
        text = text.replace(name, str((corner.parent / name).resolve()))
    (folder / "tt.spice").write_text(text)
    return folder / "tt.spice"


def test_copied_kit_reads_the_same(tmp_path):
    factor = mismatch.continuous_factor("nfet_01v8", copy_continuous(tmp_path))
    assert factor(0.42, 20) == pytest.approx(mismatch.continuous_factor("nfet_01v8")(0.42, 20))
    assert len(mismatch.binned_bins("pfet_01v8", copy_binned(tmp_path))) > 10


def test_missing_kit_file_raises(tmp_path):
    folder = copy_continuous(tmp_path)
    (folder / "models_global.spice").unlink()
    with pytest.raises(SizingError, match="does not exist"):
        mismatch.continuous_factor("nfet_01v8", folder)


@pytest.mark.parametrize("old, new, says", [
    ("sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03", "sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.3x6e-03", "not a number"),
    ("sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03", "sw_mm_vth0_sky130_fd_pr__nfet_01v8 = -3.356e-03", "positive"),
    ("sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03", "sw_mm_vth0_sky130_fd_pr__nfet_01v8x = 3.356e-03", "expected one"),
], ids=["garbled_value", "negative_value", "missing_value"])
def test_garbled_global_raises(tmp_path, old, new, says):
    folder = copy_continuous(tmp_path)
    path = folder / "models_global.spice"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(SizingError, match=says):
        mismatch.continuous_factor("nfet_01v8", folder)


@pytest.mark.parametrize("old, new, says", [
    ("MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}", "sw_vth0_sky130_fd_pr__nfet_01v8_mc}",
     "no single mismatch draw"),
    ("+ delvto = {swx_vth*(0.008*8/l", "+ delvto = {swx_vth*(0.008*8/l(", "cannot read"),
], ids=["no_draw", "garbled_delvto"])
def test_garbled_delvto_raises(tmp_path, old, new, says):
    folder = copy_continuous(tmp_path)
    path = folder / "models_fet.spice"
    text = path.read_text()
    start = text.index(".subckt  sky130_fd_pr__nfet_01v8  d g s b")
    assert old in text[start:]
    path.write_text(text[:start] + text[start:].replace(old, new, 1))
    with pytest.raises(SizingError, match=re.escape(says)):
        mismatch.continuous_factor("nfet_01v8", folder)


def test_binned_slope_missing_raises(tmp_path):
    corner = copy_binned(tmp_path)
    mismatch_file = next(Path(name) for name in re.findall(r'^\.include\s+"?([^"\s]+)"?', corner.read_text(), re.M)
                         if name.endswith("sky130_fd_pr__nfet_01v8__mismatch.corner.spice"))
    garbled = tmp_path / "mismatch.spice"
    garbled.write_text(mismatch_file.read_text().replace("nfet_01v8__voff_slope=", "nfet_01v8__voff_slopes="))
    corner.write_text(corner.read_text().replace(str(mismatch_file), str(garbled)).replace(
        "sky130_fd_pr__nfet_01v8__mismatch.corner.spice", "x"))
    with pytest.raises(SizingError, match="mismatch include"):
        mismatch.binned_bins("nfet_01v8", corner)
    corner.write_text(corner.read_text().replace(str(garbled), str(tmp_path / "sky130_fd_pr__nfet_01v8__mismatch.corner.spice")))
    (tmp_path / "sky130_fd_pr__nfet_01v8__mismatch.corner.spice").write_text(garbled.read_text())
    with pytest.raises(SizingError, match="voff_slope"):
        mismatch.binned_bins("nfet_01v8", corner)


def test_missing_binned_corner_raises(tmp_path):
    with pytest.raises(SizingError, match="does not exist"):
        mismatch.binned_bins("nfet_01v8", tmp_path / "tt.spice")


# Predict by hand
def test_device_error_by_hand(kit):
    gm_over_i = 1 / (1.5 * UT)
    continuous = kit.coefficients(mismatch.CONTINUOUS, "nfet_01v8", 4, 4)
    hand = 3.356e-3 * (0.008 * 2 + 0.992) * (0.035 * 7 / 4 + 0.965) * (0.001 * 56 / 16 + 0.999) / 4 * gm_over_i
    assert mismatch.device_error(continuous, 4, 4, 1, gm_over_i, 1.5, UT) == pytest.approx(hand, rel=1e-9)

    # Deep in weak inversion voff adds one for one and toxe through K1 sqrt(phi)
    binned = kit.coefficients(mismatch.BINNED, "nfet_01v8", 4, 4)
    volts = math.sqrt(3.356e-3**2 + 7e-3**2 + (binned.body * 3.443e-3) ** 2) / 4
    assert mismatch.device_error(binned, 4, 4, 1, gm_over_i, 1.5, UT) == pytest.approx(volts * gm_over_i, rel=1e-9)

    # In strong inversion only the threshold and the oxide remain
    strong = 2 / 0.2
    weak = strong * 1.5 * UT
    hand = math.sqrt((strong * 3.356e-3) ** 2 + (strong * weak * 7e-3) ** 2
                     + ((strong * binned.body + 1 - weak) * 3.443e-3) ** 2) / 4
    assert mismatch.device_error(binned, 4, 4, 1, strong, 1.5, UT) == pytest.approx(hand, rel=1e-9)
    print(f"4/4 nfet: {hand:.4%} at Vov 0.2 V on the binned set")


def test_weak_stack_averages_like_one_long_device(kit):
    weak = 1 / (1.5 * UT)
    one = mismatch.stack("nfet_01v8", 1, 20, 1, 1, weak, 1.5)
    ten = mismatch.stack("nfet_01v8", 1, 20, 1, 10, weak, 1.5)
    wide = mismatch.stack("nfet_01v8", 1, 20, 4, 10, weak, 1.5)
    for model_set in mismatch.MODEL_SETS:
        single = mismatch.stage_error(kit, model_set, one, UT)
        assert mismatch.stage_error(kit, model_set, ten, UT) == pytest.approx(single / math.sqrt(10), rel=1e-9)
        assert mismatch.stage_error(kit, model_set, wide, UT) == pytest.approx(single / math.sqrt(40), rel=1e-9)


def test_strong_stack_weighs_its_drain_end(kit):
    gm_over_i, slope = 8.0, 1.5
    ten = mismatch.stack("nfet_01v8", 1, 20, 1, 10, gm_over_i, slope)
    weights = mismatch.level_weights(ten, UT)

    # IC from gm n UT / I = 2 / (1 + sqrt(1 + 4 IC)), then the charge dropped level by level
    share = gm_over_i * slope * UT
    ic = ((2 / share - 1) ** 2 - 1) / 4
    charge = [(math.sqrt(1 + 4 * ic * (1 - k / 10)) - 1) / 2 for k in range(11)]
    hand = [(charge[k] - charge[k + 1]) / charge[0] for k in range(10)]
    print(f"IC {ic:.2f}, weights from the rail {[round(w, 4) for w in weights]}")
    assert weights == pytest.approx(hand, rel=1e-9)
    assert sum(weights) == pytest.approx(1.0)
    assert weights[-1] > 2 * weights[0]
    one = mismatch.stack("nfet_01v8", 1, 20, 1, 1, gm_over_i, slope)
    single = mismatch.stage_error(kit, mismatch.CONTINUOUS, one, UT)
    excess = math.sqrt(sum(w * w for w in hand) * 10)
    assert mismatch.stage_error(kit, mismatch.CONTINUOUS, ten, UT) == pytest.approx(single / math.sqrt(10) * excess)
    assert excess > 1.05


def test_composite_weights_its_long_device(kit):
    weak = 1 / (1.5 * UT)
    composite = mismatch.Stage("nfet_01v8", (mismatch.Level(8, 20, 3), mismatch.Level(16, 1, 3)), weak, 1.5)
    lower = mismatch.stack("nfet_01v8", 8, 20, 3, 1, weak, 1.5)
    upper = mismatch.stack("nfet_01v8", 16, 1, 3, 1, weak, 1.5)
    share = (20 / 8) / (20 / 8 + 1 / 16)
    hand = math.hypot(share * mismatch.stage_error(kit, mismatch.CONTINUOUS, lower, UT),
                      (1 - share) * mismatch.stage_error(kit, mismatch.CONTINUOUS, upper, UT))
    assert mismatch.stage_error(kit, mismatch.CONTINUOUS, composite, UT) == pytest.approx(hand, rel=1e-9)


def test_chain_adds_in_quadrature(kit):
    stages = [mismatch.stack("nfet_01v8", 1, 20, 1, 24, 9.0, 1.5), mismatch.stack("pfet_01v8", 0.42, 10, 3, 24, 6.2, 1.5),
              mismatch.stack("nfet_01v8", 8, 20, 2, 1, 25.0, 1.5)]
    each = [mismatch.stage_error(kit, mismatch.CONTINUOUS, stage, UT) for stage in stages]
    assert mismatch.chain_error(kit, mismatch.CONTINUOUS, stages, UT) == pytest.approx(math.sqrt(sum(e * e for e in each)))
    with pytest.raises(SizingError, match="reference and at least one copy"):
        mismatch.chain_error(kit, mismatch.CONTINUOUS, stages[:1], UT)


@pytest.mark.parametrize("errors, name", [({"a": 0.004, "b": 0.005}, "b"), ({"b": 0.005, "a": 0.004}, "b"),
                                          ({"a": 0.005, "b": 0.004}, "a")])
def test_worst_in_either_order(errors, name):
    assert mismatch.worst(errors) == (name, errors[name])


def test_worst_of_nothing_raises():
    with pytest.raises(SizingError):
        mismatch.worst({})


@pytest.mark.parametrize("make", [
    lambda: mismatch.Level(0.42, 20, 0),
    lambda: mismatch.Level(0.42, -20, 1),
    lambda: mismatch.Level(0.42, 20, 1.5),
    lambda: mismatch.stack("nfet_01v8", 0.42, 20, 1, 0, 9.0, 1.5),
    lambda: mismatch.Stage("nfet_01v8", (), 9.0, 1.5),
    lambda: mismatch.stack("nfet_01v8", 0.42, 20, 1, 1, float("nan"), 1.5),
], ids=["no_fingers", "negative_length", "fraction_of_a_finger", "no_levels", "empty_stage", "nan_gm"])
def test_malformed_stage_raises(make):
    with pytest.raises(SizingError):
        make()


# Size a branch
def test_sizing_meets_the_target(kit):
    forms = mismatch.size_branch(kit, 10e-9, 1.486, UT)
    for form in forms.values():
        print(f"{form.name}: {form.fingers} x {form.levels} of {form.w}/{form.l}, {form.area_um2:.0f} um2 a device, "
              f"continuous {form.errors[mismatch.CONTINUOUS]:.3%}, binned {form.errors[mismatch.BINNED]:.3%}")
        assert form.errors[mismatch.CONTINUOUS] <= 0.006
    weak, strong = forms["weak"], forms["strong"]

    # The plan's 423 um2 a device from the area term alone, times the kit's factor squared at W 20 um
    factor = kit.factors["nfet_01v8"](weak.w, weak.l)
    assert weak.area_um2 == pytest.approx(2 * (3.356e-3 * factor / (0.006 * 1.486 * UT)) ** 2, rel=0.01)
    assert weak.area_um2 == pytest.approx(423 * factor**2, rel=0.01)
    assert weak.errors[mismatch.BINNED] > 2 * weak.errors[mismatch.CONTINUOUS]
    assert strong.area_um2 < weak.area_um2 / 2
    assert strong.headroom_v == pytest.approx(0.2)
    assert strong.errors[mismatch.BINNED] < weak.errors[mismatch.BINNED]


def test_sizing_just_past_the_target(kit):
    form = mismatch.weak_form(kit, 10e-9, 0.006, "nfet_01v8", 1.486, UT)
    smaller = mismatch.Form(form.name, form.device, form.w - 0.05, form.l, 1, 1, form.gm_over_i, 0.1, 0, {})
    part = mismatch.stack("nfet_01v8", smaller.w, smaller.l, 1, 1, form.gm_over_i, 1.486)
    assert math.sqrt(2) * mismatch.stage_error(kit, mismatch.CONTINUOUS, part, UT) > 0.006


# Monte Carlo of one branch on each model set
SAMPLES = 200
BRANCH = {"w": 4.0, "l": 4.0, "current": 10e-9}


def branch_deck(library: Path, corner: str) -> str:
    w, l, current = BRANCH["w"], BRANCH["l"], BRANCH["current"]
    lines = [f"* mirror branch of {w:g}/{l:g} nfets at {current * 1e9:g} nA, {SAMPLES} copies",
             f".lib {library} {corner}", ".option seed=9001", ".temp 27"]
    for k in range(SAMPLES):
        lines += [f"I{k} 0 r{k} {current}",
                  f"XR{k} r{k} r{k} 0 0 sky130_fd_pr__nfet_01v8 W={w} L={l} mult=1 m=1",
                  f"E{k} h{k} 0 r{k} 0 1", f"V{k} h{k} c{k} 0",
                  f"XC{k} c{k} r{k} 0 0 sky130_fd_pr__nfet_01v8 W={w} L={l} mult=1 m=1"]
    lines += [".control", "op", f"let ratio = vector({SAMPLES})"]
    lines += [f"let ratio[{k}] = i(v{k}) / {current}" for k in range(SAMPLES)]
    lines += ["let centre = mean(ratio)", "let sigma_pct = 100 * sqrt(mean((ratio - centre)^2)) / centre",
              'echo "sigma_pct = $&sigma_pct"', ".endc", ".end", ""]
    return "\n".join(lines)


def slope_deck(library: Path) -> str:
    w, l, current = BRANCH["w"], BRANCH["l"], BRANCH["current"]
    return "\n".join([f"* gm/I of a {w:g}/{l:g} nfet diode at {current * 1e9:g} nA", f".lib {library} tt", ".temp 27",
                      f"I1 0 a {current}", f"X1 a a 0 0 sky130_fd_pr__nfet_01v8 W={w} L={l} mult=1 m=1",
                      f"I2 0 b {current * 1.01}", f"X2 b b 0 0 sky130_fd_pr__nfet_01v8 W={w} L={l} mult=1 m=1",
                      ".control", "op", "let gm_over_i = ln(1.01) / (v(b) - v(a))", 'echo "gm_over_i = $&gm_over_i"',
                      ".endc", ".end", ""])


def run(folder: Path, name: str, deck: str) -> float:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    output = run_deck(folder, name, deck)
    found = re.findall(r"^(\w+) = (\S+)$", output, re.M)
    if len(found) != 1:
        pytest.fail(f"{name}: expected one figure, found {found}")
    value = float(found[0][1])
    assert math.isfinite(value) and value > 0, f"{name}: {found}"
    return value


@pytest.mark.parametrize("model_set", mismatch.MODEL_SETS)
def test_branch_against_monte_carlo(kit, model_set):
    library = kit_root() / LIBRARIES[model_set]
    folder = BUILD / model_set
    print(f"{model_set}: {SAMPLES} samples of a {BRANCH['w']:g}/{BRANCH['l']:g} branch at 10 nA in {folder}")
    gm_over_i = run(folder / "slope", "slope.sp", slope_deck(library))
    slope = 1 / (gm_over_i * UT)
    measured = run(folder / "mc", "branch.sp", branch_deck(library, "tt_mm")) / 100
    part = mismatch.stack("nfet_01v8", BRANCH["w"], BRANCH["l"], 1, 1, gm_over_i, slope)
    predicted = math.sqrt(2) * mismatch.stage_error(kit, model_set, part, UT)
    print(f"  gm/I {gm_over_i:.2f} /V (n {slope:.3f}), predicted {predicted:.3%}, measured {measured:.3%}")
    assert measured == pytest.approx(predicted, rel=0.15)


def test_strong_sizing_just_past_the_target(kit):
    form = mismatch.strong_form(kit, 10e-9, 0.006, "nfet_01v8", 1.486, UT)
    print(f"{form.fingers} x {form.levels}: {form.errors[mismatch.CONTINUOUS]:.3%}")
    assert form.errors[mismatch.CONTINUOUS] <= 0.006
    fewer = mismatch.stack("nfet_01v8", form.w, form.l, form.fingers - 1, form.levels, form.gm_over_i, 1.486)
    assert math.sqrt(2) * mismatch.stage_error(kit, mismatch.CONTINUOUS, fewer, UT) > 0.006


def test_strong_sizing_past_the_longest_stack_raises(kit):
    with pytest.raises(SizingError, match="levels"):
        mismatch.strong_form(kit, 1e-13, 0.006, "nfet_01v8", 1.486, UT)
