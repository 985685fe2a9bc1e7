"""Model fits and card."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
from scipy import integrate, linalg, optimize

from grove_bias import measure

PROJECT = Path(__file__).resolve().parents[1]
SOURCE = PROJECT / "model" / "grove_bias.va"
MODEL_NAME = "gbm"
MODULE = "grove_bias"

REFERENCE_TEMP_C = 27.0
CODE_DIVISOR = 63
CENTRE_CODE = 32

# power-down reset of the chain, as the model's default
TOFF = 20e-9

# widest headroom step the fit tries, in volts; a width, not a supply
WIDTH_MAX = 5.0

# the supply and output voltage that a card stands for, with no default taken from the model
CORNER_PARAMETERS = ("vnom", "vout0")

# card order: core, trim and sinks, headroom, chain, supply
CARD_ORDER = ("i0", "tc1", "tc2", "tc3", "kv", "vnom", "nfix", "ksink", "gout", "vout0", "vsat", "von", "vw",
              "ksupply", "tsupply", "tau1", "tau2", "w0", "zeta", "iq", "ipd", "qwake")


class CompileError(RuntimeError):
    """OpenVAF is missing or did not build the model."""


# input checks

def _array(values, name, ndim=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != ndim:
        raise ValueError(f"{name} must have {ndim} dimension(s), got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a NaN or infinite value")
    return array


def _currents(values, name, ndim=1):
    array = _array(values, name, ndim)
    if np.any(array <= 0):
        raise ValueError(f"{name} must be positive, got {array.min():.4g} A")
    return array


def _rows(values, name):
    """Positive currents as a vector, or as rows of outputs."""
    try:
        dimensions = np.ndim(values)
    except (TypeError, ValueError):
        dimensions = 1
    return _currents(values, name, ndim=2 if dimensions == 2 else 1)


def _same_length(arrays, names):
    lengths = {len(array) for array in arrays}
    if len(lengths) != 1:
        raise ValueError(f"{', '.join(names)} differ in length ({', '.join(str(len(a)) for a in arrays)})")


def _increasing(values, name):
    if values.size > 1 and not np.all(np.diff(values) > 0):
        raise ValueError(f"{name} is not strictly increasing")


# core

def core_current(params, temps_c, vdds):
    """I_core of the model at each temperature and supply."""
    try:
        i0, tc1, tc2, tc3, kv = (measure.number(params[name], name) for name in ("i0", "tc1", "tc2", "tc3", "kv"))
        vnom = measure.number(params["vnom"], "vnom", positive=True)
    except (KeyError, TypeError):
        raise ValueError("params must hold i0, tc1, tc2, tc3, kv and vnom") from None
    delta = _array(np.atleast_1d(temps_c), "temperatures") - REFERENCE_TEMP_C
    supply = _array(np.atleast_1d(vdds), "supplies") - vnom
    current = i0 * (1 + tc1 * delta + tc2 * delta ** 2 + tc3 * delta ** 3) * (1 + kv * supply)
    return current if np.ndim(temps_c) or np.ndim(vdds) else float(current[0])


def fit_core(temps_c, vdds, icore, vnom):
    """i0, tc1, tc2, tc3 and kv of I_core(T, VDD) about 27 C and vnom, least squares on the relative error."""
    temps = _array(temps_c, "temperatures")
    supplies = _array(vdds, "supplies")
    current = _currents(icore, "core currents")
    vnom = measure.number(vnom, "vnom", positive=True)
    _same_length((temps, supplies, current), ("temperatures", "supplies", "core currents"))
    if np.unique(temps).size < 4:
        raise ValueError("the core fit needs at least four temperatures")
    if np.unique(supplies).size < 2:
        raise ValueError("the core fit needs at least two supplies")

    # start from the linear fit in scaled units, then refine the product form
    scaled = (temps - REFERENCE_TEMP_C) / 100
    supply = supplies - vnom
    basis = np.column_stack([np.ones_like(scaled), scaled, scaled ** 2, scaled ** 3, supply])
    linear, *_ = np.linalg.lstsq(basis, current, rcond=None)
    if linear[0] <= 0:
        raise ValueError(f"core currents give no positive value at 27 C and {vnom:g} V")
    start = np.concatenate([[1.0], linear[1:] / linear[0]])

    def residual(x):
        shape = (1 + x[1] * scaled + x[2] * scaled ** 2 + x[3] * scaled ** 3) * (1 + x[4] * supply)
        return x[0] * linear[0] * shape / current - 1

    result = optimize.least_squares(residual, start, method="lm", xtol=1e-14, ftol=1e-14)
    if not result.success:
        raise ValueError(f"core fit did not converge: {result.message}")
    x = result.x
    return {"i0": float(x[0] * linear[0]), "tc1": float(x[1] / 100), "tc2": float(x[2] / 1e4),
            "tc3": float(x[3] / 1e6), "kv": float(x[4]), "vnom": vnom}


# trim and sinks

def fit_trim(codes, currents):
    """Fixed section nfix, in LSB, of I(code) proportional to (nfix + code).

    currents holds one value per code, or a row of outputs per code, whose mean is used.
    """
    code = _array(codes, "codes")
    values = _rows(currents, "code currents")
    if values.ndim == 2:
        values = values.mean(axis=1)
    _same_length((code, values), ("codes", "code currents"))
    if np.unique(code).size < 2:
        raise ValueError("the trim fit needs at least two codes")

    # straight line through the code currents
    slope, offset = np.polyfit(code, values, 1)
    if slope <= 0 or offset <= 0:
        raise ValueError(f"code currents do not rise from a positive fixed section "
                         f"(slope {slope:.4g} A, offset {offset:.4g} A)")
    return float(offset / slope)


def fit_sink(output, core, nfix, code=CENTRE_CODE):
    """Sink ratio ksink = I_out / (I_core (nfix + code) / 63), the mean over outputs."""
    values = _rows(output, "output currents")
    if values.ndim == 2:
        raise ValueError(f"output currents must be one value per output, got shape {values.shape}")
    core = measure.number(core, "core current", positive=True)
    nfix = measure.number(nfix, "nfix", positive=True)
    code = measure.number(code, "code")
    if not 0 <= code < 64:
        raise ValueError(f"code {code} is outside 0..63")
    return float(np.mean(values) / (core * (nfix + code) / CODE_DIVISOR))


def fit_gout(vout, current):
    """Output conductance, the slope of one output's current against its voltage."""
    voltage = _array(vout, "output voltages")
    values = _currents(current, "output currents")
    _same_length((voltage, values), ("output voltages", "output currents"))
    if np.unique(voltage).size < 2:
        raise ValueError("the output conductance needs at least two voltages")
    slope = float(np.polyfit(voltage, values, 1)[0])
    if slope < 0:
        raise ValueError(f"output current falls with its voltage ({slope:.4g} S)")
    return slope


