# Bias branches and the methods of their benches

import re
from pathlib import Path

import pytest

from ngspice_run import kit_library, run_deck
from renlet.blocks import gallery
from renlet.blocks.bias import OUTPUTS, REFERENCE, BiasBranches, Ladder, ratio
from renlet.blocks.transconductor import Netlist, nfet, pfet
from renlet.emit import spice
from renlet.sizing import params
from renlet.units import GridError, UnitError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches/bias"
STANDIN = ROOT / "benches/methods/bias_standin.sp"
PORTS = ("ibias", "gm1l", "gm2la", "gm2lb", "gm1h", "gm2h", "flp", "fhp", "fout", "vdd", "vss")

# Held voltages of the benches: the middle of each load's range and its two ends
PIN_GM = (0.20, 0.325, 0.45)
PIN_F = (0.2, 0.55, 0.9)


# Describe the cell
def test_netlist():
    desc = BiasBranches()
    lines = desc.spice_lines()
    names = [line.split()[0] for line in lines]
    assert len(names) == len(set(names))
    for line in lines:
        params = dict(token.split("=") for token in line.split()[6:])
        assert params["mult"] == params["m"]
    assert desc.ports == PORTS
    nets = {net for line in lines for net in line.split()[1:5]}
    assert set(PORTS) <= nets

    # One kit line a level, nfets on ibias and pfets on the master's gate
    levels = len(desc.reference.levels) + len(desc.branch.levels) + len(desc.master.levels)
    levels += sum(len(ladder.levels) for ladder in desc.outputs.values())
    print(f"{len(lines)} device lines, {levels} levels, gate area {desc.gate_area_um2():.0f} um2")
    assert len(lines) == levels
    for line in lines:
        _, drain, gate, source, body, model = line.split()[:6]
        if model.endswith("nfet_01v8"):
            assert (gate, body) == ("ibias", "vss")
        else:
            assert model.endswith("pfet_01v8") and (gate, body) == ("pgate", "vdd")


def test_ladders_stack_from_the_rail():
    lines = {line.split()[0]: line.split() for line in BiasBranches().spice_lines()}
    first, last = lines["XMgm2h0"], lines["XMgm2h207"]
    assert first[1:5] == ["gm2h_1", "pgate", "vdd", "vdd"] and first[-1] == "m=2"
    assert last[1:5] == ["gm2h", "pgate", "gm2h_207", "vdd"] and last[-1] == "m=1"
    assert lines["XMflp0"][-1] == "m=5" and lines["XMflp6"][1:5] == ["flp", "pgate", "flp_6", "vdd"]
    assert lines["XMref0"][1:5] == ["ref_1", "ibias", "vss", "vss"]
    assert lines["XMbr21"][1:5] == ["pgate", "ibias", "br_21", "vss"]
    assert lines["XMpm31"][1:5] == ["pgate", "pgate", "pm_31", "vdd"]


def test_units_give_each_ratio():
    desc = BiasBranches()
    for output in OUTPUTS:
        error = desc.designed(output) / ratio(output) - 1
        print(f"{output}: {desc.designed(output):.5f} from the unit counts against {ratio(output):.5f} ({error:+.3%})")

        # The counts were chosen at ngspice's default gmin, where long ladders conduct more than
        # the series rule, 4.7 % more at 208 levels
        assert -0.05 < error < 0.01
    assert desc.designed("gm1l") == pytest.approx((22 / 22) * (16 / 32))
    assert desc.designed("flp") == pytest.approx(16 / (3 / 5 + 4 / 7))
    study = params.read()
    assert ratio("flp") == pytest.approx(study.bias["flp"] / study.reference)
    with pytest.raises(KeyError):
        ratio("nokit")


def test_ladder_squares():
    ladder = Ladder.of((2, 3), (1, 2))
    assert ladder.levels == (2, 2, 2, 1, 1)
    assert ladder.squares == pytest.approx(3.5)
    assert ladder.units == 8


