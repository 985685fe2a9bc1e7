"""Accuracy, settling and trim-transfer measurements."""

import math

import numpy as np
import pytest

from grove_bias.measure import (SettleError, box_drift_ppm_c, deviation_pct, firings, injection_share_pct,
                                mean_step_pct, overshoot_pct, peak_deviation_pct, rest_deviation_pct, reversals,
                                settling_time,
                                span_pct, unity_gain_hz, worst_error_pct)

GARBLED_VECTORS = [None, [], [1.0, math.nan], [1.0, math.inf], "abc", [[1.0, 2.0], [3.0, 4.0]]]


# box drift

def test_box_drift_linear():
    print("measure: box drift of a linear 100 ppm/C output")
    temps = np.array([-40.0, 27.0, 125.0])
    currents = 10e-6 * (1 + 100e-6 * (temps - 27))
    mean_factor = 1 + 100e-6 * (temps.mean() - 27)
    assert box_drift_ppm_c(temps, currents) == pytest.approx(100 / mean_factor, rel=1e-9)
    assert box_drift_ppm_c(temps, currents, nominal=10e-6) == pytest.approx(100, rel=1e-9)

    # order of the points does not matter
    order = [2, 0, 1]
    assert box_drift_ppm_c(temps[order], currents[order]) == pytest.approx(100 / mean_factor,
                                                                           rel=1e-9)


def test_box_drift_bow():
    print("measure: box drift takes the extremes, not the end points")
    temps = np.arange(-40.0, 126.0, 5.0)
    currents = 10e-6 * (1 - 1e-6 * (temps - 40) ** 2)
    expected = 7225e-6 / 165 * 1e6
    assert box_drift_ppm_c(temps, currents, nominal=10e-6) == pytest.approx(expected, rel=1e-9)
    assert box_drift_ppm_c(temps[::-1], currents[::-1], nominal=10e-6) == pytest.approx(
        expected, rel=1e-9)


@pytest.mark.parametrize("currents", GARBLED_VECTORS)
def test_box_drift_garbled_currents(currents):
    print(f"measure: box drift with garbled currents {currents!r}")
    with pytest.raises(ValueError):
        box_drift_ppm_c([-40.0, 125.0], currents)


def test_box_drift_garbled_other():
    print("measure: box drift with mismatched, flat or negative inputs")
    with pytest.raises(ValueError, match="length"):
        box_drift_ppm_c([-40.0, 27.0, 125.0], [1e-5, 1e-5])
    with pytest.raises(ValueError, match="span"):
        box_drift_ppm_c([27.0, 27.0], [1e-5, 1.1e-5])
    with pytest.raises(ValueError, match="positive"):
        box_drift_ppm_c([-40.0, 125.0], [1e-5, 1.1e-5], nominal=0.0)
    with pytest.raises(ValueError):
        box_drift_ppm_c([-40.0, 125.0], [1e-5, 1.1e-5], nominal="x")
    with pytest.raises(ValueError, match="positive"):
        box_drift_ppm_c([-40.0, 125.0], [-1e-5, -1.1e-5])


# worst error

def test_worst_error_both_orders():
    print("measure: worst error in both orders and both signs")
    assert worst_error_pct([10.3e-6, 9.6e-6], 10e-6) == pytest.approx(4.0, rel=1e-9)
    assert worst_error_pct([9.6e-6, 10.3e-6], 10e-6) == pytest.approx(4.0, rel=1e-9)
    assert worst_error_pct([9.5e-6, 10.3e-6], 10e-6) == pytest.approx(5.0, rel=1e-9)
    assert worst_error_pct([10.3e-6, 9.5e-6], 10e-6) == pytest.approx(5.0, rel=1e-9)
    assert worst_error_pct([[10.1e-6, 9.9e-6], [10.2e-6, 10.6e-6]], 10e-6) == pytest.approx(
        6.0, rel=1e-9)


@pytest.mark.parametrize("currents", GARBLED_VECTORS[:5])
def test_worst_error_garbled(currents):
    print(f"measure: worst error with garbled currents {currents!r}")
    with pytest.raises(ValueError):
        worst_error_pct(currents, 10e-6)


@pytest.mark.parametrize("target", [None, 0.0, -1e-5, math.nan, "10u"])
def test_worst_error_garbled_target(target):
    print(f"measure: worst error with garbled target {target!r}")
    with pytest.raises(ValueError):
        worst_error_pct([1e-5], target)


# output deviation

def test_deviation():
    print("measure: one output against the mean of all")
    currents = [10.1e-6, 9.9e-6, 10.0e-6, 10.0e-6]
    assert deviation_pct(currents, 0) == pytest.approx(1.0, rel=1e-9)
    assert deviation_pct(currents, 1) == pytest.approx(-1.0, rel=1e-9)
    assert deviation_pct(currents[::-1], 3) == pytest.approx(1.0, rel=1e-9)


