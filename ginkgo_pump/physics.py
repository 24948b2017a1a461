"""Physical constants and finite numbers"""

import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
VACUUM_PERMITTIVITY = 8.8541878128e-12


class ModelDomainError(ArithmeticError):
    """A law or model value that is not a finite number; a crash, never a result."""


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


def finite(value, what):
    """value, or ModelDomainError when it is NaN or infinite."""
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelDomainError(f"{what} is {value!r}, not a finite number")
    return value