# wake-up chain

def _chain_rates(u, tau1, tau2, toff):
    return u / tau1 + (1 - u) / toff, u / tau2 + (1 - u) / toff, (1 - u) / toff


def chain_response(time, drive, tau1, tau2, w0, zeta, toff=TOFF):
    """Ring state of the model's wake-up chain, from rest at time[0].

    drive is the enable u (PD low times headroom) at each time, or one value
    for all; it is taken as linear between samples. The states follow the
    model's equations: two lags of tau1 and tau2, then a second-order stage
    of w0 and zeta, each reset at the rate 1/toff while u is low.
    """
    t = _array(time, "time")
    _increasing(t, "time")
    if np.ndim(drive) == 0:
        u = np.full(t.shape, measure.number(drive, "drive"))
    else:
        u = _array(drive, "drive")
        _same_length((t, u), ("time", "drive"))
    tau1, tau2, w0 = (measure.number(value, name, positive=True) for value, name in
                      ((tau1, "tau1"), (tau2, "tau2"), (w0, "w0")))
    zeta = measure.number(zeta, "zeta", positive=True)
    toff = measure.number(toff, "toff", positive=True)
    if t.size == 1:
        return np.zeros(1)
    constant = bool(np.all(u == u[0]))

    def derivative(now, x):
        level = u[0] if constant else np.interp(now, t, u)
        rate1, rate2, rate_off = _chain_rates(level, tau1, tau2, toff)
        return [rate1 * (level - x[0]), rate2 * (x[0] - x[1]), w0 * x[3] - rate_off * x[2],
                w0 * (x[1] - x[2] - 2 * zeta * x[3]) - rate_off * x[3]]

    def jacobian(now, x):
        level = u[0] if constant else np.interp(now, t, u)
        rate1, rate2, rate_off = _chain_rates(level, tau1, tau2, toff)
        return [[-rate1, 0, 0, 0], [rate2, -rate2, 0, 0], [0, 0, -rate_off, w0],
                [0, w0, -w0, -2 * zeta * w0 - rate_off]]

    # the drive's corners bound the step, so that a sharp enable is not stepped over
    step = float(np.min(np.diff(t))) if constant else float(np.max(np.diff(t)))
    solution = integrate.solve_ivp(derivative, (t[0], t[-1]), np.zeros(4), method="LSODA", t_eval=t,
                                   jac=jacobian, rtol=1e-7, atol=1e-10, max_step=max(step, 1e-12) * 20)
    if not solution.success:
        raise ValueError(f"chain did not integrate: {solution.message}")
    return solution.y[2]


