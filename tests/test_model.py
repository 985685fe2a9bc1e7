"""Model fits, card and compile."""

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from grove_bias import measure, model

TEMPS = np.repeat([-40.0, -20.0, 0.0, 27.0, 50.0, 75.0, 100.0, 125.0], 3)
SUPPLIES = np.tile([4.5, 5.0, 5.5], 8)
CORE = {"i0": 5.04e-6, "tc1": 1.8e-4, "tc2": -3.1e-6, "tc3": -4.4e-9, "kv": 2.2e-3, "vnom": 5.0}
CHAIN = {"tau1": 0.6e-6, "tau2": 0.3e-6, "w0": 3.0e6, "zeta": 0.6}
GARBLED = [None, [], "abc", [1e-6, math.nan], [1e-6, math.inf]]


def wake_record(chain=CHAIN, final=10e-6, length=15e-6):
    time = np.linspace(0.0, length, 1500)
    return time, final * model.chain_step(time, **chain)


# core

def test_core_recovered():
    print("model: core polynomial and supply term recovered from a known curve")
    fitted = model.fit_core(TEMPS, SUPPLIES, model.core_current(CORE, TEMPS, SUPPLIES), 5.0)
    for name, value in CORE.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-15), name


def test_core_about_its_own_supply():
    print("model: core fitted about the 3.3 V variant's trim supply")
    core = {**CORE, "vnom": 3.3}
    supplies = np.tile([3.0, 3.3, 3.6], 8)
    fitted = model.fit_core(TEMPS, supplies, model.core_current(core, TEMPS, supplies), 3.3)
    for name, value in core.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-15), name
    assert model.core_current(core, 27.0, 3.3) == pytest.approx(core["i0"], rel=1e-12)


@pytest.mark.parametrize("currents", GARBLED)
def test_core_garbled(currents):
    print(f"model: core fit refuses garbled currents {currents!r}")
    with pytest.raises(ValueError):
        model.fit_core(TEMPS[:2], SUPPLIES[:2], currents, 5.0)


def test_core_missing_points():
    print("model: core fit refuses a missing block result, a bad shape and a negative current")
    currents = model.core_current(CORE, TEMPS, SUPPLIES)
    with pytest.raises(ValueError, match="length"):
        model.fit_core(TEMPS, SUPPLIES, currents[:-1], 5.0)
    with pytest.raises(ValueError, match="dimension"):
        model.fit_core(TEMPS, SUPPLIES, currents.reshape(8, 3), 5.0)
    with pytest.raises(ValueError, match="positive"):
        model.fit_core(TEMPS, SUPPLIES, -currents, 5.0)
    with pytest.raises(ValueError, match="supplies"):
        model.fit_core(TEMPS[::3], SUPPLIES[::3], currents[::3], 5.0)
    with pytest.raises(ValueError):
        model.fit_core(TEMPS, SUPPLIES, currents, None)
    with pytest.raises(ValueError):
        model.core_current({"i0": 1e-6}, TEMPS, SUPPLIES)
    with pytest.raises(ValueError, match="vnom"):
        model.core_current({name: value for name, value in CORE.items() if name != "vnom"}, TEMPS, SUPPLIES)


# trim and sinks

def test_trim_recovered():
    print("model: fixed section recovered from codes 0 to 63, one output and eight")
    codes = np.arange(64)
    single = 0.08e-6 * (94.3 + codes)
    assert model.fit_trim(codes, single) == pytest.approx(94.3, rel=1e-9)
    eight = np.outer(single, 1 + 0.001 * np.arange(8))
    assert model.fit_trim(codes, eight) == pytest.approx(94.3, rel=1e-9)


def test_trim_garbled():
    print("model: trim fit refuses a missing code, a NaN, a falling line and no result")
    codes = np.arange(64)
    currents = 0.08e-6 * (94 + codes)
    with pytest.raises(ValueError, match="length"):
        model.fit_trim(codes, currents[:-1])
    with pytest.raises(ValueError, match="NaN"):
        model.fit_trim(codes, np.where(codes == 5, math.nan, currents))
    with pytest.raises(ValueError, match="rise"):
        model.fit_trim(codes, currents[::-1])
    with pytest.raises(ValueError):
        model.fit_trim(codes, None)
    with pytest.raises(ValueError, match="positive"):
        model.fit_trim(codes, currents - 1e-5)


