"""Settling figures of a wake or ramp run"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from grove_bias.measure import (SettleError, injection_share_pct, overshoot_pct, rest_deviation_pct,  # noqa: E402
                                settling_time)

LEAK_LIMIT_PCT = 0.1
REST_WINDOW = 3e-6
THRESHOLD = np.log(5) / np.log(8)
COLUMNS = ("io0", "io1", "io2", "io3", "io4", "io5", "io6", "io7", "iinj", "icore", "ptat", "decision")


def report_parts(run, time, decision, ptat, t0):
    """Print when the start-up decides and when VP settles, from t0.

    The decision's lag is taken from the PTAT drop's last rise through VT ln 5 / VT ln 8
    of its final value, the comparator's nominal threshold, to the decision's last fall.
    """
    level = np.max(decision)
    high = decision > 0.5 * level
    first = int(np.argmax(time > t0))
    rises = np.nonzero(high[first:])[0]
    falls = np.nonzero(~high[first + 1:] & high[first:-1])[0] + first + 1
    if rises.size:
        print(f"t_inject_us = {(time[first + rises[0]] - t0) * 1e6:.6g}")
    if falls.size:
        fall = falls[-1]
        print(f"t_decide_us = {(time[fall] - t0) * 1e6:.6g}")
        threshold = THRESHOLD * ptat[-1]
        below = np.nonzero(ptat[:fall] < threshold)[0]
        if below.size and below[-1] + 1 < fall:
            crossing = below[-1] + 1
            print(f"decision_lag_ns = {(time[fall] - time[crossing]) * 1e9:.6g}")
        top = np.nonzero(decision[:fall] > 0.9 * level)[0]
        bottom = np.nonzero(decision[fall:] < 0.1 * level)[0]
        if top.size and bottom.size:
            print(f"decision_fall_ns = {(time[fall + bottom[0]] - time[top[-1]]) * 1e9:.6g}")
    vp_dc = np.loadtxt(run / "settle_vp_dc.txt", ndmin=2)[0, 1]
    vp = np.loadtxt(run / "settle_vp.txt", ndmin=2)
    if vp.shape[0] != time.size:
        sys.exit(f"settle: VP record holds {vp.shape[0]} points, not {time.size}")
    try:
        t_vp = settling_time(time, vp[:, 1], vp_dc, band=0.05 / abs(vp_dc), t0=t0)
        print(f"t_vp_us = {t_vp * 1e6:.6g}")
    except SettleError as error:
        print(f"settle: VP not within 50 mV by the end of the record: {error}")


def main():
    t0 = float(sys.argv[1])
    run = Path(os.environ["SIGNOFF_DIR"])
    dc = np.loadtxt(run / "settle_dc.txt", ndmin=2)[0, 1::2]
    tran = np.loadtxt(run / "settle_tran.txt", ndmin=2)
    if dc.size != 9 or tran.shape[1] != 2 * len(COLUMNS):
        sys.exit(f"settle: unexpected record shapes {dc.shape} and {tran.shape}")
    time = tran[:, 0]
    waves = dict(zip(COLUMNS, tran[:, 1::2].T))
    outputs = tran[:, 1::2][:, :8]
    record_us = (time[-1] - t0) * 1e6
    if np.any(dc[:8] <= 0) or dc[8] <= 0:
        print("settle: the DC operating point gives no output or core current, so nothing can settle")
        print(f"t_settle_us = {record_us:.6g}")
        return

    # read the start-up's injection bound against the core current at the end
    # A core that never started has no current to hold the injection against,
    # so the run counts as held rather than stopping here.
    try:
        leak_pct = injection_share_pct(time, waves["iinj"], waves["icore"])
        print(f"startup_leak_pct = {leak_pct:.6g}")
    except ValueError as error:
        print(f"settle: no injection share: {error}")
        leak_pct = float("inf")
    held = leak_pct > LEAK_LIMIT_PCT
    if held:
        print(f"settle: start-up still injects {leak_pct:.3g}% of the core current at the end, over {LEAK_LIMIT_PCT}%")

    # report the core's overshoot and the PTAT drop's low point after the last release
    after = time > t0
    core_overshoot = 100 * (np.max(waves["icore"][after]) / dc[8] - 1)
    print(f"core_overshoot_pct = {core_overshoot:.6g}")
    print(f"output_overshoot_pct = {overshoot_pct(time, outputs, dc[:8], t0):.6g}")
    on = waves["decision"] > 0.5 * np.max(waves["decision"])
    released = np.nonzero(on & after)[0]
    if released.size and released[-1] + 1 < time.size:
        ptat_min = float(np.min(waves["ptat"][released[-1] + 1:]))
        print(f"ptat_min_after_release_mv = {1e3 * ptat_min:.6g}")

    # part times: the start-up's decision and VP within 50 mV of its DC point
    report_parts(run, time, waves["decision"], waves["ptat"], t0)

    # last entry into 1% of each output's DC point
    times = []
    for output in range(8):
        try:
            times.append(settling_time(time, outputs[:, output], dc[output], band=0.01, t0=t0))
        except SettleError as error:
            print(f"settle: output {output} not settled by the end of the record: {error}")
            times.append(record_us * 1e-6)
    worst_us = max(times) * 1e6
    if held:
        worst_us = record_us
    final_dev = 100 * np.max(np.abs(outputs[-1] - dc[:8]) / dc[:8])
    print(f"final_dev_pct = {final_dev:.6g}")

    # check that the run has come to rest: every output near its DC point over the last 3 us
    print(f"rest_dev_pct = {rest_deviation_pct(time, outputs, dc[:8], REST_WINDOW):.6g}")
    print(f"t_settle_us = {worst_us:.6g}")


if __name__ == "__main__":
    main()