@pytest.mark.parametrize("make, error, field", [
    pytest.param(lambda: Ladder(()), GridError, "one level", id="empty_ladder"),
    pytest.param(lambda: Ladder((2, 0)), GridError, "fingers", id="no_fingers"),
    pytest.param(lambda: Ladder((2, True)), UnitError, "fingers", id="bool_fingers"),
    pytest.param(lambda: Ladder((1.5,)), UnitError, "fingers", id="fraction_of_a_finger"),
    pytest.param(lambda: Ladder.of((2, 0)), GridError, "level", id="no_levels"),
    pytest.param(lambda: BiasBranches(nfet_unit=pfet("1", "20")), UnitError, "nfet_01v8", id="pfet_reference"),
    pytest.param(lambda: BiasBranches(pfet_unit=nfet("0.42", "10")), UnitError, "pfet_01v8", id="nfet_outputs"),
    pytest.param(lambda: BiasBranches(outputs={"gm1l": Ladder((1,))}), UnitError, "missing", id="missing_outputs"),
    pytest.param(lambda: BiasBranches(outputs={**{o: Ladder((1,)) for o in OUTPUTS}, "nokit": Ladder((1,))}),
                 UnitError, "unknown", id="unknown_output"),
    pytest.param(lambda: BiasBranches(outputs={o: (1,) for o in OUTPUTS}), UnitError, "Ladder", id="not_a_ladder"),
])
def test_malformed_raises(make, error, field):
    with pytest.raises(error) as caught:
        make()
    print(caught.value)
    assert field in str(caught.value)


def test_gallery_and_views():
    assert [desc.name for desc in gallery.GROUPS["bias"]] == ["bias_branches"]
    committed = (ROOT / "views/bias/bias_branches.spice").read_text()
    assert committed == spice(BiasBranches(), generator=gallery.GENERATOR)


# Keep the benches' numbers equal to the description's
def test_bench_ratios_are_the_cells():
    text = (BENCHES / "ratio.sp").read_text()
    found = re.findall(r"^\.csparam r_(\w+)=\{ib_(\w+)/iref\}$", text, re.M)
    assert sorted(found) == sorted((output, output) for output in OUTPUTS)
    study = params.read()
    assert study.reference == pytest.approx(REFERENCE, rel=1e-9)
    for output in OUTPUTS:
        assert study.bias[output] / study.reference == pytest.approx(ratio(output), rel=1e-9), output
    for bench in ("ratio.sp", "compliance.sp"):
        assert re.search(r"^Bref vdd \w+ i = iref \* ", (BENCHES / bench).read_text(), re.M), bench
    held = re.search(r"^\.param pin_gm=(\S+) pin_f=(\S+)$", text, re.M)
    assert [float(v) for v in held.groups()] == [PIN_GM[1], PIN_F[1]]
    ends = re.search(r"^\.param pin_gm_low=(\S+) pin_gm_high=(\S+) pin_f_low=(\S+) pin_f_high=(\S+)$",
                     (BENCHES / "compliance.sp").read_text(), re.M)
    assert [float(v) for v in ends.groups()] == [PIN_GM[0], PIN_GM[2], PIN_F[0], PIN_F[2]]


# Run a bench on the stand-in
def run_bench(folder: Path, bench: str, **values) -> dict[str, list[float]]:
    title, body = (BENCHES / bench).read_text().split("\n", 1)
    cell = STANDIN.read_text().replace("standin", "bias_branches")
    for name, value in values.items():
        cell, count = re.subn(rf"\b{name}=\S+", f"{name}={value!r}", cell)
        assert count == 1, name
    deck = "\n".join([title, f".lib {kit_library()} tt", ".param vdd=1.8", ".temp 27", f'.include "{params.FILE}"',
                      cell, body])
    output = run_deck(folder, bench, deck)
    found: dict[str, list[float]] = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M):
        found.setdefault(name, []).append(float(value))
    print(found)
    return found


ERRORS = {"gm1l": 0.005, "gm2la": -0.003, "gm2lb": 0.0, "gm1h": 0.012, "gm2h": -0.02, "flp": 0.008,
          "fhp": -0.007, "fout": 0.0025}


def test_ratio_method(tmp_path):
    gains = {f"g_{name}": ratio(name) * (1 + error) for name, error in ERRORS.items()}
    values = run_bench(tmp_path, "ratio.sp", **gains, r_flp=1e9)
    for name, error in ERRORS.items():
        expected = 100 * error
        if name == "flp":
            extra = (1.8 - PIN_F[1]) / 1e9
            expected = 100 * ((ratio(name) * (1 + error) * REFERENCE + extra) / (ratio(name) * REFERENCE) - 1)
        print(f"{name}: expected {expected:+.4f} %")
        assert values[f"err_{name}_pct"] == [pytest.approx(expected, abs=1e-4)]
    total = REFERENCE * (1 + sum(ratio(name) * (1 + error) for name, error in ERRORS.items())) + (1.8 - PIN_F[1]) / 1e9
    assert values["idd_na"] == [pytest.approx(total * 1e9, rel=1e-5)]
    assert values["branch_vds_mv"] == [pytest.approx(REFERENCE * 50e6 * 1e3, rel=1e-6)]


