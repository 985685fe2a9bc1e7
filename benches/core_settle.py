"""Settling figures of the core wake run"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from grove_bias.measure import SettleError, injection_share_pct, settling_time  # noqa: E402

LEAK_LIMIT_PCT = 0.1
COLUMNS = ("icore", "iinj", "ptat", "decision")


def main():
    t0 = float(sys.argv[1])
    run = Path(os.environ["SIGNOFF_DIR"])
    dc = np.loadtxt(run / "core_dc.txt", ndmin=2)[0, 1::2]
    tran = np.loadtxt(run / "core_tran.txt", ndmin=2)
    if dc.size != 2 or tran.shape[1] != 2 * len(COLUMNS):
        sys.exit(f"core_settle: unexpected record shapes {dc.shape} and {tran.shape}")
    time = tran[:, 0]
    waves = dict(zip(COLUMNS, tran[:, 1::2].T))
    record_us = (time[-1] - t0) * 1e6
    print(f"icore_dc_ua = {dc[0] * 1e6:.6g}")
    print(f"ptat_dc_mv = {dc[1] * 1e3:.6g}")
    if dc[0] <= 0:
        print("core_settle: the DC operating point gives no branch current, so nothing can settle")
        print(f"t_settle_us = {record_us:.6g}")
        return

    # check the start-up has let go
    # A core that never started has no current to hold the injection against,
    # so the run counts as held rather than stopping here.
    try:
        leak_pct = injection_share_pct(time, waves["iinj"], waves["icore"])
        print(f"startup_leak_pct = {leak_pct:.6g}")
    except ValueError as error:
        print(f"core_settle: no injection share: {error}")
        leak_pct = float("inf")
    held = leak_pct > LEAK_LIMIT_PCT
    if held:
        print(f"core_settle: start-up still injects {leak_pct:.3g}% of the core current at the end, over {LEAK_LIMIT_PCT}%")

    # last entry into 1% of the DC branch current
    try:
        settle_us = settling_time(time, waves["icore"], dc[0], band=0.01, t0=t0) * 1e6
    except SettleError as error:
        print(f"core_settle: branch current not settled by the end of the record: {error}")
        settle_us = record_us
    if held:
        settle_us = record_us
    overshoot_pct = 100 * (np.max(waves["icore"][time > t0]) / dc[0] - 1)
    final_dev = 100 * abs(waves["icore"][-1] - dc[0]) / dc[0]
    print(f"core_overshoot_pct = {overshoot_pct:.6g}")
    print(f"final_dev_pct = {final_dev:.6g}")
    print(f"t_settle_us = {settle_us:.6g}")


if __name__ == "__main__":
    main()
