"""Bench measurements."""

import numpy as np

CODE_COUNT = 64


class SettleError(Exception):
    """The waveform does not settle into its band within the record."""


def _vector(values, name, complex_ok=False, flatten=False):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=complex if complex_ok else float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if flatten:
        array = array.ravel()
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a NaN or infinite value")
    return array


def number(value, name, positive=False):
    """A finite real number, positive where asked; ValueError otherwise."""
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(result):
        raise ValueError(f"{name} is not finite: {value!r}")
    if positive and result <= 0:
        raise ValueError(f"{name} must be positive, got {result!r}")
    return result


def _same_length(first, second, names):
    if first.size != second.size:
        raise ValueError(
            f"{names[0]} and {names[1]} differ in length ({first.size} and {second.size})")


def _increasing(values, name):
    if values.size > 1 and not np.all(np.diff(values) > 0):
        raise ValueError(f"{name} is not strictly increasing")


# accuracy

def box_drift_ppm_c(temps_c, currents, nominal=None):
    """Drift by the box method, in ppm/C.

    (Imax - Imin) / (Inom * (Tmax - Tmin)) * 1e6 over every point given, with
    Inom the mean of the currents unless nominal is given.
    """
    temps = _vector(temps_c, "temperatures")
    values = _vector(currents, "currents")
    _same_length(temps, values, ("temperatures", "currents"))
    span_c = temps.max() - temps.min()
    if span_c <= 0:
        raise ValueError("temperatures must span more than one value")
    reference = values.mean() if nominal is None else number(nominal, "nominal current")
    if reference <= 0:
        raise ValueError(f"nominal current must be positive, got {reference!r}")
    return float((values.max() - values.min()) / (reference * span_c) * 1e6)


def worst_error_pct(currents, target):
    """Largest |I - target| / target over every value, in percent."""
    values = _vector(currents, "currents", flatten=True)
    target = number(target, "target current")
    if target <= 0:
        raise ValueError(f"target current must be positive, got {target!r}")
    return float(np.max(np.abs(values - target)) / target * 100)


def deviation_pct(currents, output=0):
    """One output's deviation from the mean of all outputs, in percent."""
    values = _vector(currents, "currents")
    if values.size < 2:
        raise ValueError("deviation needs at least two outputs")
    if isinstance(output, bool) or not isinstance(output, (int, np.integer)):
        raise ValueError(f"output must be an index, got {output!r}")
    if not 0 <= output < values.size:
        raise ValueError(f"output {output} is outside 0..{values.size - 1}")
    mean = values.mean()
    if mean <= 0:
        raise ValueError("mean output current must be positive")
    return float((values[output] - mean) / mean * 100)


# settling

def settling_time(t, y, final, band=0.01, t0=0.0):
    """Time from t0 until y last enters the band around final.

    final is the output's DC operating point, solved separately; it is never
    read from the end of the record, so that a core that fails to start
    cannot settle to its own stuck value. The band is band * |final|, and the
    entry is interpolated linearly between samples. SettleError is raised if
    y is outside the band at the end of the record.
    """
    time = _vector(t, "time")
    wave = _vector(y, "waveform")
    _same_length(time, wave, ("time", "waveform"))
    _increasing(time, "time")
    final = number(final, "final value")
    band = number(band, "band")
    t0 = number(t0, "start time")
    if final == 0:
        raise ValueError("final value is zero, so the band has no width")
    if not 0 < band < 1:
        raise ValueError(f"band must lie between 0 and 1, got {band!r}")
    if not time[0] <= t0 < time[-1]:
        raise ValueError(f"start time {t0!r} is outside the record {time[0]!r} to {time[-1]!r}")

    # keep the record from the last sample at or before t0
    tolerance = band * abs(final)
    start = int(np.searchsorted(time, t0, side="right")) - 1
    time, wave = time[start:], wave[start:]
    outside = np.abs(wave - final) > tolerance
    if outside[-1]:
        raise SettleError(
            f"waveform ends at {wave[-1]:.6g}, outside {final:.6g} +/- {tolerance:.3g}")
    if not outside.any():
        return 0.0

    # interpolate the last entry into the band
    last = int(np.flatnonzero(outside)[-1])
    edge = final + tolerance if wave[last] > final else final - tolerance
    fraction = (edge - wave[last]) / (wave[last + 1] - wave[last])
    entry = time[last] + fraction * (time[last + 1] - time[last])
    return float(max(entry - t0, 0.0))


