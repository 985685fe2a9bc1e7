"""Tian's return ratio, phase margin and DC gain."""

import math

import numpy as np
import pytest

from grove_bias.measure import dc_gain, gain_margin_db, phase_margin_deg, tian_return_ratio

# two-stage loop: gm1 into R1 || C1, then gm2 into the cut, loaded on both sides
GM1 = 1e-3
R1 = 100e3
C1 = 1 / (2 * math.pi * 1e3 * R1)
GM2 = 40e-6
R_DRIVE = 50e3
C_DRIVE = 20e-12
R_LOAD = 50e3
C_LOAD = 40e-12
T0 = GM1 * R1 * GM2 * (R_DRIVE * R_LOAD / (R_DRIVE + R_LOAD))
P1 = 1 / (R1 * C1)
P2 = (1 / R_DRIVE + 1 / R_LOAD) / (C_DRIVE + C_LOAD)


def loop_runs(freqs, sign=+1):
    """Probe readings of the loop, solved from its nodal equations.

    Node x is the driven side of the cut (the gm1 input, loaded by
    R_LOAD || C_LOAD), drv the driving side (gm2 output into R_DRIVE ||
    C_DRIVE). The probe is vtian x drv and itian 0 x, as in the bench, and
    sign = -1 turns the loop into a positive one.
    """
    runs = []
    for vrun, irun in ((1.0, 0.0), (0.0, 1.0)):
        voltage = []
        current = []
        for f in freqs:
            s = 2j * math.pi * f
            y_load = 1 / R_LOAD + s * C_LOAD
            y_mid = 1 / R1 + s * C1
            y_drive = 1 / R_DRIVE + s * C_DRIVE

            # unknowns v(x), v(mid), v(drv), i(vtian)
            matrix = np.array([
                [y_load, 0, 0, 1],
                [GM1, y_mid, 0, 0],
                [0, -sign * GM2, y_drive, -1],
                [1, 0, -1, 0],
            ], dtype=complex)
            solution = np.linalg.solve(matrix, np.array([irun, 0, 0, vrun], dtype=complex))
            voltage.append(solution[0])
            current.append(solution[3])
        runs.append((np.array(voltage), np.array(current)))
    return runs


def analytic_ratio(freqs, sign=+1):
    s = 2j * math.pi * np.asarray(freqs)
    z_mid = 1 / (1 / R1 + s * C1)
    z_cut = 1 / (1 / R_DRIVE + s * C_DRIVE + 1 / R_LOAD + s * C_LOAD)
    return sign * GM1 * z_mid * GM2 * z_cut


def analytic_margin():
    # solve |T| = 1 for the two real poles
    a = 1 / (P1 * P2) ** 2
    b = 1 / P1 ** 2 + 1 / P2 ** 2
    c = 1 - T0 ** 2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(omega / P1) + math.atan(omega / P2))


FREQS = np.logspace(0, 9, 1801)


def test_negative_loop():
    print("loop: Tian's ratio of a two-pole negative loop against its analytic value")
    run_v, run_i = loop_runs(FREQS)
    ratio = tian_return_ratio(run_v, run_i)
    assert np.allclose(ratio, analytic_ratio(FREQS), rtol=1e-6, atol=0)
    assert T0 == pytest.approx(100.0)
    assert dc_gain(ratio) == pytest.approx(T0, rel=1e-4)

    margin = analytic_margin()
    assert 40 < margin < 70
    assert phase_margin_deg(FREQS, ratio) == pytest.approx(margin, abs=0.05)
    print(f"loop: T(0) = {dc_gain(ratio):.4f}, phase margin = {margin:.2f} deg")


def test_probe_quantities_matter():
    print("loop: one-run shortcuts and swapped runs do not give T")
    run_v, run_i = loop_runs(FREQS[:1])
    exact = analytic_ratio(FREQS[:1])[0]

    # the voltage ratio alone reads about 2 T with equal impedances at the cut
    voltage_only = -(run_v[0][0] - 1) / run_v[0][0]
    assert abs(voltage_only / exact - 2) < 0.1

    swapped = tian_return_ratio(run_i, run_v)[0]
    assert abs(swapped - exact) > 0.5 * abs(exact)