def test_ratio_method_reads_a_short_output(tmp_path):
    values = run_bench(tmp_path, "ratio.sp", g_gm2h=ratio("gm2h") * 0.5)
    assert values["err_gm2h_pct"] == [pytest.approx(-50.0, abs=1e-4)]
    assert values["err_gm1l_pct"] == [pytest.approx(0.0, abs=1e-4)]


def test_compliance_method(tmp_path):
    resistance = {"gm2h": 1e11, "fout": 2e9}
    values = run_bench(tmp_path, "compliance.sp", **{f"r_{name}": value for name, value in resistance.items()})
    for name, pins in (("gm2h", PIN_GM), ("fout", PIN_F)):
        low, middle, high = pins
        current = ratio(name) * REFERENCE + (1.8 - middle) / resistance[name]
        rise = 100 * (middle - low) / resistance[name] / current
        fall = -100 * (high - middle) / resistance[name] / current
        print(f"{name}: expected {fall:+.4f} % at {high} V and {rise:+.4f} % at {low} V")
        assert values[f"comp_{name}_pct"] == [pytest.approx(fall, rel=1e-3), pytest.approx(rise, rel=1e-3)]
    for name in ("gm1l", "flp"):
        assert values[f"comp_{name}_pct"] == [pytest.approx(0.0, abs=1e-6)] * 2


def test_bench_fails_without_its_cell(tmp_path):
    title, body = (BENCHES / "ratio.sp").read_text().split("\n", 1)
    deck = "\n".join([title, f".lib {kit_library()} tt", ".param vdd=1.8", ".temp 27", f'.include "{params.FILE}"',
                      body])
    with pytest.raises(pytest.fail.Exception):
        run_deck(tmp_path, "ratio.sp", deck)


# Copy the master in the cell's own unit and in a wider one
def width_deck(library: Path, corner: str, temp: int, desc: BiasBranches) -> str:
    copies = Netlist()
    desc.master.draw(copies, "same", desc.pfet_unit, "same", "pgate", "vdd")

    # Draw the master's W/L again in 1/20 units
    Ladder.of((1, 19)).draw(copies, "wide", pfet("1", "20"), "wide", "pgate", "vdd")
    return "\n".join([
        "* the master's copies in two unit widths", f".lib {library} {corner}", f".temp {temp}",
        "Vdd vdd 0 1.8", "Vss vss 0 0", f"Iref vdd ibias {REFERENCE:.6g}", "Vpin pin 0 0.55", "Vsame same pin 0",
        "Vwide wide pin 0",
        *desc.spice_lines(), *copies.lines,
        ".control", "op",
        f"let value = i(vsame) / {REFERENCE:.6g}", 'echo "same = $&value"',
        f"let value = i(vwide) / {REFERENCE:.6g}", 'echo "wide = $&value"',
        ".endc", ".end", ""])


def test_one_pfet_width_on_the_gate_line(tmp_path):
    desc = BiasBranches()
    found = {}
    for corner, temp in (("tt", 27), ("ss", 70)):
        output = run_deck(tmp_path / f"{corner}_{temp}", "width.sp", width_deck(kit_library(), corner, temp, desc))
        found[corner] = {name: float(value) for name, value in re.findall(r"^(same|wide) = (\S+)$", output, re.M)}
        print(f"{corner}_{temp}: copy in the cell's unit {found[corner]['same']:.4f}, in 1/20 units {found[corner]['wide']:.4f}")
    drift = {name: found["ss"][name] / found["tt"][name] - 1 for name in ("same", "wide")}
    print(f"from tt_27 to ss_70: {drift['same']:+.3%} in the cell's unit, {drift['wide']:+.3%} in 1/20 units")
    assert abs(drift["same"]) < 0.002
    assert abs(drift["wide"]) > 0.05