def test_deviation_garbled():
    print("measure: deviation with garbled inputs")
    for currents, output in (([1e-5], 0), ([1e-5, 1e-5], 2), ([1e-5, 1e-5], -1),
                             ([1e-5, 1e-5], 0.5), ([1e-5, math.nan], 0), (None, 0)):
        with pytest.raises(ValueError):
            deviation_pct(currents, output)


# settling

def first_order(t, final, tau, t0=0.0, start=0.0):
    rising = final + (start - final) * np.exp(-(t - t0) / tau)
    return np.where(t < t0, start, rising)


def test_settling_rising():
    print("measure: first-order rise settles at tau ln 100")
    t = np.linspace(0, 20e-6, 20001)
    y = first_order(t, 10e-6, 1e-6)
    assert settling_time(t, y, 10e-6) == pytest.approx(1e-6 * math.log(100), rel=1e-4)


def test_settling_counts_from_start():
    print("measure: settling counted from the enable edge")
    t = np.linspace(0, 20e-6, 20001)
    y = first_order(t, 10e-6, 1e-6, t0=3e-6)
    assert settling_time(t, y, 10e-6, t0=3e-6) == pytest.approx(1e-6 * math.log(100), rel=1e-4)


def test_settling_from_above():
    print("measure: decay from above enters through the upper edge")
    t = np.linspace(0, 20e-6, 20001)
    y = first_order(t, 10e-6, 1e-6, start=15e-6)
    assert settling_time(t, y, 10e-6) == pytest.approx(1e-6 * math.log(50), rel=1e-4)
    assert settling_time(t, y, 10e-6, band=0.02) == pytest.approx(1e-6 * math.log(25), rel=1e-4)


def test_settling_last_entry():
    print("measure: the last entry into the band counts, not the first")
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    y = [0.0, 1.0, 1.05, 1.0, 1.0, 1.0]
    assert settling_time(t, y, 1.0) == pytest.approx(2.8, rel=1e-9)
    y = [0.0, 1.0, 0.95, 1.0, 1.0, 1.0]
    assert settling_time(t, y, 1.0) == pytest.approx(2.8, rel=1e-9)


def test_settling_negative_final():
    print("measure: band follows the magnitude of a negative final value")
    t = np.linspace(0, 20e-6, 20001)
    y = first_order(t, -10e-6, 1e-6)
    assert settling_time(t, y, -10e-6) == pytest.approx(1e-6 * math.log(100), rel=1e-4)


def test_settling_failures():
    print("measure: stuck or drifting outputs do not settle")
    t = np.linspace(0, 20e-6, 2001)

    # core stuck at half its operating point settles only to itself
    stuck = first_order(t, 5e-6, 1e-6)
    with pytest.raises(SettleError):
        settling_time(t, stuck, 10e-6)

    # core that never starts
    with pytest.raises(SettleError):
        settling_time(t, np.zeros_like(t), 10e-6)

    # record that ends 1.5% away from the DC operating point
    with pytest.raises(SettleError):
        settling_time(t, first_order(t, 10.15e-6, 1e-6), 10e-6)


def test_settling_garbled():
    print("measure: settling with garbled inputs")
    t = np.linspace(0, 1e-6, 11)
    y = np.ones(11)
    cases = [
        dict(t=None, y=y, final=1.0),
        dict(t=t, y=None, final=1.0),
        dict(t=[], y=[], final=1.0),
        dict(t=t, y=y[:-1], final=1.0),
        dict(t=t, y=np.where(t > 5e-7, np.nan, 1.0), final=1.0),
        dict(t=t[::-1], y=y, final=1.0),
        dict(t=np.r_[t[:5], t[4:10]], y=y, final=1.0),
        dict(t=t, y=y, final=None),
        dict(t=t, y=y, final=0.0),
        dict(t=t, y=y, final=math.nan),
        dict(t=t, y=y, final=1.0, band=0.0),
        dict(t=t, y=y, final=1.0, band=1.5),
        dict(t=t, y=y, final=1.0, t0=2e-6),
        dict(t=t, y=y, final=1.0, t0=-1e-6),
    ]
    for case in cases:
        with pytest.raises(ValueError):
            settling_time(**case)


# trim transfer

def ideal_dac(lsb=10e-6 / 126):
    return lsb * (94 + np.arange(64))


def test_span_and_step():
    print("measure: span and mean step of the ideal 94 LSB DAC")
    codes = ideal_dac()
    assert span_pct(codes) == pytest.approx(63 / 125.5 * 100, rel=1e-12)
    assert mean_step_pct(codes) == pytest.approx(100 / 125.5, rel=1e-12)
    assert span_pct(codes[::-1]) == pytest.approx(-63 / 125.5 * 100, rel=1e-12)