def test_positive_loop():
    print("loop: a flipped loop gives a negative T(0) and no phase margin")
    run_v, run_i = loop_runs(FREQS, sign=-1)
    ratio = tian_return_ratio(run_v, run_i)
    assert np.allclose(ratio, analytic_ratio(FREQS, sign=-1), rtol=1e-6, atol=0)
    assert dc_gain(ratio) == pytest.approx(-T0, rel=1e-4)
    with pytest.raises(ValueError, match="not a negative loop"):
        phase_margin_deg(FREQS, ratio)


def synthetic(phase_points):
    """|T| crossing 1 three times, with the phase drawn through phase_points."""
    x = np.linspace(0, 6, 601)
    log_gain = np.interp(x, [0, 2, 3, 4, 6], [1, -0.5, 0.3, 0.3, -1])
    phase = np.interp(x, [0, 1, 2, 6], phase_points)
    crossings = [4 / 3, 2 + 0.5 / 0.8, 4 + 2 * 0.3 / 1.3]
    margins = [180 + np.interp(point, [0, 1, 2, 6], phase_points) for point in crossings]
    return 10 ** x, 10 ** log_gain * np.exp(1j * np.radians(phase)), margins


def test_margin_worst_crossing_both_orders():
    print("loop: smallest margin over several crossings, worst last and worst first")
    freqs, ratio, margins = synthetic([0, -28.33, -56.67, -170])
    assert min(margins) == margins[-1]
    assert phase_margin_deg(freqs, ratio) == pytest.approx(min(margins), abs=1e-6)

    freqs, ratio, margins = synthetic([0, -140, -170, 0])
    assert min(margins) == margins[0]
    assert phase_margin_deg(freqs, ratio) == pytest.approx(min(margins), abs=1e-6)
    assert min(margins) == pytest.approx(30.0, abs=1e-6)


def test_margin_beyond_180():
    print("loop: phase past -180 gives a negative margin, not a wrapped one")
    freqs = np.logspace(0, 6, 601)
    s = 2j * math.pi * freqs
    ratio = 100 / (1 + s / (2 * math.pi * 10)) ** 3
    assert phase_margin_deg(freqs, ratio) < 0


def test_margin_without_crossing():
    print("loop: no unity crossing in the sweep is an error")
    freqs = np.logspace(0, 3, 31)
    with pytest.raises(ValueError, match="cross"):
        phase_margin_deg(freqs, 10 / (1 + 1j * freqs / 1e6))
    with pytest.raises(ValueError, match="cross"):
        phase_margin_deg(freqs, 0.5 / (1 + 1j * freqs / 1e1))


def test_dc_gain_needs_low_start():
    print("loop: a sweep starting above the first pole has no DC reading")
    freqs = np.logspace(4, 9, 501)
    run_v, run_i = loop_runs(freqs)
    with pytest.raises(ValueError, match="real axis"):
        dc_gain(tian_return_ratio(run_v, run_i))


def test_loop_garbled():
    print("loop: garbled probe runs and sweeps")
    run_v, run_i = loop_runs(FREQS[:5])
    voltage, current = run_v
    for bad_v in (None, (voltage,), (voltage, current[:-1]), (voltage, np.r_[current[:-1], np.nan]),
                  ([], []), ("a", current)):
        with pytest.raises(ValueError):
            tian_return_ratio(bad_v, run_i)
    with pytest.raises(ValueError, match="length"):
        tian_return_ratio(run_v, (run_i[0][:-1], run_i[1][:-1]))

    ratio = tian_return_ratio(run_v, run_i)
    for freqs, values in ((FREQS[:4], ratio), (FREQS[:5][::-1], ratio), (None, ratio),
                          (FREQS[:5], None), (np.r_[0, FREQS[1:5]], ratio),
                          (FREQS[:5], np.r_[ratio[:4], np.inf])):
        with pytest.raises(ValueError):
            phase_margin_deg(freqs, values)
    for values in (None, [], [np.nan], [0j]):
        with pytest.raises(ValueError):
            dc_gain(values)


# gain margin

def three_poles(gain, freqs, pole_hz=1e3):
    s = 2j * math.pi * np.asarray(freqs)
    return gain / (1 + s / (2 * math.pi * pole_hz)) ** 3


def test_gain_margin_three_poles():
    print("loop: gain margin of three equal poles, where |T| is T0 / 8 at -180 degrees")
    freqs = np.logspace(0, 7, 1401)
    assert gain_margin_db(freqs, three_poles(2.0, freqs)) == pytest.approx(
        20 * math.log10(4), abs=0.01)
    assert gain_margin_db(freqs, three_poles(4.0, freqs)) == pytest.approx(
        20 * math.log10(2), abs=0.01)

    # a loop with |T| above 1 at -180 degrees has a negative margin
    assert gain_margin_db(freqs, three_poles(16.0, freqs)) == pytest.approx(
        -20 * math.log10(2), abs=0.01)