def injection_share_pct(t, injected, core, tail=0.5e-6):
    """Start-up injection against the core current over the end of a record, in percent.

    Both currents are averaged over the last tail seconds of the record. A
    core current that is not positive there is refused, since no share can
    be read against it.
    """
    time = _vector(t, "time")
    injection = _vector(injected, "injected current")
    current = _vector(core, "core current")
    _same_length(time, injection, ("time", "injected current"))
    _same_length(time, current, ("time", "core current"))
    _increasing(time, "time")
    tail = number(tail, "tail")
    if not 0 < tail < time[-1] - time[0]:
        raise ValueError(f"tail {tail!r} must be positive and shorter than the record")
    end = time >= time[-1] - tail
    core_mean = float(np.mean(current[end]))
    if core_mean <= 0:
        raise ValueError(f"core current at the end of the record is {core_mean:.3g} A, not positive")
    return 100 * float(np.mean(injection[end])) / core_mean


def overshoot_pct(t, outputs, finals, t0=0.0):
    """Largest excursion of any output above its DC value after t0, in percent.

    outputs holds one column for each output and finals their DC operating
    points, solved separately. An output that never rises above its DC value
    counts as zero.
    """
    time, waves, dc = _record(t, outputs, finals)
    t0 = number(t0, "start time")
    after = time >= t0
    if not after.any():
        raise ValueError(f"start time {t0!r} is after the record's end {time[-1]!r}")
    return float(max(100 * np.max(waves[after] / dc - 1), 0.0))


def peak_deviation_pct(t, outputs, finals, start, stop):
    """Largest |output - DC value| over any output in [start, stop), in percent."""
    time, waves, dc = _record(t, outputs, finals)
    start = number(start, "start time")
    stop = number(stop, "stop time")
    window = (time >= start) & (time < stop)
    if not window.any():
        raise ValueError(f"no sample between {start!r} and {stop!r}")
    return float(100 * np.max(np.abs(waves[window] / dc - 1)))


def rest_deviation_pct(t, outputs, finals, window):
    """Largest |output - DC value| over any output in the record's last window seconds, in percent.

    A run that has come to rest holds every output near its DC point over the
    whole window; one that cycles shows its swing here even where its last
    sample happens to lie in the settling band.
    """
    time, waves, dc = _record(t, outputs, finals)
    window = number(window, "window", positive=True)
    if window >= time[-1] - time[0]:
        raise ValueError(f"window {window!r} is not shorter than the record")
    tail = time >= time[-1] - window
    return float(100 * np.max(np.abs(waves[tail] / dc - 1)))


def firings(t, decision, threshold):
    """Times the start-up decision rises through threshold, one more if it starts above."""
    time = _vector(t, "time")
    wave = _vector(decision, "decision")
    _same_length(time, wave, ("time", "decision"))
    threshold = number(threshold, "threshold")
    high = wave > threshold
    return int(high[0]) + int(np.count_nonzero(high[1:] & ~high[:-1]))


def _record(t, outputs, finals):
    """Checked time, outputs as columns, and one positive DC value for each output."""
    time = _vector(t, "time")
    _increasing(time, "time")
    if outputs is None:
        raise ValueError("outputs are missing")
    try:
        shape = np.shape(outputs)
    except ValueError as error:
        raise ValueError(f"outputs are ragged: {error}") from None
    if len(shape) == 1:
        outputs = np.asarray(outputs, dtype=object)[:, None]
    elif len(shape) != 2:
        raise ValueError(f"outputs must be one column for each output, got shape {shape}")
    columns = np.asarray(outputs, dtype=object)
    waves = np.column_stack([_vector(columns[:, k], f"output {k}") for k in range(columns.shape[1])])
    _same_length(time, waves[:, 0], ("time", "outputs"))
    dc = _vector(finals, "DC values")
    if dc.size != waves.shape[1]:
        raise ValueError(f"{dc.size} DC values for {waves.shape[1]} outputs")
    if np.any(dc <= 0):
        raise ValueError("DC values must be positive")
    return time, waves, dc


