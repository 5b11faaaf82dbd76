# Sizing model against ngspice

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from ngspice_run import kit_library, read_values, run_deck

from renlet.sizing import analysis, bandpass, kitdata, network

CASES = Path(__file__).parent / "cases"
F_MID = 489.9
TRANSCONDUCTORS = ("gm1L", "gm2La", "gm2Lb", "gm1H", "gm2H")


def run_case(folder: Path, case: str, params: dict[str, float], library: tuple[Path, str] | None = None) -> str:
    """Run a case deck under a wrapper that sets its parameters."""
    lines = [f"* {case} at the test's values"]
    if library is not None:
        lines.append(f".lib {library[0]} {library[1]}")
    lines += [f".param {name} = {float(value)!r}" for name, value in params.items()]
    lines += [f".include {CASES / case}", ".end", ""]
    return run_deck(folder, "run.sp", "\n".join(lines))


def cascade_values(net: network.Network) -> dict[str, float]:
    """Parameters of the resistor cascade decks, read from the Python network."""
    r_low = 1 / net.element("R1L").g
    assert 1 / net.element("R2L").g == pytest.approx(r_low, rel=1e-12)
    assert net.element("C1H").c == net.element("C2H").c
    return {
        "r_low": r_low,
        "c1_low": net.element("C1L").c,
        "c2_low": net.element("C2L").c,
        "r1_high": 1 / net.element("R1H").g,
        "r2_high": 1 / net.element("R2H").g,
        "c_high": net.element("C1H").c,
    }


def compare(label: str, python: float, ngspice: float, unit: str):
    print(f"{label}: python {python:.6g} {unit}, ngspice {ngspice:.6g} {unit}")


# Corners of the ideal cascade
def test_cascade_corners_against_ngspice(tmp_path):
    net = bandpass.butterworth_cascade(1200.0, 200.0)
    values = cascade_values(net)

    # Check the section values by hand
    r = 1e6
    c_low = 1 / (2 * math.pi * 1200.0 * r * math.sqrt(2))
    c_high = 1 / (2 * math.pi * 200.0 * r * math.sqrt(2))
    hand = {"r_low": r, "c1_low": 2 * c_low, "c2_low": c_low, "r1_high": r, "r2_high": 2 * r, "c_high": c_high}
    for name, value in hand.items():
        print(f"{name}: network {values[name]:.6g}, hand {value:.6g}")
        assert values[name] == pytest.approx(value, rel=1e-12)

    # Run the sweep and the Python corners
    print("simulating bandpass_ideal.sp, ac dec 2000 from 10 Hz to 100 kHz")
    found = read_values(run_case(tmp_path, "bandpass_ideal.sp", values), ("gain_mid", "f_low", "f_high"))
    model = network.corners(net, F_MID)

    # Compare the gain and the corners
    compare(f"gain at {F_MID} Hz", model.gain_mid_db, found["gain_mid"], "dB")
    compare("lower corner", model.f_low, found["f_low"], "Hz")
    compare("upper corner", model.f_high, found["f_high"], "Hz")
    assert abs(found["gain_mid"] - model.gain_mid_db) < 0.01
    assert found["f_low"] == pytest.approx(model.f_low, rel=1e-3)
    assert found["f_high"] == pytest.approx(model.f_high, rel=1e-3)

    # Compare with the hand figures
    print("hand figures: lower corner 195.0 Hz, upper corner 1230.7 Hz")
    for corner in (found["f_low"], model.f_low):
        assert abs(corner - 195.0) < 0.1
    for corner in (found["f_high"], model.f_high):
        assert abs(corner - 1230.7) < 0.1