def test_gain_margin_sign():
    print("loop: a flipped loop has no gain margin")
    freqs = np.logspace(0, 7, 1401)
    with pytest.raises(ValueError, match="not a negative loop"):
        gain_margin_db(freqs, -three_poles(2.0, freqs))


def test_gain_margin_of_probe_runs():
    print("loop: gain margin read through Tian's probe, two poles and a delay")
    run_v, run_i = loop_runs(FREQS)
    ratio = tian_return_ratio(run_v, run_i)

    # two real poles never reach -180 degrees
    with pytest.raises(ValueError, match="-180"):
        gain_margin_db(FREQS, ratio)

    # a delay of 10 ns takes the phase through -180 near 10 MHz
    delayed = ratio * np.exp(-2j * math.pi * FREQS * 10e-9)
    phase = np.degrees(np.unwrap(np.angle(analytic_ratio(FREQS)))) - 360 * FREQS * 10e-9
    crossing = np.interp(-180, phase[::-1], np.log10(FREQS)[::-1])
    magnitude = np.abs(analytic_ratio([10 ** crossing]))[0]
    assert gain_margin_db(FREQS, delayed) == pytest.approx(-20 * math.log10(magnitude), abs=0.05)


KNOTS = [0, 1, 2, 3, 6]


def crossed(log_gain_points, phase_points):
    """|T| and phase drawn through the knots over six decades, and the margins."""
    x = np.linspace(0, 6, 601)
    log_gain = np.interp(x, KNOTS, log_gain_points)
    phase = np.interp(x, KNOTS, phase_points)
    margins = []
    for k in range(len(KNOTS) - 1):
        low, high = sorted(phase_points[k:k + 2])
        for level in (-540, -180, 180):
            if low < level < high:
                fraction = (level - phase_points[k]) / (phase_points[k + 1] - phase_points[k])
                point = KNOTS[k] + fraction * (KNOTS[k + 1] - KNOTS[k])
                margins.append(-20 * np.interp(point, KNOTS, log_gain_points))
    return 10 ** x, 10 ** log_gain * np.exp(1j * np.radians(phase)), margins


def test_gain_margin_worst_crossing_both_orders():
    print("loop: smallest gain margin over several -180 crossings, worst first and worst last")
    freqs, ratio, margins = crossed([1, 0.4, 0.1, -0.2, -2], [0, -200, -160, -160, -300])
    assert len(margins) == 3 and min(margins) == margins[0]
    assert gain_margin_db(freqs, ratio) == pytest.approx(min(margins), abs=1e-6)

    freqs, ratio, margins = crossed([-1, -0.9, -0.8, 0.3, -2], [0, -200, -160, -160, -300])
    assert len(margins) == 3 and min(margins) == margins[-1]
    assert gain_margin_db(freqs, ratio) == pytest.approx(min(margins), abs=1e-6)

    # a second turn, through -540 degrees, counts as well
    freqs, ratio, margins = crossed([-0.5, -0.6, -0.7, -0.8, 0.2], [0, -100, -170, -300, -600])
    assert len(margins) == 2 and min(margins) == margins[-1]
    assert gain_margin_db(freqs, ratio) == pytest.approx(min(margins), abs=1e-6)


def test_gain_margin_garbled():
    print("loop: gain margin with garbled inputs")
    freqs = np.logspace(0, 7, 141)
    ratio = three_poles(2.0, freqs)
    cases = [
        (None, ratio),
        (freqs, None),
        ([], []),
        (freqs[:-1], ratio),
        (freqs[::-1], ratio),
        (np.r_[0, freqs[1:]], ratio),
        (freqs, np.r_[ratio[:-1], np.nan]),
        (freqs, np.r_[ratio[:-1], 0j]),
        ("abc", ratio),
    ]
    for case_freqs, case_ratio in cases:
        with pytest.raises(ValueError):
            gain_margin_db(case_freqs, case_ratio)

    # one pole never reaches -180 degrees
    with pytest.raises(ValueError, match="-180"):
        gain_margin_db(freqs, 10 / (1 + 1j * freqs / 1e3))