def _chain_matrix(tau1, tau2, w0, zeta):
    """State matrix of the enabled chain (lag1, lag2, ring, ring_rate)."""
    return np.array([[-1 / tau1, 0, 0, 0], [1 / tau2, -1 / tau2, 0, 0], [0, 0, 0, w0],
                     [0, w0, -w0, -2 * zeta * w0]])


def chain_step(time, tau1, tau2, w0, zeta, points=4000):
    """Ring state after a step of the enable at time 0, from rest.

    The chain is linear while enabled, so it is stepped exactly with the
    matrix exponential on a uniform grid and read at the given times.
    """
    t = _array(time, "time")
    _increasing(t, "time")
    if t[0] < 0:
        raise ValueError("time must not start before the step")
    tau1, tau2, w0, zeta = (measure.number(value, name, positive=True) for value, name in
                            ((tau1, "tau1"), (tau2, "tau2"), (w0, "w0"), (zeta, "zeta")))
    grid, ring = _step_grid(tau1, tau2, w0, zeta, float(t[-1]), points)
    return np.interp(t, grid, ring)


def _step_grid(tau1, tau2, w0, zeta, horizon, points):
    step = horizon / points
    transition = linalg.expm(_chain_matrix(tau1, tau2, w0, zeta) * step)
    final = np.array([1.0, 1.0, 1.0, 0.0])
    error = -final
    ring = np.empty(points + 1)
    ring[0] = 0.0
    for k in range(1, points + 1):
        error = transition @ error
        ring[k] = 1.0 + error[2]
    return np.linspace(0.0, horizon, points + 1), ring


def _entry(time, values, band):
    """Time of the last entry into the band around 1, or None if the record ends outside it."""
    try:
        return measure.settling_time(time, values, 1.0, band=band, t0=float(time[0])) + float(time[0])
    except measure.SettleError:
        return None