def test_reversals():
    print("measure: reversals count flat and falling steps")
    codes = ideal_dac()
    assert reversals(codes) == 0
    assert reversals(codes[::-1]) == 63

    flat = codes.copy()
    flat[32] = flat[31]
    assert reversals(flat) == 1

    falling = codes.copy()
    falling[32] = falling[31] * 0.999
    falling[10] = falling[9] * 0.999
    assert reversals(falling) == 2


@pytest.mark.parametrize("codes", [None, [], list(range(63)), list(range(65)),
                                   [1.0] * 63 + [math.nan], "abc"])
def test_trim_transfer_garbled(codes):
    print("measure: trim transfer with garbled inputs")
    for function in (span_pct, mean_step_pct, reversals):
        with pytest.raises(ValueError):
            function(codes)


def test_injection_share_known_answer():
    print("measure: injection share over the end of a record")
    time = np.linspace(0, 10e-6, 1001)
    core = np.full_like(time, 5e-6)
    injected = np.where(time > 9e-6, 5e-9, 1e-6)
    assert injection_share_pct(time, injected, core) == pytest.approx(0.1)
    assert injection_share_pct(time, 2 * injected, core) == pytest.approx(0.2)
    assert injection_share_pct(time, injected, core, tail=5e-6) > 1


@pytest.mark.parametrize("case", ["dead core", "short", "nan", "tail"])
def test_injection_share_refuses_garbled_input(case):
    print(f"measure: injection share with {case}")
    time = np.linspace(0, 10e-6, 101)
    core = np.full_like(time, 5e-6)
    injected = np.zeros_like(time)
    if case == "dead core":
        core = np.zeros_like(time)
    elif case == "short":
        injected = injected[:-1]
    elif case == "nan":
        injected[-1] = np.nan
    with pytest.raises(ValueError):
        injection_share_pct(time, injected, core, tail=20e-6 if case == "tail" else 0.5e-6)


# overshoot and supply steps

def _two_outputs():
    time = np.linspace(0, 10e-6, 1001)
    first = 10e-6 * (1 + 0.04 * np.exp(-((time - 3e-6) / 0.5e-6) ** 2))
    second = 10e-6 * (1 + 0.02 * np.exp(-((time - 6e-6) / 0.5e-6) ** 2))
    return time, first, second


def test_overshoot_known_answer():
    print("measure: overshoot of a 4% bump above the DC value")
    time, first, _ = _two_outputs()
    assert overshoot_pct(time, first, [10e-6], t0=1e-6) == pytest.approx(4, rel=1e-3)
    assert overshoot_pct(time, first, [10e-6], t0=5e-6) < 0.01
    assert overshoot_pct(time, 10e-6 - first + 10e-6, [10e-6]) == 0.0


def test_overshoot_worst_in_both_orders():
    print("measure: overshoot picks the worst of two outputs in either order")
    time, first, second = _two_outputs()
    forward = overshoot_pct(time, np.column_stack([first, second]), [10e-6, 10e-6])
    backward = overshoot_pct(time, np.column_stack([second, first]), [10e-6, 10e-6])
    assert forward == pytest.approx(4, rel=1e-3)
    assert backward == forward


@pytest.mark.parametrize("case", ["missing", "nan", "rows", "finals", "zero", "late"])
def test_overshoot_refuses_garbled_input(case):
    print(f"measure: overshoot with {case}")
    time, first, second = _two_outputs()
    outputs, finals, t0 = np.column_stack([first, second]), [10e-6, 10e-6], 0.0
    if case == "missing":
        outputs = None
    elif case == "nan":
        outputs[5, 1] = np.nan
    elif case == "rows":
        outputs = outputs[:-1]
    elif case == "finals":
        finals = [10e-6]
    elif case == "zero":
        finals = [10e-6, 0.0]
    elif case == "late":
        t0 = 20e-6
    with pytest.raises(ValueError):
        overshoot_pct(time, outputs, finals, t0)


def test_peak_deviation_window_and_sign():
    print("measure: step peak takes either sign inside its window only")
    time, first, second = _two_outputs()
    dip = 20e-6 - second
    outputs = np.column_stack([first, dip])
    assert peak_deviation_pct(time, outputs, [10e-6, 10e-6], 0, 10e-6) == pytest.approx(4, rel=1e-3)
    assert peak_deviation_pct(time, outputs, [10e-6, 10e-6], 5e-6, 10e-6) == pytest.approx(2, rel=1e-3)
    assert peak_deviation_pct(time, outputs[:, ::-1], [10e-6, 10e-6], 0, 10e-6) == pytest.approx(4, rel=1e-3)


