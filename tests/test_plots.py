"""Record reading of the datasheet plots."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "doc/plots.py"
spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def test_codes(tmp_path):
    print("plots: output 0 at every code is read from the trim log")
    path = tmp_path / "codes.out"
    path.write_text("\n".join(["Circuit: * command bench deck"] +
                              [f"c{code}_o0 = {7.5e-6 + code * 8e-8:.6E}\nc{code}_o1 = 1E-05" for code in range(64)]))
    currents = plots.read_codes(path)
    assert currents.size == 64
    assert currents[63] == pytest.approx(7.5e-6 + 63 * 8e-8)


@pytest.mark.parametrize("text", ["", "c0_o0 = 1E-05", "\n".join(f"c{code}_o0 = {'x' if code == 9 else '1E-05'}"
                                                                    for code in range(64))])
def test_codes_short_or_garbled(tmp_path, text):
    print("plots: a trim log with a code missing or garbled fails")
    path = tmp_path / "codes.out"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_codes(path)


def test_sweep(tmp_path):
    print("plots: the sweep is read at one supply, in temperature order")
    path = tmp_path / "rtc_sweep.out"
    lines = []
    for temp in (125, -40, 27):
        for vdd in (4.5, 5.0, 5.5):
            lines.append(f"t{temp + 40}v{round(vdd * 1000)}_o0 = {1e-5 + temp * 1e-9 + vdd * 1e-8:.6E}")
    path.write_text("\n".join(lines))
    temps, currents = plots.read_sweep(path, 5.5)
    assert list(temps) == [-40, 27, 125]
    assert currents[0] == pytest.approx(1e-5 - 40e-9 + 5.5e-8)
    with pytest.raises(plots.PlotError):
        plots.read_sweep(path, 3.3)


def test_settle(tmp_path):
    print("plots: output 0 of a settling run is found from the deck's wrdata line")
    (tmp_path / "run.sp").write_text("* wake bench\n.control\nwrdata settle_tran.txt iinj io0 io1\n.endc\n")
    time = np.linspace(0, 1e-6, 5)
    table = np.column_stack([time, time * 2, time, time * 3, time, time * 4])
    np.savetxt(tmp_path / "settle_tran.txt", table)
    read_time, current = plots.read_settle(tmp_path)
    assert np.allclose(read_time, time)
    assert np.allclose(current, time * 3)

    # fewer columns than the deck writes
    np.savetxt(tmp_path / "settle_tran.txt", table[:, :4])
    with pytest.raises(plots.PlotError):
        plots.read_settle(tmp_path)


def test_settle_start():
    print("plots: each settling bench's start time comes from its post script")
    assert plots.settle_start("wake") == pytest.approx(1.02e-6)
    assert plots.settle_start("ramp_slow") == pytest.approx(100e-6)
    with pytest.raises(plots.PlotError):
        plots.settle_start("iq")


def test_missing_folder(tmp_path):
    print("plots: a missing run folder or values file fails")
    with pytest.raises(plots.PlotError):
        plots.run_folder(tmp_path, "trim", "tt")
    with pytest.raises(plots.PlotError):
        plots.read_values(tmp_path)