# Resistor noise of the thesis cascade
def test_resistor_cascade_noise_against_ngspice(tmp_path):
    net = bandpass.resistor_cascade(12.17e6, 16.07e-12, 8.036e-12, 35.21e6, 70.42e6, 16.07e-12, celsius=27.0)

    # Run the noise sweep
    print("simulating bandpass_resistor_noise.sp, noise at o2 from 100 Hz to 2 kHz, 27 C")
    output = run_case(tmp_path, "bandpass_resistor_noise.sp", cascade_values(net))
    found = read_values(output, ("band_start", "band_stop", "band_points", "noise_rms"))

    # Check the integration band
    print(f"ngspice band: {found['band_start']:g} Hz to {found['band_stop']:g} Hz in {found['band_points']:g} points")
    assert found["band_start"] == pytest.approx(100.0, rel=1e-6)
    assert found["band_stop"] == pytest.approx(2000.0, rel=1e-6)

    # Compare the RMS noise
    rms, shares = net.integrated_noise(100.0, 2000.0)
    compare("output noise", rms * 1e6, found["noise_rms"] * 1e6, "uV rms")
    print("python shares: " + ", ".join(f"{name} {share:.3f}" for name, share in shares.items()))
    assert found["noise_rms"] == pytest.approx(rms, rel=0.01)


# Distortion of the gm-C cascade
def calibrated_cascade(peak: float):
    """The calibrated design, its network, and the deck parameters that drive it to peak at the output."""
    c1_low, c2_low, c_high = 16.072e-12, 8.036e-12, 16.072e-12
    wiring_c, load_c, load_r = 1e-12, 20e-12, 10e6

    # The follower gm is 2 pi 30 kHz times each follower's load, as the study sets it.
    loads = bandpass.follower_loads(c1_low, c_high, wiring_c, load_c)
    follower_gm = tuple(2 * math.pi * 30e3 * load for load in loads)
    design = bandpass.Design(c1_low, c2_low, c_high, 82.17e-9, 28.40e-9, 14.20e-9, 100.0, follower_gm, 100.0,
                             wiring_c, load_c, load_r)
    net = bandpass.gm_c_cascade(design)
    print("follower gm: " + ", ".join(f"{gm * 1e6:.4f} uS" for gm in follower_gm))
    params = {
        "gm_low": design.gm_low, "gm1_high": design.gm1_high, "gm2_high": design.gm2_high,
        "gm_over_go": design.gm_over_go, "gm_f1": follower_gm[0], "gm_f2": follower_gm[1], "gm_f3": follower_gm[2],
        "follower_gain": design.follower_gain, "c1_low": c1_low, "c2_low": c2_low, "c_high": c_high,
        "wiring_c": wiring_c, "load_c": load_c, "load_r": load_r,
        "amplitude": peak / abs(net.response([F_MID])[0]),
    }
    return net, params


def test_hd3_against_transient(tmp_path):
    # Drive for 200 mVpp at the output
    peak, linear_range = 0.1, 0.2196
    net, params = calibrated_cascade(peak)
    params["vl"] = linear_range
    amplitude = params["amplitude"]

    # Run the small-signal point and the transient
    print(f"simulating bandpass_gmc_hd3.sp, {amplitude * 1e3:.3f} mV peak at {F_MID} Hz, VL = {linear_range} V")
    output = run_case(tmp_path, "bandpass_gmc_hd3.sp", params)
    found = read_values(output, ("gain_db", "window_start", "window_stop", "window_points", "fundamental", "hd3"))

    # Compare the small-signal gain
    compare(f"gain at {F_MID} Hz", network.gain_db(net, F_MID), found["gain_db"], "dB")
    assert abs(found["gain_db"] - network.gain_db(net, F_MID)) < 0.01

    # Check the window and the swing
    print(f"window: {found['window_start'] * 1e3:g} ms to {found['window_stop'] * 1e3:g} ms, "
          f"{found['window_points']:g} points, fundamental {found['fundamental'] * 1e3:.2f} mV peak")
    assert found["window_start"] == pytest.approx(8e-3, rel=1e-6)
    assert found["window_stop"] - found["window_start"] == pytest.approx(4 / F_MID, rel=1e-5)
    assert found["window_points"] == 2000
    assert found["fundamental"] == pytest.approx(peak, rel=0.02)

    # Compare the third harmonic
    model = analysis.third_harmonic(net, F_MID, peak, {name: linear_range for name in TRANSCONDUCTORS})
    compare("HD3", 20 * math.log10(model.hd3), 20 * math.log10(found["hd3"]), "dB")
    assert abs(20 * math.log10(found["hd3"] / model.hd3)) < 1.5