@pytest.mark.parametrize("case", ["missing", "garbled", "empty window", "finals"])
def test_peak_deviation_refuses_garbled_input(case):
    print(f"measure: step peak with {case}")
    time, first, _ = _two_outputs()
    outputs, finals, window = first, [10e-6], (0, 10e-6)
    if case == "missing":
        outputs = None
    elif case == "garbled":
        outputs = "abc"
    elif case == "empty window":
        window = (11e-6, 12e-6)
    elif case == "finals":
        finals = [-1e-6]
    with pytest.raises(ValueError):
        peak_deviation_pct(time, outputs, finals, *window)


def test_rest_deviation_sees_a_cycle_that_ends_in_band():
    print("measure: a 1.34 us cycle whose last sample lies in the band is not at rest")
    time = np.linspace(0, 16e-6, 3201)
    cycling = 10e-6 * (1 + 0.3 * np.sin(2 * np.pi * (time - 16e-6) / 1.34e-6))
    settled = 10e-6 * (1 + 0.5 * np.exp(-time / 1e-6))
    assert abs(cycling[-1] / 10e-6 - 1) < 0.01
    outputs = np.column_stack([settled, cycling])
    assert rest_deviation_pct(time, outputs, [10e-6, 10e-6], 3e-6) == pytest.approx(30, rel=1e-3)
    assert rest_deviation_pct(time, outputs[:, ::-1], [10e-6, 10e-6], 3e-6) == pytest.approx(30, rel=1e-3)
    assert rest_deviation_pct(time, settled, [10e-6], 3e-6) == pytest.approx(50 * np.exp(-13), rel=1e-2)
    assert rest_deviation_pct(time, settled, [10e-6], 10e-6) == pytest.approx(50 * np.exp(-6), rel=1e-2)


@pytest.mark.parametrize("case", ["missing", "garbled", "long window", "zero window", "finals"])
def test_rest_deviation_refuses_garbled_input(case):
    print(f"measure: rest deviation with {case}")
    time, first, _ = _two_outputs()
    outputs, finals, window = first, [10e-6], 3e-6
    if case == "missing":
        outputs = None
    elif case == "garbled":
        outputs = "abc"
    elif case == "long window":
        window = 1.0
    elif case == "zero window":
        window = 0.0
    elif case == "finals":
        finals = [-1e-6]
    with pytest.raises(ValueError):
        rest_deviation_pct(time, outputs, finals, window)


def test_firings_counts_rising_edges():
    print("measure: start-up firings of a decision with two pulses")
    time = np.linspace(0, 10e-6, 101)
    decision = np.where(((time > 2e-6) & (time < 3e-6)) | ((time > 6e-6) & (time < 7e-6)), 5.0, 0.0)
    assert firings(time, decision, 2.5) == 2
    assert firings(time, 5.0 - decision, 2.5) == 3
    assert firings(time, np.zeros_like(time), 2.5) == 0


@pytest.mark.parametrize("decision", [None, [0.0, math.nan], "abc", [0.0, 1.0, 0.0]])
def test_firings_refuses_garbled_input(decision):
    print(f"measure: start-up firings with {decision!r}")
    with pytest.raises(ValueError):
        firings([0.0, 1e-6], decision, 2.5)


# unity gain of a loop

def test_unity_gain_single_pole():
    print("measure: unity gain of a 100-gain loop with its pole at 10 kHz")
    freqs = np.logspace(2, 8, 601)
    ratio = 100 / (1 + 1j * freqs / 1e4)
    assert unity_gain_hz(freqs, ratio) == pytest.approx(1e6 * np.sqrt(1 - 1e-4), rel=2e-3)


def test_unity_gain_takes_the_lowest_fall():
    print("measure: unity gain of a loop whose |T| falls through 1 twice")
    freqs = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    ratio = np.array([10, 2, 0.5, 3, 0.2]) * np.exp(-0.1j)
    assert unity_gain_hz(freqs, ratio) == pytest.approx(np.sqrt(1e4 * 1e5), rel=1e-9)


@pytest.mark.parametrize("case", ["missing", "nan", "never falls", "negative loop"])
def test_unity_gain_refuses_garbled_input(case):
    print(f"measure: unity gain with {case}")
    freqs = np.logspace(2, 8, 61)
    ratio = 100 / (1 + 1j * freqs / 1e4)
    if case == "missing":
        ratio = None
    elif case == "nan":
        ratio[3] = np.nan
    elif case == "never falls":
        ratio = ratio * 1e6
    elif case == "negative loop":
        ratio = -ratio
    with pytest.raises(ValueError):
        unity_gain_hz(freqs, ratio)