# loops

def tian_return_ratio(run_v, run_i):
    """Return ratio T(f) of a loop from the two AC runs of Tian's method.

    The loop is cut at one wire and joined again through a probe. Node x is
    the driven side of the cut (the input that the loop feeds) and node drv
    the driving side:

        vtian x drv dc 0 ac {vrun}
        itian 0 x dc 0 ac {irun}

    Each run is a pair (v, i) of complex arrays over frequency, with v the
    voltage v(x) and i the probe current i(vtian) as ngspice reports it
    (flowing into the + terminal at x).

    run_v, voltage injection (vrun = 1, irun = 0), gives D = v(x) and B = -i.
    run_i, current injection (vrun = 0, irun = 1), gives C = v(x) and A = -i.

        T = (A D - B C - A) / (2 (B C - A D) + A - D + 1)

    The method is that of M. Tian, V. Visvanathan, J. Hantgan and
    K. Kundert, "Striving for small-signal stability", IEEE Circuits and
    Devices Magazine, vol. 17, no. 1, pp. 31-41, 2001. The formula is written
    as in H. Pretl and S. Dorrer, "Analog Circuit Design" course material,
    JKU Linz, loop-gain testbench of the 5T OTA, where A and B are the probe
    currents flowing from the driving side into node x. T is positive at low
    frequency for a negative loop, and the loop is 1 + T. For a loop that is
    unilateral at the cut, T is the return ratio whatever the impedances on
    either side.
    """
    v_run_v, i_run_v = _run_pair(run_v, "run_v")
    v_run_i, i_run_i = _run_pair(run_i, "run_i")
    _same_length(v_run_v, v_run_i, ("run_v", "run_i"))

    # map the probe readings to Tian's quantities
    a = -i_run_i
    b = -i_run_v
    c = v_run_i
    d = v_run_v

    denominator = 2 * (b * c - a * d) + a - d + 1
    if np.any(denominator == 0):
        raise ValueError("probe runs give no finite return ratio at some frequency")
    return (a * d - b * c - a) / denominator


def _run_pair(run, name):
    if run is None:
        raise ValueError(f"{name} is missing")
    try:
        voltage, current = run
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a pair (v, i) of arrays") from None
    voltage = _vector(voltage, f"{name} voltage", complex_ok=True)
    current = _vector(current, f"{name} current", complex_ok=True)
    _same_length(voltage, current, (f"{name} voltage", f"{name} current"))
    return voltage, current


def _negative_loop(freqs, T):
    """Checked frequencies, return ratio and its phase unwrapped from the lowest frequency."""
    frequency = _vector(freqs, "frequencies")
    ratio = _vector(T, "return ratio", complex_ok=True)
    _same_length(frequency, ratio, ("frequencies", "return ratio"))
    _increasing(frequency, "frequencies")
    if frequency[0] <= 0:
        raise ValueError("frequencies must be positive")
    if np.any(ratio == 0):
        raise ValueError("return ratio is zero at some frequency")
    phase = np.unwrap(np.angle(ratio))
    if abs(phase[0]) >= np.pi / 2:
        raise ValueError(
            f"return ratio at the lowest frequency is {ratio[0]:.4g}, not positive, "
            "so the loop is not a negative loop")
    return frequency, ratio, phase


def phase_margin_deg(freqs, T):
    """Phase margin of a negative loop at the unity crossings of |T|, in degrees.

    The phase is unwrapped from the lowest frequency, where T must be
    positive (within 90 degrees of the real axis). The phase at each
    crossing is interpolated on log |T| between the two samples around it,
    and the smallest margin over all crossings is returned.
    """
    frequency, ratio, phase = _negative_loop(freqs, T)

    # find every crossing of |T| = 1
    log_gain = np.log(np.abs(ratio))
    sides = np.sign(log_gain)
    crossings = np.flatnonzero(sides[:-1] * sides[1:] < 0)
    exact = np.flatnonzero(log_gain == 0)
    if crossings.size == 0 and exact.size == 0:
        raise ValueError(
            f"|T| does not cross 1 between {frequency[0]:.4g} and {frequency[-1]:.4g} Hz")

    # interpolate the phase at each crossing
    margins = [180.0 + np.degrees(phase[k]) for k in exact]
    for k in crossings:
        fraction = -log_gain[k] / (log_gain[k + 1] - log_gain[k])
        crossing_phase = phase[k] + fraction * (phase[k + 1] - phase[k])
        margins.append(180.0 + np.degrees(crossing_phase))
    return float(min(margins))