def fit_wake(time, current, final, band=0.01, spread=0.05):
    """tau1, tau2, w0 and zeta of the chain, fitted to a wake record.

    time is in seconds from the enable, current the output record after it and
    final the output's DC point. The record is normalised to final. The
    chain's time scale is tied so that its step response last enters the band
    around final when the record last does, and its shape (tau2 over tau1,
    w0 tau1 and zeta) is fitted to the record: a scan of shapes, then least
    squares from the best few. A shape whose entry moves by more than spread
    of itself when the band is 5% wider or narrower (a ring that peaks at the
    band's edge, or a tail that runs along it) is refused, because the
    simulator could settle it a period or a tail later.
    """
    t = _array(time, "time")
    _increasing(t, "time")
    values = _array(current, "wake currents")
    _same_length((t, values), ("time", "wake currents"))
    final = measure.number(final, "final current", positive=True)
    if t[0] < 0:
        raise ValueError("wake record starts before the enable")
    if t.size < 20:
        raise ValueError(f"wake record has {t.size} samples, too few to fit")
    target = values / final
    entry = _entry(t, target, band)
    if entry is None:
        raise ValueError(f"wake record ends at {target[-1]:.4g} of its final value, outside its band")
    if entry <= t[0]:
        raise ValueError("wake record is settled from its start, so it has no wake-up to fit")

    def unit(shape):
        """Unit response, tau1 = 1, long enough to settle, and its entry."""
        ratio, product, zeta = np.exp(shape)
        horizon = 20.0 * (1 + ratio) + 20.0 / (zeta * product)
        for _ in range(6):
            grid, ring = _step_grid(1.0, ratio, product, zeta, horizon, 4000)
            settled = _entry(grid, ring, band)
            if settled is not None and settled < 0.8 * horizon:
                return grid, ring, settled
            horizon *= 2
        raise ValueError("chain shape does not settle")

    def residual(shape):
        grid, ring, settled = unit(shape)
        scale = entry / settled
        return np.interp(t / scale, grid, ring, right=ring[-1]) - target

    def robust(shape):
        grid, ring, settled = unit(shape)
        return all(abs(_entry(grid, ring, band * factor) - settled) <= spread * settled for factor in (0.95, 1.05))

    # scan shapes, tau2 up to tau1, then refine the best robust ones by least squares
    lower = np.log([1e-3, 0.05, 0.1])
    upper = np.log([1.0, 1e3, 3.0])
    scanned = []
    for ratio in (0.03, 0.1, 0.3, 1.0):
        for product in np.geomspace(0.3, 100.0, 10):
            for zeta in (0.2, 0.3, 0.45, 0.6, 0.8, 1.0, 1.5, 2.2):
                shape = np.log([ratio, product, zeta])
                if robust(shape):
                    scanned.append((float(np.sum(residual(shape) ** 2)), shape))
    if not scanned:
        raise ValueError("no chain shape settles robustly at the record's settling time")
    scanned.sort(key=lambda item: item[0])
    best_cost, best = scanned[0]
    for _, shape in scanned[:4]:
        result = optimize.least_squares(residual, np.clip(shape, lower, upper), bounds=(lower, upper),
                                        diff_step=1e-3, xtol=1e-8, ftol=1e-8, max_nfev=200)
        if 2 * result.cost < best_cost and robust(result.x):
            best_cost, best = 2 * result.cost, result.x
    _, _, settled = unit(best)
    scale = entry / settled
    ratio, product, zeta = np.exp(best)
    return {"tau1": float(scale), "tau2": float(ratio * scale), "w0": float(product / scale),
            "zeta": float(zeta)}


def headroom(vdd, von, vw):
    """Headroom factor h = 1 / (1 + exp(-(VDD - von) / vw))."""
    return 0.5 * (1 + np.tanh((np.asarray(vdd, dtype=float) - von) / (2 * vw)))


def enabled_state(vdd, params, toff=TOFF):
    """DC level of the chain's output at a supply, with PD low.

    The enable u is the headroom factor, and below 1 the power-down reset
    still pulls on the second-order stage at the rate (1 - u) / toff, which
    lowers its level by 1 + 2 zeta r + r^2, r that rate over w0.
    """
    try:
        von, vw, w0, zeta = (params[name] for name in ("von", "vw", "w0", "zeta"))
    except (KeyError, TypeError):
        raise ValueError("params must hold von, vw, w0 and zeta") from None
    supply = _array(np.atleast_1d(vdd), "supply voltages")
    enable = headroom(supply, measure.number(von, "von"), measure.number(vw, "vw", positive=True))
    ratio = (1 - enable) / measure.number(toff, "toff", positive=True) / measure.number(w0, "w0", positive=True)
    level = enable / (1 + 2 * measure.number(zeta, "zeta", positive=True) * ratio + ratio ** 2)
    return level if np.ndim(vdd) else float(level[0])


def supply_lag(time, vdd, tsupply, initial=None):
    """The supply through a first-order lag of tsupply, from initial at the first sample.

    Without initial, the lag starts at rest, equal to the supply. The supply
    is taken as linear between samples, for which the lag is exact.
    """
    t = _array(time, "time")
    _increasing(t, "time")
    supply = _array(vdd, "supply voltages")
    _same_length((t, supply), ("time", "supply voltages"))
    tsupply = measure.number(tsupply, "tsupply", positive=True)
    steps = np.diff(t)
    decay = np.exp(-steps / tsupply)
    slopes = np.diff(supply) / steps
    lag = np.empty_like(supply)
    lag[0] = supply[0] if initial is None else measure.number(initial, "initial lag")
    for k in range(steps.size):
        offset = slopes[k] * tsupply
        lag[k + 1] = supply[k + 1] - offset + (lag[k] - supply[k] + offset) * decay[k]
    return lag


