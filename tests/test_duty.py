"""Duty-cycle records and per-cycle figures."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts/duty.py"
spec = importlib.util.spec_from_file_location("duty", SCRIPT)
duty = importlib.util.module_from_spec(spec)
spec.loader.exec_module(duty)

FINAL = 10e-6
TAU = 0.5e-6


def raw_bytes(time, vectors, points=None, count=None, extra_header=""):
    names = ["time"] + list(vectors)
    lines = [
        "Title: * synthetic record",
        "Date: Thu Jan  1 00:00:00  2026",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names) if count is None else count}",
        f"No. Points: {len(time) if points is None else points}",
    ]
    if extra_header:
        lines.append(extra_header)
    lines.append("Variables:")
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'current'}" for index, name in enumerate(names)]
    table = np.column_stack([time] + [vectors[name] for name in vectors]).astype("<f8")
    return ("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes()


def synthetic(time):
    return {name: np.full(time.size, 1e-6 * (index + 1)) for index, name in enumerate(duty.RECORD_NAMES)}


# record reading

def test_raw_round_trip(tmp_path):
    print("duty: a binary record reads back exactly")
    time = np.linspace(0, 1e-6, 11)
    vectors = synthetic(time)
    path = tmp_path / "duty.raw"
    path.write_bytes(raw_bytes(time, vectors))
    read_time, read = duty.read_raw(path)
    assert np.array_equal(read_time, time)
    for name in duty.RECORD_NAMES:
        assert np.array_equal(read[name], vectors[name])


def test_raw_short_record(tmp_path):
    print("duty: a record cut short fails")
    time = np.linspace(0, 1e-6, 11)
    data = raw_bytes(time, synthetic(time))
    path = tmp_path / "duty.raw"
    path.write_bytes(data[:-8])
    with pytest.raises(duty.RecordError, match="bytes of data"):
        duty.read_raw(path)


@pytest.mark.parametrize("change", ["points", "count", "garbled", "no_binary", "missing_vector", "time_order",
                                    "nan", "complex"])
def test_raw_garbled_record(tmp_path, change):
    print(f"duty: a garbled record fails ({change})")
    time = np.linspace(0, 1e-6, 11)
    vectors = synthetic(time)
    data = raw_bytes(time, vectors)
    if change == "points":
        data = raw_bytes(time, vectors, points=12)
    elif change == "count":
        data = raw_bytes(time, vectors, count=9)
    elif change == "garbled":
        data = data.replace(b"\t4\tio2\tcurrent", b"io2 ###")
    elif change == "no_binary":
        data = data.replace(b"Binary:\n", b"Values:\n")
    elif change == "missing_vector":
        vectors.pop("io7")
        data = raw_bytes(time, vectors)
    elif change == "time_order":
        data = raw_bytes(time[::-1], vectors)
    elif change == "nan":
        vectors["supply"][3] = math.nan
        data = raw_bytes(time, vectors)
    elif change == "complex":
        data = data.replace(b"Flags: real", b"Flags: complex")
    path = tmp_path / "duty.raw"
    path.write_bytes(data)
    with pytest.raises(duty.RecordError):
        duty.read_raw(path)


def test_raw_missing(tmp_path):
    print("duty: a missing record fails")
    with pytest.raises(duty.RecordError, match="no record"):
        duty.read_raw(tmp_path / "duty.raw")


def test_finals():
    print("duty: DC values are read from the echoed lines")
    log = "\n".join(f"dc_o{output} = {FINAL * (1 + output / 100):.6e}" for output in range(8))
    assert duty.read_finals(log) == pytest.approx([FINAL * (1 + output / 100) for output in range(8)])


@pytest.mark.parametrize("log", [
    "\n".join(f"dc_o{output} = 1e-05" for output in range(7)),
    "\n".join(f"dc_o{output} = {'nan' if output == 3 else '1e-05'}" for output in range(8)),
    "\n".join(f"dc_o{output} = {'-1e-05' if output == 5 else '1e-05'}" for output in range(8)),
    "\n".join(f"dc_o{output} = {'1e-0x5' if output == 0 else '1e-05'}" for output in range(8)),
])
def test_finals_garbled(log):
    print("duty: a missing, garbled or non-sinking DC value fails")
    with pytest.raises(duty.RecordError):
        duty.read_finals(log)


def test_card(tmp_path):
    print("duty: a fitted card is one .model line of parameters the model declares, for the corner's supply")
    known = duty.model_parameters((duty.ROOT / "model/grove_bias.va").read_text())
    assert {"i0", "tc1", "tau1", "w0", "iq", "qwake", "vnom", "vout0"} <= known
    conditions = duty.Conditions(vdd=4.5, temp=-40.0, vnom=5.0, vout=2.0)
    path = tmp_path / "model_params.spice"
    path.write_text("* card\n.model gbm grove_bias i0=4.8e-6 tc1=1.2e-4 kv=2e-3 vnom=5 vout0=2 tau1=3e-7\n")
    assert duty.read_card(path, known, conditions).startswith(".model gbm grove_bias")
    for text in ("", ".model gbm grove_bias\n", ".model other grove_bias i0=1 vnom=5 vout0=2\n",
                 ".model gbm grove_bias i0=1 vnom=5 vout0=2\n.model gbm grove_bias i0=2 vnom=5 vout0=2\n",
                 ".model gbm grove_bias i0=1 vnom=5 vout0=2 spare_gain=2\n"):
        path.write_text(text)
        with pytest.raises(duty.RecordError):
            duty.read_card(path, known, conditions)
    with pytest.raises(duty.RecordError, match="no fitted card"):
        duty.read_card(tmp_path / "absent.spice", known, conditions)


@pytest.mark.parametrize("text, message", [
    (".model gbm grove_bias i0=4.8e-6 vout0=2\n", "no vnom"),
    (".model gbm grove_bias i0=4.8e-6 vnom=5\n", "no vout0"),
    (".model gbm grove_bias i0=4.8e-6 vnom=3.3 vout0=1.5\n", "corner's is 5 V"),
])
def test_card_for_another_corner(tmp_path, text, message):
    print(f"duty: a card that leaves out or differs in the corner's supply or output voltage fails ({message})")
    known = duty.model_parameters((duty.ROOT / "model/grove_bias.va").read_text())
    path = tmp_path / "model_params.spice"
    path.write_text(text)
    with pytest.raises(duty.RecordError, match=message):
        duty.read_card(path, known, duty.Conditions(vdd=5.0, temp=27.0, vnom=5.0, vout=2.0))


def test_corner_conditions():
    print("duty: each corner's supply, temperature, trim supply and output voltage come from the limits")
    conditions = duty.corner_conditions()
    assert set(conditions) == set(duty.CORNERS)
    for corner in conditions.values():
        assert corner.vnom > 0 and corner.vout > 0 and corner.vdd > 0


def test_deck_sets_the_output_voltage():
    print("duty: the deck sets vout for the shared output loads")
    text = duty.deck(".model gbm grove_bias i0=4.8e-6", duty.schedule(2), 3.3, 27.0, 1.5)
    assert ".param vout=1.5" in text.splitlines()
    assert "benches/outputs.sp" in text


# per-cycle figures

def cycle_record(cycle, taus, supply_current=50e-6):
    time = np.linspace(0, cycle.end + 1e-6, 20001)
    outputs = []
    for tau in taus:
        wave = FINAL * (1 - np.exp(-np.clip(time - cycle.release, 0, None) / tau))
        wave[time > cycle.on_end + duty.EDGE] = 0.0
        outputs.append(wave)
    supply = np.where((time >= cycle.release) & (time <= cycle.on_end), supply_current, 0.0)
    return time, outputs, supply


def test_cycle_settling_and_charge():
    print("duty: one cycle's settling is its slowest output's 1% entry, its charge the supply's integral")
    cycle = duty.Cycle(start=1e-6, release=1.02e-6, on_end=7.02e-6, end=12e-6)
    taus = [TAU] * 8
    taus[5] = 1.2 * TAU
    time, outputs, supply = cycle_record(cycle, taus)
    result = duty.measure_cycle(time, outputs, supply, [FINAL] * 8, cycle)
    assert result.settle == pytest.approx(1.2 * TAU * math.log(100), rel=1e-3)
    assert result.output == 5
    assert result.charge == pytest.approx(50e-6 * 6e-6, rel=1e-3)


def test_cycle_not_settled():
    print("duty: a cycle whose PD rises before an output settles fails")
    cycle = duty.Cycle(start=1e-6, release=1.02e-6, on_end=4.02e-6, end=8e-6)
    taus = [TAU] * 8
    taus[2] = 2 * TAU
    time, outputs, supply = cycle_record(cycle, taus)
    result = duty.measure_cycle(time, outputs, supply, [FINAL] * 8, cycle)
    assert result.settle is None
    assert result.output == 2
    assert result.charge == pytest.approx(50e-6 * 3e-6, rel=1e-3)


def test_cycle_outside_record():
    print("duty: a cycle past the end of the record fails")
    cycle = duty.Cycle(start=1e-6, release=1.02e-6, on_end=7.02e-6, end=12e-6)
    time, outputs, supply = cycle_record(cycle, [TAU] * 8)
    late = duty.Cycle(start=11e-6, release=11.02e-6, on_end=17.02e-6, end=20e-6)
    with pytest.raises(duty.RecordError, match="outside the record"):
        duty.measure_cycle(time, outputs, supply, [FINAL] * 8, late)


def test_summary_counts_failures():
    print("duty: the summary counts failed cycles and cycles over the wake-up limit")
    cycles = duty.schedule(4)
    results = [duty.CycleResult(3e-6, 0, 1e-9), duty.CycleResult(None, 4, 2e-9),
               duty.CycleResult(5.5e-6, 7, 3e-9), duty.CycleResult(1e-6, 1, 2e-9)]
    figures = duty.summarize(cycles, results)
    assert figures["cycles"] == 4
    assert figures["worst_settle"] == pytest.approx(5.5e-6)
    assert figures["failed"] == [1]
    assert figures["over_limit"] == 1
    assert figures["charge_mean"] == pytest.approx(2e-9)
    assert figures["charge_max"] == pytest.approx(3e-9)


def test_schedule_fixed():
    print("duty: the PD schedule is fixed and every on and off time pair occurs")
    first, second = duty.schedule(), duty.schedule()
    assert first == second
    assert len(first) >= 1000
    pairs = {(round(c.on_end - c.release, 12), round(c.end - c.on_end - duty.EDGE, 12)) for c in first}
    assert len(pairs) == len(duty.ON_TIMES) * len(duty.OFF_TIMES)
    assert all(later.start == earlier.end for earlier, later in zip(first, first[1:]))