def test_sink_and_output_conductance():
    print("model: sink ratio and output conductance recovered")
    core = 5e-6
    outputs = np.full(8, core * 126 / 63 * 1.013)
    assert model.fit_sink(outputs, core, 94) == pytest.approx(1.013, rel=1e-12)
    volts = np.array([1.5, 2.0, 2.5])
    assert model.fit_gout(volts, 10e-6 + 4e-10 * (volts - 2)) == pytest.approx(4e-10, rel=1e-6)
    with pytest.raises(ValueError):
        model.fit_sink(np.full((2, 8), 1e-5), core, 94)
    with pytest.raises(ValueError):
        model.fit_sink(outputs, 0.0, 94)
    with pytest.raises(ValueError):
        model.fit_sink(None, core, 94)
    with pytest.raises(ValueError, match="falls"):
        model.fit_gout(volts, 10e-6 - 4e-10 * (volts - 2))
    with pytest.raises(ValueError):
        model.fit_gout(volts, [1e-5, math.nan, 1e-5])


# wake-up chain

def test_chain_step_matches_its_ode():
    print("model: exact step response of the chain against its integrated ODE")
    time, _ = wake_record()
    exact = model.chain_step(time, **CHAIN)
    integrated = model.chain_response(time, 1.0, **CHAIN)
    assert np.max(np.abs(exact - integrated)) < 1e-4
    assert exact[-1] == pytest.approx(1.0, abs=1e-4)


def test_chain_recovered_from_its_own_record():
    print("model: chain fitted to a record made by the chain itself")
    time, record = wake_record()
    fitted = model.fit_wake(time, record, 10e-6)
    for name, value in CHAIN.items():
        assert fitted[name] == pytest.approx(value, rel=0.02), name

    # the fitted chain settles when the record does
    settle = measure.settling_time(time, record, 10e-6, band=0.01)
    again = measure.settling_time(time, 10e-6 * model.chain_step(time, **fitted), 10e-6, band=0.01)
    assert again == pytest.approx(settle, abs=0.02e-6)


def test_chain_not_a_single_pole():
    print("model: a record with a dead time gives a chain that waits, unlike a single pole")
    time = np.linspace(0.0, 12e-6, 1200)
    record = 10e-6 * np.clip((time - 2e-6) / 0.4e-6, 0.0, 1.0)
    fitted = model.fit_wake(time, record, 10e-6)
    response = model.chain_step(time, **fitted)
    settle = measure.settling_time(time, response, 1.0, band=0.01)
    assert settle == pytest.approx(measure.settling_time(time, record, 10e-6, band=0.01), abs=0.03e-6)

    # a single pole settled at the same time is at 85% half-way through the dead time
    pole = 1 - np.exp(-time / (settle / math.log(100)))
    middle = np.searchsorted(time, 1e-6)
    assert response[middle] < 0.5 * pole[middle]


def test_wake_garbled():
    print("model: wake fit refuses a garbled or unsettled record")
    time, record = wake_record()
    with pytest.raises(ValueError, match="NaN"):
        model.fit_wake(time, np.where(time > 5e-6, math.nan, record), 10e-6)
    with pytest.raises(ValueError, match="length"):
        model.fit_wake(time, record[:-1], 10e-6)
    with pytest.raises(ValueError, match="outside"):
        model.fit_wake(time, record * 0.5, 10e-6)
    with pytest.raises(ValueError):
        model.fit_wake(time, record, 0.0)
    with pytest.raises(ValueError):
        model.fit_wake(time, None, 10e-6)


# headroom and supply rate

def ramp_record(von=2.6, vw=0.2, ksupply=0.8, tsupply=0.9e-6, kv=2e-3, vdd=5.0):
    time = np.linspace(1e-6, 115e-6, 5750)
    supply = np.minimum(time / 100e-6, 1.0) * vdd
    state = model.chain_response(time, model.headroom(supply, von, vw), **CHAIN)
    scale = (1 + kv * (supply - CORE["vnom"])) / (1 + kv * (vdd - CORE["vnom"]))
    lag = model.supply_lag(time, supply, tsupply)
    return time, supply, state * scale * (1 + ksupply * (supply - lag))


def test_supply_lag_exact():
    print("model: supply lag against the closed form on a ramp")
    time = np.linspace(0.0, 10e-6, 101)
    lag = model.supply_lag(time, 1e5 * time, 1e-6)
    expected = 1e5 * (time - 1e-6 * (1 - np.exp(-time / 1e-6)))
    assert np.max(np.abs(lag - expected)) < 1e-9


