"""Hand formulas of the beta-multiplier core"""

import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(kelvin):
    return BOLTZMANN * kelvin / CHARGE


def log_ratio_current(n_over_m, ratio, ohms, kelvin):
    """I = (n/m) U_T ln K / R of a weak-inversion core with grounded bulks."""
    return n_over_m * thermal_voltage(kelvin) * math.log(ratio) / ohms


def slope_ratio(source_voltage, ratio, kelvin):
    """n/m that puts V_R across the resistor, from the same law."""
    return source_voltage / (thermal_voltage(kelvin) * math.log(ratio))


def series_tc(parts):
    """First-order TC of resistors in series, from (ohms, tc1) pairs."""
    total = sum(ohms for ohms, _ in parts)
    if total <= 0:
        raise ValueError("a series string needs a positive resistance")
    return sum(ohms * tc for ohms, tc in parts) / total


def pair_sigma(threshold_sigma, ratio, slope):
    """Relative sigma of I from a unit M1 and K units of M2 that each match it.

    slope is d(ln I)/dV_T of M1 (1/(m V_R) by hand). Each unit of M2 then carries slope/K,
    so sigma = slope sigma_VT sqrt(1 + 1/K), which is A_VT sqrt(1.125/A1)/(m V_R) at K = 8.
    """
    return abs(slope) * threshold_sigma * math.sqrt(1 + 1 / ratio)