def gain_margin_db(freqs, T):
    """Gain margin of a negative loop where its phase crosses -180 degrees, in dB.

    The phase is unwrapped from the lowest frequency, where T must be
    positive (within 90 degrees of the real axis). At every crossing of an
    odd multiple of 180 degrees, log |T| is interpolated on the phase between
    the two samples around it, and the smallest margin, -20 log10 |T|, over
    all crossings is returned. It is negative where |T| exceeds 1 there.
    """
    frequency, ratio, phase = _negative_loop(freqs, T)
    phase = np.degrees(phase)

    # count half turns: T is real and negative where this index changes
    turn = np.floor((phase + 180) / 360)
    log_gain = np.log10(np.abs(ratio))
    margins = []
    for k in np.flatnonzero(turn[:-1] != turn[1:]):
        level = 360 * max(turn[k], turn[k + 1]) - 180
        fraction = (level - phase[k]) / (phase[k + 1] - phase[k])
        margins.append(-20 * (log_gain[k] + fraction * (log_gain[k + 1] - log_gain[k])))
    margins += [-20 * log_gain[k] for k in np.flatnonzero((phase + 180) % 360 == 0)]
    if not margins:
        raise ValueError(
            f"phase does not reach -180 degrees between {frequency[0]:.4g} and "
            f"{frequency[-1]:.4g} Hz")
    return float(min(margins))


def unity_gain_hz(freqs, T):
    """Lowest frequency at which |T| falls through 1, interpolated on log f and log |T|."""
    frequency, ratio, _ = _negative_loop(freqs, T)
    log_gain = np.log(np.abs(ratio))
    falls = np.flatnonzero((log_gain[:-1] > 0) & (log_gain[1:] <= 0))
    if falls.size == 0:
        raise ValueError(
            f"|T| does not fall through 1 between {frequency[0]:.4g} and {frequency[-1]:.4g} Hz")
    k = falls[0]
    fraction = log_gain[k] / (log_gain[k] - log_gain[k + 1])
    log_f = np.log(frequency[k]) + fraction * (np.log(frequency[k + 1]) - np.log(frequency[k]))
    return float(np.exp(log_f))

def dc_gain(T, max_phase_deg=3.0):
    """Real return ratio at the lowest frequency of the sweep.

    The lowest point must lie within max_phase_deg of the real axis, or the
    sweep does not start low enough to read a DC value.
    """
    ratio = _vector(T, "return ratio", complex_ok=True)
    first = ratio[0]
    if first == 0:
        raise ValueError("return ratio is zero at the lowest frequency")
    angle = abs(np.degrees(np.angle(first)))
    off_axis = min(angle, 180.0 - angle)
    if off_axis > max_phase_deg:
        raise ValueError(
            f"return ratio at the lowest frequency is {off_axis:.2f} degrees off the "
            "real axis, so the sweep starts above the loop's first pole")
    return float(first.real)


# trim transfer

def _codes(i_codes):
    values = _vector(i_codes, "code currents")
    if values.size != CODE_COUNT:
        raise ValueError(f"expected {CODE_COUNT} code currents, got {values.size}")
    return values


def span_pct(i_codes):
    """Code 63 less code 0, over the mean of the two, in percent."""
    values = _codes(i_codes)
    mean = (values[0] + values[-1]) / 2
    if mean <= 0:
        raise ValueError("mean of codes 0 and 63 must be positive")
    return float((values[-1] - values[0]) / mean * 100)


def mean_step_pct(i_codes):
    """Mean step from code 0 to code 63, over the mean of the two, in percent."""
    return span_pct(i_codes) / (CODE_COUNT - 1)


def reversals(i_codes):
    """Number of codes whose output does not exceed the previous code's."""
    values = _codes(i_codes)
    return int(np.count_nonzero(np.diff(values) <= 0))
