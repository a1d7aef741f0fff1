import math
import numbers

import pint

ureg = pint.UnitRegistry()
Quantity = ureg.Quantity

nm = ureg.nanometer
um = ureg.micrometer


class UnitError(ValueError):
    pass


def length_nm(value, what="length"):
    """A pint length as a whole number of nanometres."""
    if not isinstance(value, Quantity):
        raise UnitError(f"{what} must be a length with a unit, such as 0.5*um, not {value!r}")
    if not value.check("[length]"):
        raise UnitError(f"{what} must be a length, not {value.units}")
    magnitude = value.magnitude
    if not isinstance(magnitude, numbers.Real):
        raise UnitError(f"{what} must be one real number with a length unit, not {value}")
    exact = value.to(nm).magnitude
    if not math.isfinite(exact):
        raise UnitError(f"{what} {value} is not a finite length")
    whole = round(exact)
    if abs(exact - whole) > 1e-6:
        raise UnitError(f"{what} of {value} is not a whole number of nanometres")
    return int(whole)


def spice_um(nanometres):
    """Nanometres written as a SPICE length in microns, such as 0.5u."""
    text = f"{nanometres / 1000:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"
