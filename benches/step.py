"""Supply-step figures of a step run"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from grove_bias.measure import SettleError, firings, peak_deviation_pct, settling_time  # noqa: E402

# edges of the step deck: start, which plateau it goes to, and its sign
EDGES = ((10e-6, "up"), (15e-6, "base"), (20e-6, "down"), (25e-6, "base"))
SETTLED = 8e-6
STEP_V = 0.3
COLUMNS = ("io0", "io1", "io2", "io3", "io4", "io5", "io6", "io7", "supply", "decision")


def read_dc(run, index):
    values = np.loadtxt(run / f"step_dc_{index}.txt", ndmin=2)[0, 1::2]
    if values.size != 9:
        sys.exit(f"step: step_dc_{index}.txt holds {values.size} values, not 9")
    if np.any(values[:8] <= 0):
        sys.exit(f"step: the DC point at {values[8]:.3g} V gives no output current")
    return values[:8], values[8]


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    points = dict(zip(("base", "up", "down"), (read_dc(run, index) for index in range(3))))
    tran = np.loadtxt(run / "step_tran.txt", ndmin=2)
    if tran.shape[1] != 2 * len(COLUMNS):
        sys.exit(f"step: unexpected record shape {tran.shape}")
    time = tran[:, 0]
    waves = dict(zip(COLUMNS, tran[:, 1::2].T))
    outputs = tran[:, 1::2][:, :8]

    # check that the part has settled after its wake-up, before the first edge
    first = EDGES[0][0]
    start_dev = peak_deviation_pct(time, outputs, points["base"][0], SETTLED, first)
    print(f"start_dev_pct = {start_dev:.6g}")

    # keep the edges that the corner's range allows, read from the supply itself
    base = points["base"][1]
    active = []
    for number, (edge, plateau) in enumerate(EDGES):
        stop = EDGES[number + 1][0] if number + 1 < len(EDGES) else time[-1]
        target_supply = points[plateau][1]
        reached = np.interp(edge + 0.5e-6, time, waves["supply"])
        if abs(reached - target_supply) > 0.01:
            sys.exit(f"step: supply reads {reached:.4g} V after the edge at {edge * 1e6:g} us, "
                     f"expected {target_supply:.4g} V")
        before = np.interp(edge - 0.1e-6, time, waves["supply"])
        moved = reached - before
        if abs(moved) < 0.01:
            continue
        if abs(abs(moved) - STEP_V) > 0.01:
            sys.exit(f"step: the edge at {edge * 1e6:g} us moves the supply {moved:.4g} V, not {STEP_V} V")
        active.append((edge, stop, plateau, moved))
    if not active:
        sys.exit(f"step: no step fits the range at {base:.3g} V")

    # peak and settling after each edge, against the DC point of the plateau it goes to
    peaks, settles = [], []
    for edge, stop, plateau, moved in active:
        finals = points[plateau][0]
        peak = peak_deviation_pct(time, outputs, finals, edge, stop)
        window = (time >= edge) & (time <= stop)
        worst = 0.0
        for output in range(8):
            try:
                worst = max(worst, settling_time(time[window], outputs[window, output], finals[output],
                                                 band=0.01, t0=edge))
            except SettleError as error:
                print(f"step: output {output} not back within 1% before the next edge: {error}")
                worst = stop - edge
        print(f"step: {moved:+.2f} V at {edge * 1e6:g} us, peak {peak:.4g}%, back within 1% in "
              f"{worst * 1e6:.4g} us")
        peaks.append(peak)
        settles.append(worst)

    settle_us = max(settles) * 1e6
    if start_dev > 1:
        print("step: the part is not settled before the first edge, so no step can be judged")
        settle_us = time[-1] * 1e6
    print(f"peak_pct = {max(peaks):.6g}")
    print(f"settle_us = {settle_us:.6g}")
    settled = time >= SETTLED
    print(f"firings = {firings(time[settled], waves['decision'][settled], 0.5 * np.min(waves['supply']))}")


if __name__ == "__main__":
    main()
