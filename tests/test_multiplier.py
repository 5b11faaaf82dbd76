# Kit multiplier check in ngspice

import re
from pathlib import Path

import pytest
from ngspice_run import kit_library, read_values, run_deck

from renlet.kit import device

CORNER = "tt"


def parse_ratio(output: str) -> float:
    """The value of the one 'ratio = ...' line that the deck echoes."""
    return read_values(output, ("ratio",))["ratio"]


def kit_models() -> Path:
    """The kit's combined model library, which must hold the corner."""
    library = kit_library()
    if not re.search(rf"^\.lib {CORNER}\s*$", library.read_text(), re.M):
        pytest.fail(f"{library} has no '.lib {CORNER}' corner")
    return library


# Compare m fingers with one finger of the same size
@pytest.mark.parametrize("name, w, l, m", [("nfet_01v8", "2", "1", 4), ("pfet_01v8", "4", "4", 2)])
def test_multiplier_scales_current(tmp_path, name, w, l, m):
    models = kit_models()
    model = device(name).model
    # Tie a pfet's source and body to 1.8 V so that both polarities see |Vgs| = |Vds| = 0.9 V.
    rail = "0" if device(name).polarity == "n" else "vdd"
    deck = f"""* multiplier check: {model} m={m} against m=1
.lib {models} {CORNER}
Vdd vdd 0 1.8
Vg g 0 0.9
V1 d1 0 0.9
V2 d2 0 0.9
X1 d1 g {rail} {rail} {model} W={w} L={l} m={m}
X2 d2 g {rail} {rail} {model} W={w} L={l} m=1
.control
op
let ratio = i(v1) / i(v2)
echo "ratio = $&ratio"
.endc
.end
"""
    print(f"simulating {model} W={w} L={l} m={m}")
    ratio = parse_ratio(run_deck(tmp_path, "multiplier.sp", deck))
    print(f"{name}: ratio = {ratio}, expected {m}")
    assert abs(ratio / m - 1) < 1e-3


# Refuse output without one clean ratio line
@pytest.mark.parametrize("output", [
    "",
    "Note: Simulation executed from .control section\n",
    "ratio = \n",
    "ratio = abc\n",
    "ratio = nan\n",
    "ratio = 4\nratio = 4\n",
])
def test_parse_ratio_refuses_garbled_output(output):
    with pytest.raises(ValueError):
        parse_ratio(output)


def test_parse_ratio_reads_value():
    assert parse_ratio("Doing analysis\nratio = 4.00012\n") == 4.00012