def test_headroom_and_supply_rate_recovered():
    print("model: headroom and supply-rate term recovered from a ramp made by the model")
    time, supply, record = ramp_record()
    rate = model.fit_supply_rate(time, supply, record * 10e-6, 10e-6, kv=2e-3, vnom=5.0)
    assert rate["ksupply"] == pytest.approx(0.8, rel=0.02)
    assert rate["tsupply"] == pytest.approx(0.9e-6, rel=0.02)
    head = model.fit_headroom(supply, record * 10e-6, 10e-6, time=time, chain=CHAIN, kv=2e-3, vnom=5.0, rate=rate)
    assert head["von"] == pytest.approx(2.6, abs=0.01)
    assert head["vw"] == pytest.approx(0.2, rel=0.05)


def test_headroom_held_at_full_supply():
    print("model: headroom held to at most 0.1% short of 1 at 4.5 V")
    time, supply, record = ramp_record(von=1.2, vw=0.5)
    rate = {"ksupply": 0.8, "tsupply": 0.9e-6}
    head = model.fit_headroom(supply, record, 1.0, time=time, chain=CHAIN, kv=2e-3, vnom=5.0, rate=rate, full=4.5)
    assert 1 - model.enabled_state(4.5, {**head, **CHAIN}) == pytest.approx(1e-3, rel=0.01)
    free = model.fit_headroom(supply, record, 1.0, time=time, chain=CHAIN, kv=2e-3, vnom=5.0, rate=rate)
    assert free["von"] == pytest.approx(1.2, abs=0.01)


def test_headroom_static():
    print("model: headroom recovered from a static record without the chain")
    supply = np.linspace(0.0, 5.0, 200)
    head = model.fit_headroom(supply, 10e-6 * model.headroom(supply, 3.1, 0.15), 10e-6)
    assert head["von"] == pytest.approx(3.1, abs=1e-6)
    assert head["vw"] == pytest.approx(0.15, rel=1e-5)


def test_headroom_garbled():
    print("model: headroom and supply-rate fits refuse garbled records")
    time, supply, record = ramp_record()
    with pytest.raises(ValueError, match="NaN"):
        model.fit_headroom(supply, np.where(time > 50e-6, math.nan, record), 1.0)
    with pytest.raises(ValueError, match="never started"):
        model.fit_headroom(supply, record * 0.1, 1.0)
    with pytest.raises(ValueError, match="time"):
        model.fit_headroom(supply, record, 1.0, chain=CHAIN)
    with pytest.raises(ValueError, match="flat supply"):
        model.fit_supply_rate(time[:5000], supply[:5000], record[:5000], 1.0)
    with pytest.raises(ValueError):
        model.fit_supply_rate(time, supply, record[:-1], 1.0)
    with pytest.raises(ValueError, match="vnom"):
        model.fit_supply_rate(time, supply, record, 1.0, kv=2e-3)
    with pytest.raises(ValueError, match="vnom"):
        model.fit_headroom(supply, record, 1.0, kv=2e-3)


def test_enabled_state():
    print("model: DC level of the chain at a supply")
    params = {"von": 2.0, "vw": 0.3, "w0": 1.5e6, "zeta": 0.8}
    enable = model.headroom(4.5, 2.0, 0.3)
    ratio = (1 - enable) / model.TOFF / 1.5e6
    assert model.enabled_state(4.5, params) == pytest.approx(enable / (1 + 1.6 * ratio + ratio ** 2), rel=1e-12)
    assert model.enabled_state(40.0, params) == pytest.approx(1.0, abs=1e-12)
    with pytest.raises(ValueError):
        model.enabled_state(4.5, {"von": 2.0})


# supply current

def test_charge_and_qwake():
    print("model: wake charge integrated and qwake recovered from the model's own supply current")
    iq, ipd, tau1, qwake = 54e-6, 2e-9, 0.6e-6, 1.3e-9
    time = np.linspace(0.0, 15e-6, 30001)
    lag = 1 - np.exp(-time / tau1)
    supply = ipd + (iq - ipd) * lag + qwake / tau1 * (1 - lag)
    charge = model.wake_charge(time, supply, 0.0)
    assert model.fit_qwake(charge, iq, ipd, tau1, 15e-6) == pytest.approx(qwake, rel=1e-4)
    assert model.wake_charge(time, np.full(time.size, 1e-3), 5e-6) == pytest.approx(1e-8, rel=1e-9)
    with pytest.raises(ValueError, match="less than"):
        model.fit_qwake(0.1 * charge, iq, ipd, tau1, 15e-6)
    with pytest.raises(ValueError):
        model.fit_qwake(charge, ipd, iq, tau1, 15e-6)
    with pytest.raises(ValueError):
        model.wake_charge(time, supply, 20e-6)
    with pytest.raises(ValueError):
        model.wake_charge(time, np.where(time > 1e-6, math.nan, supply), 0.0)


# comparison

