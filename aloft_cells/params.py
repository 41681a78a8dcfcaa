# ------------------------------------------------------------------
# params.py     parameter checks shared by the generators
# ------------------------------------------------------------------

import math
import numbers

from . import kit


class ParameterError(ValueError):
    def __init__(self, name, message):
        super().__init__(f"{name}: {message}")
        self.name = name


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ParameterError(name, f"{value!r} is not a number")
    return value


def count(name, value, least=1):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ParameterError(name, f"{value!r} is not a whole number")
    if value < least:
        raise ParameterError(name, f"{value} is below {least}")
    return int(value)


def even(name, value, least=2):
    value = count(name, value, least)
    if value % 2:
        raise ParameterError(name, f"{value} is odd; the pattern needs an even count")
    return value


def units_per_side(name, value):
    """A count of units per side that A B B A rows can hold: even, at least 2."""
    value = count(name, value)
    if value % 2:
        raise ParameterError(name, f"{value} units per side cannot form A B B A rows; the count must be even (2, 4, 6, ...)")
    return value


def emitters(name, value):
    value = count(name, value)
    if not kit.NPN_NX_MIN <= value <= kit.NPN_NX_MAX:
        raise ParameterError(name, f"{value} is outside {kit.NPN_NX_MIN} to {kit.NPN_NX_MAX}")
    return value


def spacing(name, value):
    value = _number(name, value)
    if value < 0:
        raise ParameterError(name, f"{value} um is negative")
    return value


def length(name, value, least):
    value = _number(name, value)
    if value < least:
        raise ParameterError(name, f"{value} um is below {least} um")
    return value


def resistance(name, value, least):
    value = _number(name, value)
    if value < least:
        raise ParameterError(name, f"{value} ohm is below {least} ohm")
    return value


def kit_name(value):
    try:
        return kit.check_kit(value)
    except ValueError as error:
        raise ParameterError("kit", f"'{value}' is not served; only {kit.KIT} is") from error
