"""Loop figures from the four AC runs of the loop bench"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from grove_bias.measure import (dc_gain, gain_margin_db, phase_margin_deg,  # noqa: E402
                                tian_return_ratio, unity_gain_hz)


def read_run(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 8:
        sys.exit(f"loop: {path.name} has {data.shape[1]} columns, expected 8")
    freqs = data[:, 0]
    voltage = data[:, 1] + 1j * data[:, 3]
    current = data[:, 5] + 1j * data[:, 7]
    return freqs, (voltage, current)


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    freqs, neg_v = read_run(run / "loop_nv.txt")
    _, neg_i = read_run(run / "loop_ni.txt")
    _, pos_v = read_run(run / "loop_pv.txt")
    _, pos_i = read_run(run / "loop_pi.txt")

    # negative loop
    negative = tian_return_ratio(neg_v, neg_i)
    print(f"neg_dc_gain = {dc_gain(negative):.6g}")
    print(f"pm_deg = {phase_margin_deg(freqs, negative):.6g}")
    print(f"gm_db = {gain_margin_db(freqs, negative):.6g}")
    print(f"unity_khz = {unity_gain_hz(freqs, negative) / 1e3:.6g}")

    # positive loop, printed with regeneration positive
    positive = tian_return_ratio(pos_v, pos_i)
    print(f"net_dc_gain = {-dc_gain(positive):.6g}")


if __name__ == "__main__":
    main()
