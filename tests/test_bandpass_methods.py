# The methods of the band-pass benches, each run on a stand-in cell and checked against a hand-worked answer

import math
import re
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from ngspice_run import kit_library, read_values, run_deck
from renlet.blocks.bandpass import PORTS
from renlet.sizing import params

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches/bandpass"
METHODS = ROOT / "benches/methods"
BOLTZMANN = 1.380649e-23

# The specification's settings that the hand answers use; test_bench_settings finds each in its bench
MID_HZ = 489.9
SWEEP_HZ = (100.0, 3e3)
ATT_HZ = 10e3
RATED_F, RATED_OHM = 20e-12, 10e6
LOADS = {"": (RATED_F, RATED_OHM), "unloaded": (0.0, math.inf), "c_only": (RATED_F, math.inf),
         "r_only": (0.0, RATED_OHM)}
IBIAS_SCALES = {"ib_low": 0.98, "ib_high": 1.02}
THD_PEAK = 0.1
NOISE_HZ = (100.0, 2000.0)
DR_LEVEL = 0.01
DR_FIRST, DR_CAP = 0.200, 0.290


# Run a bench on a stand-in cell
def standin_cell(standin: str, values: dict[str, float]) -> list[str]:
    """The stand-in's body under the name emg_bandpass, with values in place of its parameters' defaults."""
    text = (METHODS / standin).read_text()
    found = re.search(r"^\.subckt standin ([^\n]*?)(?: params: ([^\n]*))?\n(.*?)^\.ends standin", text, re.M | re.S)
    if found is None:
        raise ValueError(f"{standin} holds no .subckt standin")
    ports, defaults, body = found.groups()
    if tuple(ports.split()) != PORTS:
        raise ValueError(f"{standin} has ports {ports}, not {' '.join(PORTS)}")
    settings = dict(re.findall(r"(\w+)=(\S+)", defaults or ""))
    unknown = sorted(set(values) - set(settings))
    if unknown:
        raise ValueError(f"{standin} has no parameter {', '.join(unknown)}")
    settings.update({name: repr(float(value)) for name, value in values.items()})
    header = f".subckt emg_bandpass {' '.join(PORTS)}"
    if settings:
        header += " params: " + " ".join(f"{name}={value}" for name, value in settings.items())
    return [header, body.rstrip(), ".ends emg_bandpass"]


def run_bench(folder: Path, bench: str, standin: str, values: dict[str, float], figures) -> dict[str, float]:
    """Run the bench on the stand-in and read the figures it must print."""
    title, body = (BENCHES / bench).read_text().split("\n", 1)
    deck = "\n".join([title, f".lib {kit_library()} tt", ".param vdd=1.8", ".temp 27", f".include {params.FILE}",
                      *standin_cell(standin, values), body])
    output = run_deck(folder, bench, deck)

    # Refuse a run with any ngspice error, as signoff does
    errors = [line for line in output.splitlines() if line.lower().startswith("error")]
    if errors:
        raise RuntimeError(f"{bench}: ngspice reported {errors[0]}")
    return read_values(output, figures)


# Every run of the file, by name; the module's runs start together, two ngspice runs at a time
RUNS: dict[str, tuple] = {}


def bench_run(name: str, bench: str, standin: str, values: dict[str, float], figures) -> str:
    RUNS[name] = (bench, standin, values, tuple(figures))
    return name


@dataclass
class Started:
    """A run in its own folder: its figures, or the error that refused it, and its log once it has ended."""
    folder: Path
    bench: str
    future: Future

    def values(self) -> dict[str, float]:
        values = self.future.result()
        print(values)
        return values

    def log(self) -> str:
        self.future.exception()  # waits for the run to end, whether it failed or not
        return (self.folder / f"{Path(self.bench).stem}.log").read_text()


@pytest.fixture(scope="module")
def runs(tmp_path_factory) -> dict[str, Started]:
    """Every run of RUNS, started in the order of the file on two ngspice processes of one thread each."""
    pool = ThreadPoolExecutor(max_workers=2)
    started = {}
    for name, (bench, standin, values, figures) in RUNS.items():
        folder = tmp_path_factory.mktemp(name)
        started[name] = Started(folder, bench, pool.submit(run_bench, folder, bench, standin, values, figures))
    yield started
    pool.shutdown(cancel_futures=True)


