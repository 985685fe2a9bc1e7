"""Production trim function."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from grove_bias.trim import predicted_current, trim_code, trim_range

TARGET = 10e-6
ROOT = Path(__file__).resolve().parents[1]
PRINTED = re.compile(r"trim_range\(\)\s+#\s*([0-9.]+e-6) to ([0-9.]+e-6) A")
PROSE = re.compile(r"from ([0-9.]+) uA \(code 63\) to ([0-9.]+) uA \(code 0\)")


def current_for(ideal_code):
    """Current at code 32 whose ideal code is the given value."""
    return TARGET * 126 / (94 + ideal_code)


def test_centre_and_direction():
    print("trim: centre code and direction")
    assert trim_code(TARGET) == 32

    # high part needs a lower code, low part a higher one
    assert trim_code(current_for(31)) == 31
    assert trim_code(current_for(33)) == 33
    assert trim_code(current_for(0)) == 0
    assert trim_code(current_for(63)) == 63


def test_nearest_code():
    print("trim: nearest code on both sides of a half step")
    assert trim_code(current_for(40.4)) == 40
    assert trim_code(current_for(40.6)) == 41
    assert trim_code(current_for(-0.4)) == 0
    assert trim_code(current_for(63.4)) == 63

    # check against every code
    for i_code32 in np.linspace(current_for(63.4), current_for(-0.4), 97):
        errors = [abs(predicted_current(i_code32, code) - TARGET) for code in range(64)]
        assert trim_code(i_code32) == int(np.argmin(errors))


def test_other_target():
    print("trim: target other than 10 uA")
    assert trim_code(5e-6 * 126 / 110, target=5e-6) == 16


def test_predicted_current():
    print("trim: predicted current from the ratio arithmetic")
    assert predicted_current(TARGET, 32) == pytest.approx(TARGET, rel=1e-12)
    assert predicted_current(12.6e-6, 0) == pytest.approx(9.4e-6, rel=1e-12)
    assert predicted_current(12.6e-6, 63) == pytest.approx(15.7e-6, rel=1e-12)


def test_out_of_range_is_rejected():
    print("trim: out-of-range currents rejected, not clamped")
    for ideal in (-0.6, -5, 63.6, 80):
        with pytest.raises(ValueError, match="outside the trim range"):
            trim_code(current_for(ideal))


def test_range_ends_exactly():
    print("trim: both ends of the range, and one step beyond each")
    low, high = trim_range()
    assert low == 8.0e-6
    assert high == 13.476e-6
    assert high >= TARGET * 126 / 93.5
    assert trim_code(low) == 63
    assert trim_code(high) == 0
    with pytest.raises(ValueError, match="outside the trim range"):
        trim_code(math.nextafter(low, 0.0))
    with pytest.raises(ValueError, match="outside the trim range"):
        trim_code(math.nextafter(high, 1.0))


@pytest.mark.parametrize("path", ["README.md", "doc/datasheet.md"])
def test_printed_range(path):
    print(f"trim: the range printed in {path} typed back into trim_code")
    text = (ROOT / path).read_text()
    printed = PRINTED.findall(text)
    assert printed, f"{path} prints no trim range"
    prose = [(f"{low}e-6", f"{high}e-6") for low, high in PROSE.findall(text)]
    for low_text, high_text in printed + prose:
        low, high = float(low_text), float(high_text)
        assert (low, high) == trim_range(), f"{path}: {low_text} to {high_text}"
        assert trim_code(low) == 63
        assert trim_code(high) == 0


@pytest.mark.parametrize("value", [9.62, 12.0, 9620.0, 8.0])
def test_wrong_unit(value):
    print(f"trim: {value} given in uA or nA instead of amperes")
    with pytest.raises(ValueError, match="amperes"):
        trim_code(value)


@pytest.mark.parametrize("value", [None, "10e-6", [10e-6], True, math.nan, math.inf, -math.inf,
                                   -10e-6, 0.0, 0])
def test_garbled_current(value):
    print(f"trim: garbled current {value!r}")
    with pytest.raises(ValueError):
        trim_code(value)
    with pytest.raises(ValueError):
        predicted_current(value, 32)


@pytest.mark.parametrize("value", [None, "1e-5", math.nan, 0.0, -1e-5])
def test_garbled_target(value):
    print(f"trim: garbled target {value!r}")
    with pytest.raises(ValueError):
        trim_code(TARGET, target=value)


@pytest.mark.parametrize("code", [None, -1, 64, 3.0, "5", False])
def test_garbled_code(code):
    print(f"trim: garbled code {code!r}")
    with pytest.raises(ValueError):
        predicted_current(TARGET, code)