def _supply_scale(supply, kv, vnom):
    """The core's supply term over the record, relative to its last sample."""
    kv = measure.number(kv, "kv")
    if kv == 0:
        return np.ones_like(supply)
    if vnom is None:
        raise ValueError("the supply term kv needs its reference supply vnom")
    vnom = measure.number(vnom, "vnom", positive=True)
    return (1 + kv * (supply - vnom)) / (1 + kv * (supply[-1] - vnom))


def fit_headroom(vdd, current, final, time=None, chain=None, kv=0.0, vnom=None, rate=None, full=None, sag=1e-3):
    """von and vw of the headroom factor, fitted to a supply-ramp record.

    The record is normalised to final, the output's DC point at the ramp's
    end supply. With time and chain (tau1, tau2, w0, zeta) given, the model
    factor passes through the chain, as it does in the model; kv scales the
    current with the supply about vnom as the core fit does, and rate (ksupply, tsupply)
    adds the supply-rate term. With full given, the lowest supply at which the
    macro is specified, the fit is held to headroom factors whose DC level
    there (through the chain's reset, with the chain) is short of 1 by sag at
    most, so that the headroom factor does not stand in for the core's own
    supply term.
    """
    supply = _array(vdd, "supply voltages")
    values = _array(current, "ramp currents")
    _same_length((supply, values), ("supply voltages", "ramp currents"))
    final = measure.number(final, "final current", positive=True)
    if supply.size < 20:
        raise ValueError(f"ramp record has {supply.size} samples, too few to fit")
    if (chain is not None or rate is not None) and time is None:
        raise ValueError("the chain and the supply-rate term need the record's time")
    if time is not None:
        t = _array(time, "time")
        _increasing(t, "time")
        _same_length((t, supply), ("time", "supply voltages"))
    if chain is not None:
        try:
            taus = [chain[name] for name in ("tau1", "tau2", "w0", "zeta")]
        except (KeyError, TypeError):
            raise ValueError("chain must hold tau1, tau2, w0 and zeta") from None
    target = values / final
    if target[-1] < 0.5:
        raise ValueError(f"ramp record ends at {target[-1]:.3g} of its final value, so the part never started")
    scale = _supply_scale(supply, kv, vnom)
    if rate is not None:
        try:
            ksupply, tsupply = rate["ksupply"], rate["tsupply"]
        except (KeyError, TypeError):
            raise ValueError("rate must hold ksupply and tsupply") from None
        scale = scale * (1 + ksupply * (supply - supply_lag(t, supply, tsupply)))

    # with full, x[0] is the margin m of von = full - vw (least + m) below the highest von allowed
    if full is not None:
        full = measure.number(full, "full supply", positive=True)
        sag = measure.number(sag, "sag", positive=True)
        if not sag < 0.5:
            raise ValueError(f"sag must be below 0.5, got {sag!r}")
        reset = 1.0 if chain is None else 1 + 2 * chain["zeta"] / (TOFF * chain["w0"])
        least = math.log(reset / sag - 1)

    def levels(x):
        width = math.exp(x[1])
        return (full - width * (least + x[0]) if full is not None else x[0]), width

    def predicted(x):
        factor = headroom(supply, *levels(x))
        if chain is not None:
            factor = chain_response(t, factor, *taus)
        return factor * scale

    # start from the best of a grid below where the record first passes half of its final value,
    # since the chain's reset delays the output behind the headroom factor
    crossing = float(supply[int(np.argmax(target >= 0.5))])
    rise = supply[(target > 0.1) & (target < 0.9)]
    spread = max(float(np.ptp(rise)) / 4.4 if rise.size else 0.0, 0.02)
    widths = [math.log(spread * factor) for factor in (0.25, 0.5, 1.0, 2.0)]
    if full is None:
        lower, upper = [0.0, math.log(1e-3)], [float(supply.max()), math.log(WIDTH_MAX)]
        grid = [[min(max(crossing - shift, 0.0), upper[0]), width]
                for shift in (0.0, 0.25, 0.5, 0.75, 1.0) for width in widths]
    else:
        lower, upper = [0.0, math.log(1e-3)], [100.0, math.log(WIDTH_MAX)]
        grid = [[margin, width] for margin in (0.0, 1.0, 3.0, 6.0) for width in widths]
    start = min(grid, key=lambda x: float(np.sum((predicted(x) - target) ** 2)))

    # steps well above the integrator's tolerance, so that the Jacobian is not its noise
    result = optimize.least_squares(lambda x: predicted(x) - target, start, bounds=(lower, upper),
                                    diff_step=1e-3, xtol=1e-10, ftol=1e-10, max_nfev=200)
    von, vw = levels(result.x)
    return {"von": float(von), "vw": float(vw)}


