# Sizing targets and parameters

from __future__ import annotations

import math
from dataclasses import dataclass, fields, replace


# Targets in dB that may be zero or negative
SIGNED = ("gain_min_db", "gain_max_db", "thd_limit_db")


class SizingError(ValueError):
    """A sizing target or parameter that the study cannot use."""


@dataclass(frozen=True)
class Targets:
    """Every input of the sizing study, in SI units unless the name says otherwise."""

    # Specification windows of the band-pass
    f_low_spec: float = 200.0
    f_high_spec: float = 1200.0
    f_low_min: float = 160.0
    f_low_max: float = 240.0
    f_high_min: float = 960.0
    f_high_max: float = 1440.0
    gain_min_db: float = -1.5
    gain_max_db: float = 1.0
    f_mid: float = 489.9
    dr_min_db: float = 50.0
    thd_limit_db: float = -40.0
    noise_band: tuple[float, float] = (100.0, 2000.0)

    # Shares of the corner budget, multiplied
    share_reference: float = 0.02
    share_gm: float = 0.01
    share_mismatch: float = 0.025

    # MIM unit and capacitors, as unit counts
    mim_unit_um: float = 10.0
    lp_c2_units: int = 39
    hp_c_units: int = 78

    # Transconductor: gm_triplet's linear range and output conductance budgets
    linearisation: float = 3.5
    gm_over_go: float = 100.0

    # gm_triplet in signoff/transconductor.toml on 2026-12-25 at its three bias currents (at 27 C): gm at
    # tt_27, and the 3 dB bandwidth and input capacitance at their worst corners (sf_0 and fs_0 at 1.62 V). Its
    # noise row allows an excess of 8.51, and the worst that the same run measured at any current is 6.79
    cell_bias: tuple[float, ...] = (0.8152e-9, 1.630e-9, 4.717e-9)
    cell_gm: tuple[float, ...] = (14.802e-9, 29.124e-9, 82.177e-9)
    cell_bandwidth: tuple[float, ...] = (3.81e3, 6.57e3, 15.4e3)
    cell_input_c: tuple[float, ...] = (0.668e-12, 0.682e-12, 0.708e-12)
    noise_excess: float = 8.51
    cell_noise_excess: float = 6.79

    # Followers, loads and wiring
    follower_gbw: float = 30e3
    follower_gain: float = 100.0
    # Tail current over 2 UT gm that a follower needs for its gain-bandwidth at the worst corner: the
    # follower's sign-off run of 2026-12-25 reached 30.2 kHz to 30.7 kHz at fs_0 and 1.62 V with its tails
    # 25 % above 2 x 1.210 UT gm, and 30.9 kHz to 31.9 kHz at 30 % above
    follower_slope: float = 1.58
    follower_tail_per_bias: float = 4.0
    wiring_c: float = 1e-12
    load_c: float = 20e-12
    load_r: float = 10e6

    # Output swing
    thd_swing_vpp: float = 0.2
    # Kept below the THD row for corners and mismatch when the row is shared between HD2 and HD3
    thd_margin_db: float = 1.0
    full_swing_vpp: float = 0.29

    # Bias
    reference_current: float = 10e-9
    supply_allowance: float = 0.05
    mirror_error: float = 0.006
    mirror_w: float = 20.0
    mirror_l: float = 20.0
    temperature: float = 27.0

    # Devices of the headroom probe
    input_w: float = 2.0
    input_l: float = 8.0
    follower_input_w: float = 20.0
    follower_input_l: float = 1.0
    saturation_v: float = 0.1
    headroom_peak: float = 0.17
    vcm_estimate: float = 0.82

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            values = value if isinstance(value, tuple) else (value,)
            for number in values:
                if isinstance(number, bool) or not isinstance(number, (int, float)):
                    raise SizingError(f"{item.name} must be a number, got {number!r}")
                if not math.isfinite(number):
                    raise SizingError(f"{item.name} must be finite, got {number!r}")
                if number <= 0 and item.name not in SIGNED:
                    raise SizingError(f"{item.name} must be larger than zero, got {number!r}")
        for name in ("lp_c2_units", "hp_c_units"):
            if not isinstance(getattr(self, name), int):
                raise SizingError(f"{name} must be a whole number of MIM units")
        if self.gain_min_db >= self.gain_max_db:
            raise SizingError(f"gain window {self.gain_min_db} dB to {self.gain_max_db} dB must run upwards")
        if self.thd_limit_db >= 0:
            raise SizingError(f"THD limit {self.thd_limit_db} dB must lie below 0 dB")
        if self.f_low_spec >= self.f_high_spec:
            raise SizingError(f"f_low_spec {self.f_low_spec} Hz must lie below f_high_spec {self.f_high_spec} Hz")
        if not self.f_low_min < self.f_low_spec < self.f_low_max < self.f_high_min < self.f_high_spec < self.f_high_max:
            raise SizingError("the corner windows must hold their targets and must not overlap")
        tables = (self.cell_bias, self.cell_gm, self.cell_bandwidth, self.cell_input_c)
        if len({len(table) for table in tables}) != 1 or len(self.cell_bias) < 2:
            raise SizingError("the cell's bias, gm, bandwidth and input capacitance tables need two or more points each, one for each bias")
        for table in (self.cell_bias, self.cell_gm):
            if any(b <= a for a, b in zip(table, table[1:])):
                raise SizingError(f"the cell's bias and gm tables must rise point by point, got {table}")
        if len(self.noise_band) != 2 or not self.noise_band[0] < self.noise_band[1]:
            raise SizingError(f"noise band {self.noise_band} must run upwards")
        if self.mim_unit_um < 10.0:
            raise SizingError(f"MIM unit {self.mim_unit_um} um is below the 10 um that the corner budget assumes")
        if self.linearisation < 1.0:
            raise SizingError(f"linearisation factor {self.linearisation} must be 1 or more")
        if self.thd_swing_vpp >= self.full_swing_vpp:
            raise SizingError("the THD swing must lie below the 1 % THD swing")
        if not -50.0 <= self.temperature <= 150.0:
            raise SizingError(f"temperature {self.temperature} C is outside the kit's range")
        for name in ("share_reference", "share_gm", "share_mismatch", "mirror_error"):
            if getattr(self, name) >= 0.5:
                raise SizingError(f"{name} {getattr(self, name)} must be a fraction below 0.5")

    def changed(self, **changes) -> "Targets":
        names = {item.name for item in fields(self)}
        unknown = sorted(set(changes) - names)
        if unknown:
            raise SizingError(f"unknown target: {', '.join(unknown)}")
        return replace(self, **changes)


def parse_setting(text: str, base: Targets) -> dict:
    """One NAME=VALUE override from the command line, typed like the default."""
    if "=" not in text:
        raise SizingError(f"a setting must read NAME=VALUE, got {text!r}")
    name, value = (part.strip() for part in text.split("=", 1))
    if not name:
        raise SizingError(f"a setting must name its target before '=', and the target in {text!r} is empty")
    if not hasattr(base, name):
        raise SizingError(f"unknown target: {name}")
    default = getattr(base, name)
    try:
        if isinstance(default, tuple):
            parsed = tuple(float(part) for part in value.split(","))
        elif isinstance(default, int):
            parsed = _whole(name, value)
        else:
            parsed = float(value)
    except SizingError:
        raise
    except ValueError:
        raise SizingError(f"{name}: {value!r} is not a number") from None
    return {name: parsed}


def _whole(name: str, text: str) -> int:
    """A whole number, also when written with a zero fraction (39.0)."""
    number = float(text)
    if not number.is_integer():
        raise SizingError(f"{name}: {text!r} is not a whole number")
    return int(number)