def test_compare():
    print("model: worst difference against the transistors")
    transistors = np.full((3, 8, 8), 10e-6)
    models = transistors.copy()
    models[2, 7, 3] = 10.15e-6
    models[0, 0, 0] = 9.9e-6
    assert model.compare(models, transistors) == pytest.approx(1.5, rel=1e-9)


def test_compare_garbled():
    print("model: comparison refuses a missing block result, a bad shape or a non-positive current")
    transistors = np.full((3, 8, 8), 10e-6)
    with pytest.raises(ValueError, match="shape"):
        model.compare(transistors[:, :7], transistors)
    with pytest.raises(ValueError, match="missing"):
        model.compare(None, transistors)
    with pytest.raises(ValueError, match="NaN"):
        model.compare(np.where(transistors > 0, math.nan, 0), transistors)
    with pytest.raises(ValueError, match="positive"):
        model.compare(transistors, transistors * 0)


# card and compile

def test_card_round_trip(tmp_path):
    print("model: card written and read back")
    params = {**CORE, **CHAIN, "nfix": 94.0, "ksink": 1.0008, "vout0": 2.0}
    card = model.write_card(tmp_path / "card.spice", params)
    text = card.read_text()
    assert text.splitlines()[1].startswith(".model gbm grove_bias i0=")
    assert model.read_card(card) == pytest.approx(params, rel=1e-8)
    with pytest.raises(ValueError, match="unknown"):
        model.write_card(tmp_path / "bad.spice", {"i0": 1e-6, "nokit": 1})
    with pytest.raises(ValueError):
        model.write_card(tmp_path / "bad.spice", {"i0": math.nan})
    with pytest.raises(ValueError):
        model.write_card(tmp_path / "bad.spice", {})
    for name in ("vnom", "vout0"):
        with pytest.raises(ValueError, match=name):
            model.write_card(tmp_path / "bad.spice", {key: value for key, value in params.items() if key != name})


def test_compile_failures(tmp_path, monkeypatch):
    print("model: a missing compiler, a missing source and a failed compile raise")
    broken = tmp_path / "broken.va"
    broken.write_text("module broken(a); inout a; electrical a; analog begin I(a) <+ ; end endmodule\n")
    with pytest.raises(model.CompileError, match="missing"):
        model.compile_model(tmp_path, tmp_path / "none.va")
    with pytest.raises(model.CompileError, match="failed"):
        model.compile_model(tmp_path, broken)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model.CompileError, match="not on the PATH"):
        model.compile_model(tmp_path)


@pytest.mark.parametrize("vnom, vmin, vmax, vout", [(5.0, 4.5, 5.5, 2.0), (3.3, 3.0, 3.6, 1.5)])
def test_model_matches_its_equations(tmp_path, vnom, vmin, vmax, vout):
    print(f"model: compiled model in ngspice against the fit's equations, card for {vnom} V")
    osdi = model.compile_model(tmp_path)
    params = {**CORE, **CHAIN, "vnom": vnom, "vout0": vout, "nfix": 94.0, "ksink": 1.002, "gout": 4e-10,
              "von": 2.5, "vw": 0.25}
    card = model.write_card(tmp_path / "card.spice", params)
    points = [(-40, vmin, 13), (27, vnom, 32), (125, vmax, 49)]
    lines = ["* model check", f".include {card}",
             "nmodel vdd 0 pd t0 t1 t2 t3 t4 t5 o0 o1 o2 o3 o4 o5 o6 o7 gbm",
             f"vdd vdd 0 {vnom}", "vpd pd 0 0"] + [f"vt{bit} t{bit} 0 0" for bit in range(6)]
    lines += [f"vo{output} o{output} 0 {vout}" for output in range(8)] + [".control"]
    for index, (temp, vdd, code) in enumerate(points):
        lines += [f"set temp = {temp}", f"alter vdd dc = {vdd}"]
        lines += [f"alter vt{bit} dc = {0.8 * vdd if (code >> bit) & 1 else 0.2 * vdd}" for bit in range(6)]
        lines += ["op", f"let out{index} = -i(vo3)", f"print out{index}"]
    lines += [".endc", ".end", ""]
    (tmp_path / "check.sp").write_text("\n".join(lines))
    (tmp_path / ".spiceinit").write_text(f"osdi {osdi}\nset num_threads=1\nset numdgt=10\n")
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if line.startswith("out"))
    for index, (temp, vdd, code) in enumerate(points):
        expected = (model.core_current(params, temp, vdd) * (94 + code) / 63 * 1.002
                    * model.enabled_state(vdd, params))
        assert float(printed[f"out{index}"]) == pytest.approx(expected, rel=1e-5), (temp, vdd, code)
