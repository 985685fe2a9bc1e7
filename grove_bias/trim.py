"""Production trim code."""

import math
import numbers
from decimal import ROUND_CEILING, ROUND_FLOOR, Decimal

FIXED_LSB = 94
CENTRE_CODE = 32
CODE_COUNT = 64
TARGET_AMPS = 10e-6

# significant digits of the printed range ends
RANGE_DIGITS = 5


def _positive_current(value, name):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number in amperes, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value!r}")
    if value <= 0.0:
        raise ValueError(f"{name} must be positive, got {value!r} A")
    return value


def _code(value):
    if value is None:
        raise ValueError("trim code is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"trim code must be an integer, got {value!r}")
    code = int(value)
    if not 0 <= code < CODE_COUNT:
        raise ValueError(f"trim code {code} is outside 0..{CODE_COUNT - 1}")
    return code


def predicted_current(i_code32, code):
    """Output current at a code, scaled from the current measured at code 32.

    The DAC gives I(code) = I_LSB * (94 + code), so I_LSB = I(32) / 126.
    """
    i_code32 = _positive_current(i_code32, "current at code 32")
    code = _code(code)
    return i_code32 * (FIXED_LSB + code) / (FIXED_LSB + CENTRE_CODE)


def _outward(value, rounding):
    """value rounded to RANGE_DIGITS significant digits, away from the range's inside."""
    exact = Decimal(repr(value))
    step = Decimal(1).scaleb(exact.adjusted() - RANGE_DIGITS + 1)
    return float(exact.quantize(step, rounding=rounding))


def trim_range(target=TARGET_AMPS):
    """Lowest and highest current at code 32, in amperes, that trim to 0..63.

    The ends are half an LSB outside the last codes, rounded outward to five
    significant digits, so that a current typed as printed (13.476e-6 A) is
    inside: the low end trims to code 63 and the high end to code 0, both
    included.
    """
    target = _positive_current(target, "target current")
    low = target * (FIXED_LSB + CENTRE_CODE) / (FIXED_LSB + CODE_COUNT - 0.5)
    high = target * (FIXED_LSB + CENTRE_CODE) / (FIXED_LSB - 0.5)
    return _outward(low, ROUND_FLOOR), _outward(high, ROUND_CEILING)


def trim_code(i_code32_amps, target=TARGET_AMPS):
    """Code whose predicted output is nearest the target.

    i_code32_amps is one output's current in amperes, measured at code 32,
    27 C and the trim supply. A measurement outside trim_range(target) is rejected
    rather than clamped, because a clamped code would leave the part out of
    its trim window without notice.
    """
    i_code32 = _positive_current(i_code32_amps, "current at code 32")
    low, high = trim_range(target)

    # reject outside the range, in the measured unit
    if not low <= i_code32 <= high:
        hint = ""
        if i_code32 > 1e3 * high:
            hint = " (the current is read in amperes; a value in uA or nA is far out of range)"
        raise ValueError(
            f"current at code 32 of {i_code32:.6g} A is outside the trim range "
            f"{low:.6g} to {high:.6g} A for a {target:.6g} A target, codes 0..{CODE_COUNT - 1}{hint}")

    # solve the DAC ratio for the ideal code, round half up, keep the included ends
    lsb = i_code32 / (FIXED_LSB + CENTRE_CODE)
    ideal = target / lsb - FIXED_LSB
    code = math.floor(ideal + 0.5)
    return int(min(max(code, 0), CODE_COUNT - 1))