def fit_supply_rate(time, vdd, current, final, kv=0.0, vnom=None, band=0.01):
    """ksupply and tsupply of the output's supply-rate term, from the top of a ramp record.

    The output gains ksupply (VDD - lag), with lag the supply through a lag
    of tsupply. Only the record from 90% of the end supply on is used, where
    the output has risen. Where the record leaves the band after the supply
    stops, tsupply is tied so that the term's excess decays into the band when
    the record last enters it, and ksupply is fitted by least squares;
    otherwise both are fitted freely.
    """
    t = _array(time, "time")
    _increasing(t, "time")
    supply = _array(vdd, "supply voltages")
    values = _array(current, "ramp currents")
    _same_length((t, supply, values), ("time", "supply voltages", "ramp currents"))
    final = measure.number(final, "final current", positive=True)
    end = int(np.argmax(supply >= supply.max()))
    first = int(np.argmax(supply >= 0.9 * supply.max()))
    if end - first < 10 or end >= supply.size - 20:
        raise ValueError("the ramp record needs a rising top and a flat supply after it")
    target = values[first:] / final
    t, supply = t[first:], supply[first:]
    end -= first
    scale = _supply_scale(supply, kv, vnom)
    rate = (supply[end] - supply[0]) / (t[end] - t[0])
    entry = _entry(t[end:] - t[end], target[end:], band)
    if entry is None:
        raise ValueError(f"ramp record ends at {target[-1]:.4g} of its final value, outside its band")

    def predicted(ksupply, tsupply):
        lag = supply_lag(t, supply, tsupply, initial=supply[0] - rate * tsupply)
        return scale * (1 + ksupply * (supply - lag))

    def tied(ksupply):
        # excess k rate tau at the end decays into the band after tau ln(k rate tau / band)
        floor = band / max(abs(ksupply) * rate, 1e-300)
        low, high = math.log(floor), math.log(max(floor, entry) * 1e3)
        for _ in range(100):
            middle = 0.5 * (low + high)
            tau = math.exp(middle)
            if tau * math.log(tau / floor) < entry:
                low = middle
            else:
                high = middle
        return math.exp(0.5 * (low + high))

    excess = target[end] / scale[end] - 1
    if entry <= 0:
        guess = 1e-6
        result = optimize.least_squares(lambda x: predicted(x[0], math.exp(x[1])) - target,
                                        [excess / (rate * guess), math.log(guess)],
                                        bounds=([-1e3, math.log(1e-9)], [1e3, math.log(1e-4)]),
                                        xtol=1e-10, ftol=1e-10, max_nfev=200)
        return {"ksupply": float(result.x[0]), "tsupply": float(math.exp(result.x[1]))}
    if abs(excess) <= band:
        raise ValueError(f"the record leaves the band after the ramp, but its excess at the end is only "
                         f"{100 * excess:.3g}%, so no supply-rate term can follow it")
    result = optimize.least_squares(lambda x: predicted(x[0], tied(x[0])) - target,
                                    [excess / (rate * entry)], bounds=([-1e3], [1e3]),
                                    xtol=1e-12, ftol=1e-12, max_nfev=200)
    ksupply = float(result.x[0])
    return {"ksupply": ksupply, "tsupply": tied(ksupply)}


# supply current

def wake_charge(time, supply, start):
    """Charge drawn from the supply from start to the end of the record, in coulombs."""
    t = _array(time, "time")
    _increasing(t, "time")
    current = _array(supply, "supply current")
    _same_length((t, current), ("time", "supply current"))
    start = measure.number(start, "start time")
    if not t[0] <= start < t[-1]:
        raise ValueError(f"start time {start!r} is outside the record {t[0]!r} to {t[-1]!r}")
    keep = t > start
    times = np.concatenate([[start], t[keep]])
    values = np.concatenate([[np.interp(start, t, current)], current[keep]])
    return float(integrate.trapezoid(values, times))


