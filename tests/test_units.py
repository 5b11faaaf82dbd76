# Unit and grid checks

import pytest

from renlet.units import Capacitance, Current, GridError, Length, UnitError, Voltage, positive_length


# Reject lengths off the 5 nm grid
@pytest.mark.parametrize("make", [
    lambda: Length.from_um("0.0025"),
    lambda: Length.from_um("1.0025"),
    lambda: Length(1002),
])
def test_off_grid_length_raises(make):
    with pytest.raises(GridError):
        make()


def test_grid_lengths_are_whole_nm():
    print("from_um on grid")
    assert Length.from_um("1.005").nm == 1005
    assert Length.from_um("0.15") == Length(150)


# Reject zero and negative widths and gate lengths
@pytest.mark.parametrize("name", ["finger width", "gate length"])
@pytest.mark.parametrize("value", ["0", 0, Length(0), "-1", Length(-5)])
def test_non_positive_length_raises(name, value):
    with pytest.raises(GridError, match=name):
        positive_length(name, value)


def test_float_nm_raises():
    with pytest.raises(UnitError):
        Length(1000.0)


# Reject values that are not finite numbers, naming the field
NOT_FINITE = [
    pytest.param("abc", id="text"),
    pytest.param("", id="empty"),
    pytest.param("1/0", id="divide_by_zero"),
    pytest.param(float("nan"), id="nan"),
    pytest.param(float("inf"), id="inf"),
    pytest.param(float("-inf"), id="minus_inf"),
    pytest.param("nan", id="nan_text"),
]


@pytest.mark.parametrize("value", NOT_FINITE)
def test_from_um_refuses_non_finite(value):
    with pytest.raises(UnitError, match="finger width") as caught:
        Length.from_um(value, "finger width")
    print(f"{value!r}: {caught.value}")


@pytest.mark.parametrize("name", ["finger width", "gate length"])
@pytest.mark.parametrize("value", NOT_FINITE)
def test_positive_length_refuses_non_finite(name, value):
    with pytest.raises(UnitError, match=name) as caught:
        positive_length(name, value)
    print(f"{name} {value!r}: {caught.value}")


@pytest.mark.parametrize("make", [
    pytest.param(lambda: Voltage(float("nan")), id="voltage_nan"),
    pytest.param(lambda: Voltage(float("-inf")), id="voltage_minus_inf"),
    pytest.param(lambda: Current(float("inf")), id="current_inf"),
    pytest.param(lambda: Capacitance(float("nan")), id="capacitance_nan"),
    pytest.param(lambda: Voltage(10 ** 400), id="voltage_past_float"),
    pytest.param(lambda: Voltage(1e308) * 10, id="voltage_overflow"),
])
def test_non_finite_quantity_raises(make):
    with pytest.raises(UnitError) as caught:
        make()
    print(caught.value)


# Reject mixed kinds
@pytest.mark.parametrize("left, right", [
    (Length(5), Voltage(1.0)),
    (Voltage(1.0), Length(5)),
    (Voltage(1.0), Current(1e-3)),
    (Current(1e-3), Voltage(1.0)),
])
def test_mixed_kinds_raise(left, right):
    print(f"mixing {type(left).__name__} with {type(right).__name__}")
    with pytest.raises(UnitError):
        left + right
    with pytest.raises(UnitError):
        left - right
    with pytest.raises(UnitError):
        left < right
    with pytest.raises(UnitError):
        left >= right


def test_products_of_kinds_raise():
    with pytest.raises(UnitError):
        Voltage(0.9) * Length(150)
    with pytest.raises(UnitError):
        Length(150) * Voltage(0.9)
    with pytest.raises(UnitError):
        Length(150) * 1.5
    with pytest.raises(UnitError):
        Voltage(0.9) / Length(150)
    with pytest.raises(UnitError):
        Voltage(0.9) / Current(1e-6)


def test_scaling():
    assert Length(150) * 3 == Length(450)
    assert 2 * Length(150) == Length(300)
    assert Voltage(0.9) * 2 == Voltage(1.8)
    assert Current(1e-3) / 4 == Current(2.5e-4)


def test_capacitance_ratio_is_plain_float():
    ratio = Capacitance(3e-15) / Capacitance(1.5e-15)
    assert type(ratio) is float
    assert ratio == pytest.approx(2.0)
    with pytest.raises(UnitError):
        Capacitance(1e-15) / Voltage(1.0)
