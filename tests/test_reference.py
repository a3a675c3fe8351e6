import math

import pytest

from grelna import reference

TEMP_C = 27
UT = reference.thermal_voltage(TEMP_C)


def gm_id_at(coefficient, slope=1.2):
    root = math.sqrt(coefficient)
    return (1 - math.exp(-root)) / root / (slope * UT)


def test_thermal_voltage_at_room_temperature():
    assert reference.thermal_voltage(26.85) == pytest.approx(0.025852, rel=1e-4)


@pytest.mark.parametrize("coefficient", [1e-4, 0.1, 1.0, 3.4, 10.0, 300.0])
def test_inversion_coefficient_inverts_the_ekv_form(coefficient):
    assert reference.inversion_coefficient(gm_id_at(coefficient), 1.2, TEMP_C) == pytest.approx(coefficient, rel=1e-6)


def test_inversion_coefficient_at_the_limits_of_the_forms():
    # deep in strong inversion gm n UT / ID is 1/sqrt(IC)
    assert reference.inversion_coefficient(1 / (30 * 1.2 * UT), 1.2, TEMP_C) == pytest.approx(900, rel=1e-9)
    assert reference.inversion_coefficient(0.999 / (1.2 * UT), 1.2, TEMP_C) < 1e-5


@pytest.mark.parametrize("coefficient, expected", [(0.0999, "weak"), (0.1, "moderate"), (10.0, "moderate"),
                                                   (10.01, "strong")])
def test_region_at_its_bounds(coefficient, expected):
    assert reference.region(coefficient) == expected


@pytest.mark.parametrize("coefficient, form, value", [(0.999, "weak", math.log(4) / 1.15), (1.0, "strong", 1.0)])
def test_closed_form_on_both_sides_of_its_switch(coefficient, form, value):
    assert reference.closed_form(4, 1.15, coefficient) == (form, pytest.approx(value))


def test_closed_forms_order_with_k():
    assert reference.closed_form(9, 1.2, 5)[1] > reference.closed_form(4, 1.2, 5)[1]
    assert reference.closed_form(4, 1.2, 0.01)[1] < reference.closed_form(9, 1.2, 0.01)[1]


@pytest.mark.parametrize("gm_id, slope, words", [
    (1 / (1.2 * UT), 1.2, "lies past the weak-inversion limit"),
    (1.0001 / (1.2 * UT), 1.2, "lies past the weak-inversion limit"),
    (-15, 1.2, "gm/ID must be a positive number"),
    (float("nan"), 1.2, "gm/ID must be a positive number"),
    (15, 0.95, "slope factor 0.95 is below 1"),
    (15, float("inf"), "slope factor must be a positive number"),
])
def test_bad_operating_point_is_refused(gm_id, slope, words):
    with pytest.raises(reference.ClosedFormError, match=words):
        reference.inversion_coefficient(gm_id, slope, TEMP_C)


def test_closed_form_refuses_no_ratio():
    with pytest.raises(reference.ClosedFormError, match="K = 1 gives"):
        reference.closed_form(1, 1.2, 5)