def fit_qwake(charge, iq, ipd, tau1, duration):
    """Charge qwake that the model draws at each release, beyond its idle current.

    charge is what the transistors draw over duration seconds from the
    enable. The model draws ipd + (iq - ipd) lag1 + qwake / tau1 (1 - lag1),
    with lag1 = 1 - exp(-t / tau1), and qwake is solved so that both agree.
    A result below zero means the transistors draw less than the model's idle
    current alone, which the model cannot follow.
    """
    charge = measure.number(charge, "wake charge")
    iq = measure.number(iq, "iq", positive=True)
    ipd = measure.number(ipd, "ipd")
    tau1 = measure.number(tau1, "tau1", positive=True)
    duration = measure.number(duration, "duration", positive=True)
    if ipd < 0:
        raise ValueError(f"ipd must not be negative, got {ipd!r}")
    if ipd >= iq:
        raise ValueError(f"ipd {ipd:.4g} A is not below iq {iq:.4g} A")
    reached = 1 - math.exp(-duration / tau1)
    idle = ipd * duration + (iq - ipd) * (duration - tau1 * reached)
    qwake = (charge - idle) / reached
    if qwake < 0:
        raise ValueError(f"the record draws {charge:.4g} C, less than the {idle:.4g} C of the idle current "
                         "through the first lag")
    return float(qwake)


# comparison

def compare(model_currents, transistor_currents):
    """Worst |model - transistor| / transistor over every point, in percent."""
    if model_currents is None or transistor_currents is None:
        raise ValueError("model or transistor currents are missing")
    model = _array(model_currents, "model currents", ndim=max(np.ndim(model_currents), 1))
    transistor = _currents(transistor_currents, "transistor currents", ndim=max(np.ndim(transistor_currents), 1))
    if model.shape != transistor.shape:
        raise ValueError(f"model currents {model.shape} and transistor currents {transistor.shape} differ in shape")
    return float(np.max(np.abs(model - transistor) / transistor) * 100)


# card and compile

def write_card(path, params):
    """Write the .model line of the fitted parameters."""
    if not params:
        raise ValueError("parameters are missing")
    unknown = sorted(set(params) - set(CARD_ORDER))
    if unknown:
        raise ValueError(f"unknown model parameters: {', '.join(unknown)}")
    missing = [name for name in CORNER_PARAMETERS if name not in params]
    if missing:
        raise ValueError(f"a card must set {', '.join(missing)}, so that it stands for its corner's supply "
                         "and output voltage")
    pairs = []
    for name in CARD_ORDER:
        if name in params:
            pairs.append(f"{name}={measure.number(params[name], name):.9g}")
    text = (f"* grove_bias model card, written by grove_bias.model\n"
            f".model {MODEL_NAME} {MODULE} {' '.join(pairs)}\n")
    Path(path).write_text(text)
    return Path(path)


def read_card(path):
    """Parameters of a card written by write_card."""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:3] == [".model", MODEL_NAME, MODULE]:
            params = {}
            for word in words[3:]:
                match = re.fullmatch(r"(\w+)=(\S+)", word)
                if not match:
                    raise ValueError(f"{path}: cannot read {word!r}")
                params[match.group(1)] = measure.number(match.group(2), match.group(1))
            return params
    raise ValueError(f"{path}: no .model {MODEL_NAME} {MODULE} line")


def compile_model(folder, source=SOURCE):
    """Compile the Verilog-A model with OpenVAF into folder; return the .osdi path."""
    compiler = shutil.which("openvaf")
    if compiler is None:
        raise CompileError("openvaf is not on the PATH, so the model cannot be compiled")
    folder = Path(folder)
    if not folder.is_dir():
        raise CompileError(f"output folder {folder} does not exist")
    source = Path(source)
    if not source.is_file():
        raise CompileError(f"model source {source} is missing")
    target = folder / f"{MODULE}.osdi"
    if target.exists():
        target.unlink()
    result = subprocess.run([compiler, str(source), "-o", str(target)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CompileError(f"openvaf failed with exit code {result.returncode}: "
                           f"{(result.stderr or result.stdout).strip()[-400:]}")
    if not target.is_file() or target.stat().st_size == 0:
        raise CompileError(f"openvaf wrote no {target.name}")
    return target
