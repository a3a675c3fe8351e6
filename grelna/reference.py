import math

from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# bounds of moderate inversion in the inversion coefficient (EKV)
WEAK_BELOW = 0.1
STRONG_ABOVE = 10.0


class ClosedFormError(ValueError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def inversion_coefficient(gm_id, slope, temp_c):
    """The EKV inversion coefficient of a device from its gm/ID in 1/V and its slope factor n, from
    gm n UT / ID = (1 - exp(-sqrt(IC))) / sqrt(IC), which is 1 in weak and 1/sqrt(IC) in strong inversion."""
    for name, value in (("gm/ID", gm_id), ("slope factor", slope)):
        if not math.isfinite(value) or value <= 0:
            raise ClosedFormError(f"the {name} must be a positive number, not {value!r}")
    if slope < 1:
        raise ClosedFormError(f"the slope factor {slope:g} is below 1, which no MOS device has")
    ratio = gm_id * slope * thermal_voltage(temp_c)
    if ratio >= 1:
        raise ClosedFormError(f"gm/ID = {gm_id:g} /V with n = {slope:g} at {temp_c:g} C lies past the weak-inversion "
                              f"limit 1/(n UT) = {1 / (slope * thermal_voltage(temp_c)):.4g} /V")
    root = brentq(lambda q: (1 - math.exp(-q)) / q - ratio, 1e-9, 1e6, xtol=1e-12)
    return root ** 2


def region(coefficient):
    if coefficient < WEAK_BELOW:
        return "weak"
    if coefficient > STRONG_ABOVE:
        return "strong"
    return "moderate"


def closed_form(k, slope, coefficient):
    """The beta multiplier's gm of its unit device times Rs, in the form that applies: 2 (1 - 1/sqrt(K)) from an
    inversion coefficient of 1 up, the middle of moderate inversion, and ln K / n below it."""
    if k <= 1:
        raise ClosedFormError(f"K = {k:g} gives the beta multiplier no ratio")
    if coefficient >= 1:
        return "strong", 2 * (1 - 1 / math.sqrt(k))
    return "weak", math.log(k) / slope