def test_bench_settings():
    """The settings that the hand answers take from the specification are those of the benches."""
    for bench in ("ac.sp", "load.sp"):
        ac = (BENCHES / bench).read_text()
        assert f"ac lin 1 {MID_HZ} {MID_HZ}" in ac and "ac dec 100 100 3k" in ac
        assert re.search(r"^Cload out cm 20p$", ac, re.M) and re.search(r"^Rload out cm 10meg$", ac, re.M)
    assert "ac lin 1 10k 10k" in (BENCHES / "ac.sp").read_text()
    thd = (BENCHES / "thd.sp").read_text()
    assert "ac lin 1 490 490" in thd and "let drive = 0.1 / abs(v(out))" in thd
    dr = (BENCHES / "dr.sp").read_text()
    assert "noise v(out, cm) vin dec 50 100 2000" in dr
    assert "let drive = 0.1 / $gain" in dr and "if next > 0.29" in dr and "if $thd < -40" in dr


# ac and load: midband gain, corners, attenuation, load and ibias cases
def crossing(gain, level: float, low: float, high: float) -> float:
    """The frequency between low and high where |gain| crosses level, by bisection on a log scale."""
    below = abs(gain(low)) < level
    if below == (abs(gain(high)) < level):
        raise ValueError(f"|gain| does not cross {level:.6g} between {low} Hz and {high} Hz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (abs(gain(middle)) < level) == below:
            low = middle
        else:
            high = middle
    return low


def corners(gain) -> tuple[float, float]:
    """The corners 3 dB under the gain at MID_HZ, below and above it within the sweep."""
    level = abs(gain(MID_HZ)) * 10 ** (-3 / 20)
    return crossing(gain, level, SWEEP_HZ[0], MID_HZ), crossing(gain, level, MID_HZ, SWEEP_HZ[1])


def db(value: float) -> float:
    return 20 * math.log10(value)


def biquad(f0: float, q: float, k: float):
    def gain(f: float) -> complex:
        s, w0 = 2j * math.pi * f, 2 * math.pi * f0
        return k * s * w0 / q / (s * s + s * w0 / q + w0 * w0)
    return gain


def biquad_corners(f0: float, q: float) -> tuple[float, float]:
    """Closed form: |H|^2 = 1 / (1 + q^2 (u - 1/u)^2) with u = f / f0, set 3 dB under |H(MID_HZ)|^2."""
    u = MID_HZ / f0
    mid = 1 / (1 + q * q * (u - 1 / u) ** 2)
    spread = math.sqrt((10 ** 0.3 / mid - 1)) / q
    return tuple(f0 * (side + math.sqrt(side * side + 4)) / 2 for side in (-spread, spread))


BIQUAD_C = 1e-12
BIQUAD_F0, BIQUAD_Q, BIQUAD_K = 480.0, 0.5, 2.0
BIQUAD_VALUES = {"gm": 2 * math.pi * BIQUAD_F0 * BIQUAD_C, "c": BIQUAD_C, "q": BIQUAD_Q, "k": BIQUAD_K}
RATED_FIGURES = ["gain_mid_db", "f_low_hz", "f_high_hz"]
CASE_FIGURES = ["load_shift_pct", *(f"{figure}_{case}" for case in [*list(LOADS)[1:], *IBIAS_SCALES]
                                    for figure in RATED_FIGURES)]
BIQUAD = bench_run("biquad", "ac.sp", "bandpass_biquad.sp", BIQUAD_VALUES, [*RATED_FIGURES, "att_10k_db"])
BIQUAD_CASES = bench_run("biquad_cases", "load.sp", "bandpass_biquad.sp", BIQUAD_VALUES, CASE_FIGURES)


def test_ac_method_second_order(runs):
    values = runs[BIQUAD].values() | runs[BIQUAD_CASES].values()
    gain = biquad(BIQUAD_F0, BIQUAD_Q, BIQUAD_K)
    low, high = biquad_corners(BIQUAD_F0, BIQUAD_Q)
    mid, att = db(abs(gain(MID_HZ))), db(abs(gain(MID_HZ)) / abs(gain(ATT_HZ)))
    print(f"by hand: {mid:.5f} dB, {low:.4f} Hz to {high:.4f} Hz, {att:.4f} dB down at 10 kHz")

    # The closed form and the bisection agree, and the corners lie either side of f0
    assert corners(gain) == pytest.approx((low, high), rel=1e-9)
    assert low < BIQUAD_F0 < high
    assert values["gain_mid_db"] == pytest.approx(mid, abs=1e-3)
    assert values["f_low_hz"] == pytest.approx(low, rel=1e-3)
    assert values["f_high_hz"] == pytest.approx(high, rel=1e-3)
    assert values["att_10k_db"] == pytest.approx(att, abs=0.01)

    # The buffered output does not see the load
    for case in list(LOADS)[1:]:
        assert values[f"f_low_hz_{case}"] == pytest.approx(low, rel=1e-3)
        assert values[f"f_high_hz_{case}"] == pytest.approx(high, rel=1e-3)
        assert values[f"gain_mid_db_{case}"] == pytest.approx(mid, abs=1e-3)
    assert values["load_shift_pct"] < 1e-3


def test_ac_method_follows_ibias(runs):
    values = runs[BIQUAD].values() | runs[BIQUAD_CASES].values()
    for case, scale in IBIAS_SCALES.items():
        low, high = biquad_corners(BIQUAD_F0 * scale, BIQUAD_Q)
        mid = db(abs(biquad(BIQUAD_F0 * scale, BIQUAD_Q, BIQUAD_K)(MID_HZ)))
        print(f"{case}: by hand {mid:.5f} dB, {low:.4f} Hz to {high:.4f} Hz")
        assert values[f"f_low_hz_{case}"] == pytest.approx(low, rel=1e-3)
        assert values[f"f_high_hz_{case}"] == pytest.approx(high, rel=1e-3)
        assert values[f"gain_mid_db_{case}"] == pytest.approx(mid, abs=1e-3)

    # Less current, lower corners
    assert values["f_low_hz_ib_low"] < values["f_low_hz"] < values["f_low_hz_ib_high"]
    assert values["f_high_hz_ib_low"] < values["f_high_hz"] < values["f_high_hz_ib_high"]
    assert values["f_low_hz_ib_high"] / values["f_low_hz_ib_low"] == pytest.approx(1.02 / 0.98, rel=2e-3)


LOWPASS_HZ = 1e3
LOWPASS = bench_run("lowpass", "ac.sp", "bandpass_poly.sp",
                    {"r": 1e6, "cf": 1 / (2 * math.pi * 1e6 * LOWPASS_HZ)}, ["f_low_hz"])


def test_ac_method_fails_without_a_lower_corner(runs):
    """An RC low-pass has no rising crossing: the run fails, though its upper corner is read right."""
    with pytest.raises(RuntimeError) as caught:
        runs[LOWPASS].values()
    print(caught.value)
    assert "lower" in str(caught.value)
    output = runs[LOWPASS].log()
    with pytest.raises(ValueError):
        read_values(output, ["f_low_hz"])

    # The -3 dB point under the gain at 489.9 Hz, not the pole
    values = read_values(output, ["gain_mid_db", "f_high_hz", "att_10k_db"])
    ratio = (MID_HZ / LOWPASS_HZ) ** 2
    mid = -10 * math.log10(1 + ratio)
    high = LOWPASS_HZ * math.sqrt(10 ** 0.3 * (1 + ratio) - 1)
    att = 10 * math.log10((1 + (ATT_HZ / LOWPASS_HZ) ** 2) / (1 + ratio))
    print(f"by hand: {mid:.5f} dB, {high:.3f} Hz, {att:.4f} dB; measured {values}")
    assert values["gain_mid_db"] == pytest.approx(mid, abs=1e-3)
    assert values["f_high_hz"] == pytest.approx(high, rel=1e-3)
    assert values["f_high_hz"] / LOWPASS_HZ - 1 > 0.2
    assert values["att_10k_db"] == pytest.approx(att, abs=0.01)


def series(cs: float, rs: float, rsh: float, csh: float, load_f: float, load_ohm: float):
    def gain(f: float) -> complex:
        s = 2j * math.pi * f
        shunt = 1 / (1 / rsh + 1 / load_ohm + s * (csh + load_f))
        return shunt / (shunt + rs + 1 / (s * cs))
    return gain


# One stand-in whose lower corner moves most with the load, and one whose upper corner does
SERIES = {
    "low_moves": {"cs": 100e-12, "rs": 2e6, "rsh": 2e6, "csh": 300e-12},
    "high_moves": {"cs": 289e-12, "rs": 2e6, "rsh": 2e6, "csh": 80e-12},
}
SERIES_RUNS = {which: (bench_run(f"series_{which}", "ac.sp", "bandpass_series.sp", values, RATED_FIGURES),
                        bench_run(f"series_{which}_cases", "load.sp", "bandpass_series.sp", values,
                                  ["load_shift_pct", *(f"{figure}_{case}" for case in list(LOADS)[1:]
                                                       for figure in RATED_FIGURES)]))
               for which, values in SERIES.items()}


@pytest.mark.parametrize("which", list(SERIES))
def test_ac_method_load_shift(runs, which):
    rated, cases = SERIES_RUNS[which]
    values = runs[rated].values() | runs[cases].values()
    found = {}
    for case, load in LOADS.items():
        gain = series(**SERIES[which], load_f=load[0], load_ohm=load[1])
        found[case] = corners(gain)
        tail = f"_{case}" if case else ""
        print(f"{case or 'rated'}: by hand {db(abs(gain(MID_HZ))):.5f} dB, "
              f"{found[case][0]:.4f} Hz to {found[case][1]:.4f} Hz")
        assert values[f"gain_mid_db{tail}"] == pytest.approx(db(abs(gain(MID_HZ))), abs=1e-3)
        assert values[f"f_low_hz{tail}"] == pytest.approx(found[case][0], rel=1e-3)
        assert values[f"f_high_hz{tail}"] == pytest.approx(found[case][1], rel=1e-3)

    # The largest move of each corner over the three other load cases, in percent
    moves = [max(100 * abs(found[case][side] / found[""][side] - 1) for case in list(LOADS)[1:]) for side in (0, 1)]
    print(f"by hand: f_low moves {moves[0]:.4f} %, f_high {moves[1]:.4f} %; measured {values['load_shift_pct']} %")
    assert (moves[0] > 2 * moves[1]) if which == "low_moves" else (moves[1] > 1.5 * moves[0])
    assert values["load_shift_pct"] == pytest.approx(max(moves), rel=2e-3)


# thd: distortion at 200 mVpp out
def poly_lines(peak: float, g: float, a2: float, a3: float) -> tuple[float, float, float]:
    """Fundamental, second and third harmonic of g y + a2 y^2 + a3 y^3 for y a sine of the given peak."""
    return g * peak + 0.75 * a3 * peak ** 3, a2 * peak ** 2 / 2, a3 * peak ** 3 / 4


THD_TERMS = {"g": 2.0, "a2": 0.8, "a3": 4.0}
THD_POLY = bench_run("thd_poly", "thd.sp", "bandpass_poly.sp", THD_TERMS,
                     ["thd_db", "hd2_db", "hd3_db", "out_mvpp"])
THD_LINEAR = bench_run("thd_linear", "thd.sp", "bandpass_poly.sp", {"g": 2.0},
                       ["thd_db", "hd2_db", "hd3_db", "out_mvpp"])


def test_thd_method(runs):
    values = runs[THD_POLY].values()

    # The drive is 100 mV peak over the small-signal gain g, so y peaks at 0.1 / g
    first, second, third = poly_lines(THD_PEAK / THD_TERMS["g"], **THD_TERMS)
    expected = {"thd_db": db(math.hypot(second, third) / first), "hd2_db": db(second / first),
                "hd3_db": db(third / first), "out_mvpp": 2000 * first}
    print(f"by hand {expected}")
    assert expected["hd2_db"] - expected["hd3_db"] > 15
    assert values["thd_db"] == pytest.approx(expected["thd_db"], abs=0.02)
    assert values["hd2_db"] == pytest.approx(expected["hd2_db"], abs=0.02)
    assert values["hd3_db"] == pytest.approx(expected["hd3_db"], abs=0.05)
    assert values["out_mvpp"] == pytest.approx(expected["out_mvpp"], rel=5e-4)


def test_thd_method_floor(runs):
    values = runs[THD_LINEAR].values()
    print(f"by hand: no harmonics, {2000 * THD_PEAK:.1f} mVpp")
    assert values["thd_db"] < -120 and values["hd2_db"] < -120 and values["hd3_db"] < -120
    assert values["out_mvpp"] == pytest.approx(2000 * THD_PEAK, rel=5e-4)


# dr: noise, the 1 % search and the dynamic range
NOISE_POLE_HZ, NOISE_CF = 300.0, 10e-12
NOISE_R = 1 / (2 * math.pi * NOISE_POLE_HZ * NOISE_CF)


def rc_noise_uv(g: float = 1.0) -> float:
    """kT/C noise of the stand-in's RC from 100 Hz to 2 kHz: (2 / pi) kT/C (atan(f2 / fc) - atan(f1 / fc))."""
    kt = BOLTZMANN * (27 + 273.15)
    band = math.atan(NOISE_HZ[1] / NOISE_POLE_HZ) - math.atan(NOISE_HZ[0] / NOISE_POLE_HZ)
    return 1e6 * g * math.sqrt(kt / NOISE_CF * 2 / math.pi * band)


def dr_by_hand(vpp: float, noise_uv: float) -> float:
    return db(vpp / (2 * math.sqrt(2)) / (noise_uv * 1e-6))


def cubic_for(vpp: float) -> float:
    """a3 of x + a3 x^3 whose THD, (a3 A^2 / 4) / (1 + 3 a3 A^2 / 4), is 1 % where the output is vpp."""
    term = DR_LEVEL / (0.25 - 0.75 * DR_LEVEL)
    peak = vpp / 2 / (1 + 0.75 * term)
    return term / peak ** 2


def dr_values(**terms) -> dict[str, float]:
    return {"r": NOISE_R, "cf": NOISE_CF, **terms}


def passes(output: str) -> list[tuple[float, float]]:
    """Each transient's output mVpp and THD from the dr bench's log."""
    return [(float(vpp), float(thd)) for vpp, thd in
            re.findall(r"^pass \d: (\S+) mVpp out, THD (\S+) dB$", output, re.M)]


DR_FIGURES = ["noise_uv", "vpp_1pct_mv", "dr_db"]
DR_CUBIC = {vpp: bench_run(f"dr_cubic_{round(vpp * 1000)}", "dr.sp", "bandpass_poly.sp",
                           dr_values(a3=cubic_for(vpp)), DR_FIGURES) for vpp in (0.150, 0.250, 0.400)}


@pytest.mark.parametrize("vpp", list(DR_CUBIC), ids=["below_first", "between", "above_cap"])
def test_dr_method_cubic(runs, vpp):
    run = runs[DR_CUBIC[vpp]]
    values = run.values()
    steps = passes(run.log())
    noise = rc_noise_uv()
    print(f"a3 {cubic_for(vpp):.5f}: by hand {1000 * vpp:.1f} mVpp, {noise:.4f} uV, "
          f"{dr_by_hand(vpp, noise):.3f} dB; passes {steps}")
    assert values["noise_uv"] == pytest.approx(noise, rel=2e-3)
    assert values["vpp_1pct_mv"] == pytest.approx(1000 * vpp, rel=1e-2)
    assert values["dr_db"] == pytest.approx(dr_by_hand(vpp, noise), abs=0.1)

    # Below 200 mVpp the search steps down; between, the cubic prediction lands on 1 %; above 290 mVpp it
    # runs past the cap of its second step
    assert 3 <= len(steps) <= 5
    if vpp < DR_FIRST:
        assert steps[1][0] < steps[0][0]
    elif vpp < DR_CAP:
        assert steps[0][1] < -40 and steps[1][0] == pytest.approx(1000 * vpp, rel=0.01)
    else:
        assert max(step for step, _ in steps) > 1000 * vpp


QUADRATIC_A2 = 1 / 3
DR_QUADRATIC = bench_run("dr_quadratic", "dr.sp", "bandpass_poly.sp", dr_values(a2=QUADRATIC_A2), DR_FIGURES)


def test_dr_method_quadratic(runs):
    """HD2 alone is a2 A / 2 over a fundamental of A, so 1 % falls at A = 0.02 / a2, 120 mVpp."""
    values = runs[DR_QUADRATIC].values()
    vpp = 2 * 2 * DR_LEVEL / QUADRATIC_A2
    print(f"by hand {1000 * vpp:.3f} mVpp, {dr_by_hand(vpp, rc_noise_uv()):.3f} dB")
    assert values["vpp_1pct_mv"] == pytest.approx(1000 * vpp, rel=1e-2)
    assert values["dr_db"] == pytest.approx(dr_by_hand(vpp, rc_noise_uv()), abs=0.1)


def clipped_lines(peak: float, limit: float) -> list[float]:
    """Harmonics 1 to 10 of a sine of the given peak clipped at +-limit: odd ones only, in closed form."""
    angle = math.asin(limit / peak)
    lines = []
    for k in range(1, 11):
        if k % 2 == 0:
            lines.append(0.0)
        elif k == 1:
            lines.append(2 * peak / math.pi * (angle + math.sin(angle) * math.cos(angle)))
        else:
            wide = math.sin((k - 1) * angle) / (k - 1) - math.sin((k + 1) * angle) / (k + 1)
            lines.append(2 * peak / math.pi * wide + 4 * limit / (math.pi * k) * math.cos(k * angle))
    return lines


def clipped_vpp_1pct(limit: float) -> float:
    """The output Vpp where the clipped sine's harmonics 2 to 10 reach 1 % of its fundamental."""
    def thd(peak: float) -> float:
        lines = clipped_lines(peak, limit)
        return math.sqrt(sum(line * line for line in lines[1:])) / lines[0]
    low, high = limit * (1 + 1e-9), 2 * limit
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if thd(middle) < DR_LEVEL else (low, middle)
    return 2 * clipped_lines(low, limit)[0]


def test_clipped_lines_by_sum():
    """The closed form against a sum over 20000 points of one period."""
    peak, limit, points = 0.2, 0.15, 20000
    samples = [max(-limit, min(limit, peak * math.sin(2 * math.pi * (i + 0.5) / points))) for i in range(points)]
    for k, line in enumerate(clipped_lines(peak, limit), start=1):
        summed = 2 / points * sum(y * math.sin(2 * math.pi * k * (i + 0.5) / points) for i, y in enumerate(samples))
        assert line == pytest.approx(summed, abs=1e-7), k


CLIP_LIMIT = 0.15
DR_CLIP = bench_run("dr_clip", "dr.sp", "bandpass_poly.sp", dr_values(lim=CLIP_LIMIT), DR_FIGURES)


def test_dr_method_clip(runs):
    values = runs[DR_CLIP].values()
    vpp = clipped_vpp_1pct(CLIP_LIMIT)
    steps = passes(runs[DR_CLIP].log())
    print(f"by hand {1000 * vpp:.3f} mVpp, {dr_by_hand(vpp, rc_noise_uv()):.3f} dB; passes {steps}")
    assert 2 * CLIP_LIMIT < vpp < 2.1 * CLIP_LIMIT

    # Below the clip THD sits at the floor, so the second run goes to the cap; five bracket 1 % to a few percent
    assert steps[1][0] == pytest.approx(1000 * DR_CAP, rel=1e-3) and steps[1][1] < -100
    assert 1000 * 2 * CLIP_LIMIT < values["vpp_1pct_mv"] < 1000 * vpp * 1.02
    assert values["vpp_1pct_mv"] == pytest.approx(1000 * vpp, rel=2e-2)
    assert values["dr_db"] == pytest.approx(dr_by_hand(vpp, rc_noise_uv()), abs=0.2)


DR_LINEAR = bench_run("dr_linear", "dr.sp", "bandpass_poly.sp", dr_values(), DR_FIGURES)


def test_dr_method_fails_without_a_bracket(runs):
    with pytest.raises(ValueError) as caught:
        runs[DR_LINEAR].values()
    print(caught.value)
    assert "vpp_1pct_mv" in str(caught.value)
    output = runs[DR_LINEAR].log()
    assert "the search did not bracket 1 % THD" in output
    with pytest.raises(ValueError):
        read_values(output, ["dr_db"])
    assert all(thd < -100 for _, thd in passes(output))
    assert read_values(output, ["noise_uv"])["noise_uv"] == pytest.approx(rc_noise_uv(), rel=1e-2)


# psrr: gain from vin over gain from vdd
PSRR = {"vin_larger": {"gin": 1.0, "gdd": 0.01}, "vdd_larger": {"gin": 0.05, "gdd": 0.5}}
PSRR_RUNS = {which: bench_run(f"psrr_{which}", "psrr.sp", "bandpass_supply.sp", values, ["psrr_1k_db"])
             for which, values in PSRR.items()}


@pytest.mark.parametrize("which", list(PSRR))
def test_psrr_method(runs, which):
    values = runs[PSRR_RUNS[which]].values()
    expected = db(PSRR[which]["gin"] / PSRR[which]["gdd"])
    print(f"by hand {expected:.4f} dB")
    assert values["psrr_1k_db"] == pytest.approx(expected, abs=0.01)
    assert (values["psrr_1k_db"] > 0) == (which == "vin_larger")


# op: supply current and offset
LEVELS = {"rdd": 1e6, "rib": 10e6, "offset": 2.5e-3}
OP = bench_run("op_levels", "op.sp", "bandpass_levels.sp", LEVELS, ["idd_ua", "vout_offset_mv"])
OP_NO_NETS = bench_run("op_no_nets", "op.sp", "bandpass_supply.sp", {}, ["idd_ua"])


def test_op_method(runs):
    values = runs[OP].values()

    # rdd across the supply and the bench's own reference, iref at 27 C, both from vdd
    expected = (1.8 / LEVELS["rdd"] + params.read().reference) * 1e6
    print(f"by hand {expected:.5f} uA, {1000 * LEVELS['offset']:.3f} mV")
    assert values["idd_ua"] == pytest.approx(expected, rel=1e-5)
    assert values["vout_offset_mv"] == pytest.approx(1000 * LEVELS["offset"], abs=1e-4)
    output = runs[OP].log()
    for node, level in zip(["lp_x", "lp_y", "lp_out", "hp_x", "hp_y", "hp_out"], range(100, 700, 100)):
        printed = re.search(rf"^{node} at (\S+) mV$", output, re.M).group(1)
        assert float(printed) == pytest.approx(level, abs=1e-6)


def test_op_method_fails_without_inner_nets(runs):
    with pytest.raises(RuntimeError) as caught:
        runs[OP_NO_NETS].values()
    print(caught.value)
    assert "lp_x" in str(caught.value)


# A stand-in that ngspice refuses
BROKEN = bench_run("broken", "psrr.sp", "bandpass_broken.sp", {}, ["psrr_1k_db"])


def test_refused_standin_fails(runs):
    with pytest.raises(pytest.fail.Exception) as caught:
        runs[BROKEN].values()
    print(caught.value)
    assert "nodiode" in str(caught.value)


def test_standin_refuses_an_unknown_parameter():
    with pytest.raises(ValueError) as caught:
        standin_cell("bandpass_poly.sp", {"a4": 1.0})
    print(caught.value)
    assert "a4" in str(caught.value)