# Predict each output's mismatch from the cell's own gm/I
def probe_deck(library: Path, cell: Path, desc: BiasBranches) -> str:
    low_pass = OUTPUTS["gm1l"][1]
    return "\n".join([
        "* gm/I of the bias ladders and slope factors of their units", f".lib {library} tt", f".include {cell}",
        ".temp 27", "Vdd vdd 0 1.8", "Vgm gm 0 0.325", "Vf f 0 0.55",
        f"I1 vdd ib1 {REFERENCE:.6g}", f"I2 vdd ib2 {1.01 * REFERENCE:.6g}",
        "X1 ib1 gm gm gm gm gm f f f vdd 0 bias_branches", "X2 ib2 gm gm gm gm gm f f f vdd 0 bias_branches",
        "In1 vdd n1 0.1n", desc.nfet_unit.line("Xn1", "n1", "n1", "0", "0"),
        "In2 vdd n2 0.101n", desc.nfet_unit.line("Xn2", "n2", "n2", "0", "0"),
        "Ip1 p1 0 0.1n", desc.pfet_unit.line("Xp1", "p1", "p1", "vdd", "vdd"),
        "Ip2 p2 0 0.101n", desc.pfet_unit.line("Xp2", "p2", "p2", "vdd", "vdd"),
        f"Ic1 vdd c1 {low_pass:.6g}", "Xc1u c1 c1 c1m 0 sky130_fd_pr__nfet_01v8 W=16 L=1 mult=3 m=3",
        "Xc1l c1m c1 0 0 sky130_fd_pr__nfet_01v8 W=8 L=20 mult=3 m=3",
        f"Ic2 vdd c2 {1.01 * low_pass:.6g}", "Xc2u c2 c2 c2m 0 sky130_fd_pr__nfet_01v8 W=16 L=1 mult=3 m=3",
        "Xc2l c2m c2 0 0 sky130_fd_pr__nfet_01v8 W=8 L=20 mult=3 m=3",
        ".control", "op",
        "let value = ln(1.01) / (v(ib2) - v(ib1))", 'echo "nfet_gm_over_i = $&value"',
        "let value = ln(1.01) / (v(x1.pgate) - v(x2.pgate))", 'echo "pfet_gm_over_i = $&value"',
        "let value = ln(1.01) / (v(n2) - v(n1))", 'echo "nfet_weak = $&value"',
        "let value = ln(1.01) / (v(p1) - v(p2))", 'echo "pfet_weak = $&value"',
        "let value = ln(1.01) / (v(c2) - v(c1))", 'echo "cell_gm_over_i = $&value"',
        ".endc", ".end", ""])


def test_predicted_mismatch(tmp_path):
    from renlet.sizing import mismatch

    ut = 0.025852
    cell = tmp_path / "bias_branches.spice"
    cell.write_text(spice(BiasBranches(), generator=gallery.GENERATOR))
    output = run_deck(tmp_path, "probe.sp", probe_deck(kit_library(), cell, BiasBranches()))
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}
    assert len(found) == 5 and all(value > 0 for value in found.values()), found
    n_slope, p_slope = 1 / (found["nfet_weak"] * ut), 1 / (found["pfet_weak"] * ut)
    print(f"gm/I: nfet ladders {found['nfet_gm_over_i']:.3f} /V (n {n_slope:.3f}), pfet ladders "
          f"{found['pfet_gm_over_i']:.3f} /V (n {p_slope:.3f}), gm_triplet's reference {found['cell_gm_over_i']:.3f} /V")

    # Build the chain from ibias to each output, and on to a low-pass cell's tail
    desc, kit = BiasBranches(), mismatch.Kit()

    def stage(device, unit, ladder, gm_over_i, slope):
        levels = tuple(mismatch.Level(unit.w.um, unit.l.um, fingers) for fingers in ladder.levels)
        return mismatch.Stage(device, levels, gm_over_i, slope)

    shared = [stage("nfet_01v8", desc.nfet_unit, desc.reference, found["nfet_gm_over_i"], n_slope),
              stage("nfet_01v8", desc.nfet_unit, desc.branch, found["nfet_gm_over_i"], n_slope),
              stage("pfet_01v8", desc.pfet_unit, desc.master, found["pfet_gm_over_i"], p_slope)]
    cell_slope = 1 / (found["cell_gm_over_i"] * ut)

    def composite(units):
        return mismatch.Stage("nfet_01v8", (mismatch.Level(8, 20, units), mismatch.Level(16, 1, units)),
                              found["cell_gm_over_i"], cell_slope)

    print("output  continuous  binned   to a 2-unit tail of gm_triplet, continuous  binned")
    for output in OUTPUTS:
        chain = shared + [stage("pfet_01v8", desc.pfet_unit, desc.outputs[output], found["pfet_gm_over_i"], p_slope)]
        errors = {model_set: mismatch.chain_error(kit, model_set, chain, ut) for model_set in mismatch.MODEL_SETS}
        line = f"{output:7s} {errors['continuous']:9.3%} {errors['binned']:8.3%}"
        if output.startswith("gm"):
            whole = {model_set: mismatch.chain_error(kit, model_set, chain + [composite(3), composite(2)], ut)
                     for model_set in mismatch.MODEL_SETS}
            line += f"   {whole['continuous']:9.3%} {whole['binned']:8.3%}"
        print(line)
        assert errors["continuous"] <= 0.0048
        assert errors["binned"] <= 0.0055