# Second harmonic of the gm-C cascade from the high-pass gm2 alone
def test_hd2_against_transient(tmp_path):
    # A square-law term of b = 0.5 / V gives the cell an HD2 of b a / 2, -31.6 dB at 104.6 mV peak
    square, row_peak, peak = 0.5, 0.1046, 0.1
    net, params = calibrated_cascade(peak)
    params["square"] = square
    amplitude = params["amplitude"]
    print(f"simulating bandpass_gmc_hd2.sp, {amplitude * 1e3:.3f} mV peak at {F_MID} Hz, b = {square} / V")
    output = run_case(tmp_path, "bandpass_gmc_hd2.sp", params)
    found = read_values(output, ("gain_db", "window_start", "window_stop", "window_points", "fundamental", "hd2"))
    assert found["window_points"] == 2000
    assert found["fundamental"] == pytest.approx(peak, rel=0.02)

    # Compare the second harmonic with the study's weight for gm2H
    model = analysis.second_harmonic(net, F_MID, peak, row_peak, ["gm2H"])
    expected = model.weight["gm2H"] * square * row_peak / 2
    compare("HD2", 20 * math.log10(expected), 20 * math.log10(found["hd2"]), "dB")
    assert abs(20 * math.log10(found["hd2"] / expected)) < 0.5


# MIM unit at the cap corners
def test_cap_spread_against_kit_simulation(tmp_path):
    library = kit_library()
    text = library.read_text()

    # Check which cap file each library reads
    # tt reads the nominal MIM parameters, ll the low ones and hh the high ones.
    corners = {"tt": "cap_nom", "ll": "cap_low", "hh": "cap_high"}
    for name, cap in corners.items():
        section = re.search(rf"^\.lib {name}\s*$(.*?)^\.endl {name}\s*$", text, re.M | re.S)
        if section is None:
            pytest.fail(f"{library} has no '.lib {name}' section")
        included = re.findall(r"^\.include continuous/parameters_(cap_\w+)\.spice\s*$", section.group(1), re.M)
        print(f"library {name} reads " + ", ".join(f"parameters_{file}.spice" for file in included))
        assert included == [cap]

    # Run the three libraries side by side
    print("simulating mim_unit.sp under tt, ll and hh")
    with ThreadPoolExecutor(len(corners)) as pool:
        outputs = pool.map(lambda name: run_case(tmp_path / name, "mim_unit.sp", {}, (library, name)), corners)
        simulated = {corners[name]: read_values(output, ("capacitance",))["capacitance"]
                     for name, output in zip(corners, outputs)}

    # Compare each unit
    expected = {name: corner.unit(10.0) for name, corner in kitdata.mim_corners().items()}
    for name in corners.values():
        compare(f"{name} unit", expected[name] * 1e15, simulated[name] * 1e15, "fF")
        assert simulated[name] == pytest.approx(expected[name], rel=2e-3)

    # Compare the spread
    for name, percent in (("cap_low", -12.66), ("cap_high", 13.60)):
        model = 100 * (expected[name] / expected["cap_nom"] - 1)
        found = 100 * (simulated[name] / simulated["cap_nom"] - 1)
        compare(f"{name} against nominal", model, found, "%")
        assert abs(found - model) < 0.05
        assert abs(found - percent) < 0.05


# Refuse output without one clean value line
@pytest.mark.parametrize("output", [
    pytest.param("", id="empty"),
    pytest.param("Note: Simulation executed from .control section\n", id="missing"),
    pytest.param("hd3 = \n", id="no_number"),
    pytest.param("hd3 = abc\n", id="text"),
    pytest.param("hd3 = nan\n", id="nan"),
    pytest.param("hd3 = inf\n", id="inf"),
    pytest.param("hd3 = 0.0041\nhd3 = 0.0041\n", id="twice"),
])
def test_read_values_refuses_garbled_output(output):
    with pytest.raises(ValueError):
        read_values(output, ("hd3",))


def test_read_values_reads_echo_and_meas_lines():
    output = "f_low               =  1.950176e+02\nnoise_rms = 3.8317E-05\n"
    assert read_values(output, ("f_low", "noise_rms")) == {"f_low": 195.0176, "noise_rms": 3.8317e-05}
