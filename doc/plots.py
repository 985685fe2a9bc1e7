"""Datasheet plots"""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff/grove_bias.toml"
LIMITS = ROOT / "signoff/grove_bias.limits.toml"
DEFAULT_RUN = ROOT / "build/signoff/grove_bias"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SETTLE_BENCHES = (("wake", "PD release"), ("ramp_fast", "1 us supply ramp"), ("ramp_slow", "100 us supply ramp"))
TARGET = 10e-6
ACCURACY_PCT = 6
WAKE_LIMIT_US = 5
CODES = 64
SIZE = (6, 4)
DPI = 100

SWEEP_TAG = re.compile(r"^t(\d+)v(\d+)_o0 = (\S+)$")
CODE_TAG = re.compile(r"^c(\d+)_o0 = (\S+)$")
PRINTED = re.compile(r"^(\w+) = (\S+)$")


class PlotError(Exception):
    """A folder, file or value that a plot needs is missing or unreadable."""


# run folder

def run_folder(root, bench, corner):
    folder = root / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}")
    return folder


def read_file(path):
    if not path.is_file():
        raise PlotError(f"missing {path}")
    return path.read_text(errors="replace")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: {text!r} is not a number") from None
    if not np.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not finite")
    return value


def read_values(root):
    """Rows of spec/values.csv as (row, where) -> (value, netlist)."""
    path = root / "spec/values.csv"
    rows = {}
    for entry in csv.DictReader(read_file(path).splitlines()):
        try:
            rows[(entry["row"], entry["where"])] = (entry["value"], entry["netlist"])
        except KeyError as missing:
            raise PlotError(f"{path} has no column {missing}") from None
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows


def netlists(rows, row):
    """Netlist kind of one row at every corner, as values.csv names it."""
    kinds = set()
    for corner in CORNERS:
        if (row, corner) not in rows:
            raise PlotError(f"spec/values.csv has no row {row} at {corner}")
        kinds.add(rows[(row, corner)][1])
    return ", ".join(sorted(kinds))


def corner_supply():
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    return {corner: float(corners[corner]["vdd"]) for corner in CORNERS}


def settle_start(bench):
    """Start of the settling count of a bench, the argument its post script is given."""
    for entry in tomllib.loads(CONFIG.read_text())["bench"]:
        if entry["name"] == bench:
            words = entry.get("post", "").split()
            if len(words) == 3 and words[1] == "benches/settle.py":
                return number(words[2], f"post of {bench}")
    raise PlotError(f"{CONFIG.name} gives {bench} no settle.py start time")


# records

def read_sweep(path, vdd):
    """Output 0 against temperature at one supply, from an accuracy sweep's log."""
    points = {}
    for line in read_file(path).splitlines():
        match = SWEEP_TAG.match(line.strip())
        if match and int(match.group(2)) == round(vdd * 1000):
            points[int(match.group(1)) - 40] = number(match.group(3), path.name)
    if len(points) < 2:
        raise PlotError(f"{path} holds {len(points)} temperatures at {vdd} V")
    temps = sorted(points)
    return np.array(temps, dtype=float), np.array([points[temp] for temp in temps])


def read_printed(path, name):
    for line in read_file(path).splitlines():
        match = PRINTED.match(line.strip())
        if match and match.group(1) == name:
            return number(match.group(2), f"{path.name} {name}")
    raise PlotError(f"{path} prints no {name}")


def read_codes(path):
    """Output 0 at codes 0 to 63, from the trim bench's log."""
    values = {}
    for line in read_file(path).splitlines():
        match = CODE_TAG.match(line.strip())
        if match:
            values[int(match.group(1))] = number(match.group(2), path.name)
    missing = [code for code in range(CODES) if code not in values]
    if missing:
        raise PlotError(f"{path} lacks codes {missing[:8]}{' ...' if len(missing) > 8 else ''}")
    return np.array([values[code] for code in range(CODES)])


def read_settle(folder):
    """Time and output 0 of a settling run, the column found from the deck's wrdata line."""
    deck = read_file(folder / "run.sp")
    columns = None
    for line in deck.splitlines():
        words = line.split()
        if words[:2] == ["wrdata", "settle_tran.txt"]:
            columns = words[2:]
    if not columns or "io0" not in columns:
        raise PlotError(f"{folder / 'run.sp'} writes no io0 to settle_tran.txt")
    path = folder / "settle_tran.txt"
    read_file(path)
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if table.shape[1] != 2 * len(columns) or table.shape[0] < 2:
        raise PlotError(f"{path} has shape {table.shape}, the deck writes {len(columns)} vectors")
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path} holds a NaN or infinite value")
    index = columns.index("io0")
    return table[:, 2 * index], table[:, 2 * index + 1]


# figures

def plot_temperature(plt, root, supply, out):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.axhspan(TARGET * (1 - ACCURACY_PCT / 100) * 1e6, TARGET * (1 + ACCURACY_PCT / 100) * 1e6,
                 color="0.92", zorder=0)
    lines = {"rtc": [], "plain": []}
    for corner in CORNERS:
        folder = run_folder(root, "accuracy", corner)
        log = folder / "command.log"
        code_rtc, code_plain = (int(read_printed(log, name)) for name in ("code_rtc", "code"))
        for view, style, code in (("rtc", "-", code_rtc), ("plain", "--", code_plain)):
            temps, currents = read_sweep(folder / f"{view}_sweep.out", supply[corner])
            label = f"{corner}, {supply[corner]:.1f} V, {'restored TC' if view == 'rtc' else 'plain'}, code {code}"
            lines[view] += axes.plot(temps, currents * 1e6, style, color=COLOURS[corner], marker=".", label=label)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Output 0 (uA)")
    axes.grid(True, alpha=0.3)

    # list the restored-TC view in the first legend column, the plain view in the second
    handles = lines["rtc"] + lines["plain"]
    axes.legend(handles, [line.get_label() for line in handles], fontsize=7, ncol=2, loc="lower left")
    save(figure, out)


def plot_settling(plt, root, supply, out):
    figure, panels = plt.subplots(len(SETTLE_BENCHES), 1, figsize=SIZE, dpi=DPI, sharex=True)
    for axes, (bench, name) in zip(panels, SETTLE_BENCHES):
        start = settle_start(bench)
        for corner in CORNERS:
            time, current = read_settle(run_folder(root, bench, corner))
            axes.plot((time - start) * 1e6, current * 1e6, color=COLOURS[corner], lw=1,
                      label=f"{corner}, {supply[corner]:.1f} V")
        axes.axvline(WAKE_LIMIT_US, color="0.5", lw=0.8, ls=":")
        axes.text(0.01, 0.9, name, transform=axes.transAxes, fontsize=8, va="top")
        axes.set_ylabel("Output 0 (uA)", fontsize=8)
        # Clip the ramps' first step, where each 5 pF load charges to 2 V through 100 ohm (about 20 mA).
        axes.set_ylim(-1, 16)
        axes.tick_params(labelsize=8)
        axes.grid(True, alpha=0.3)
    panels[0].legend(fontsize=7, loc="lower right")
    panels[-1].set_xlim(-1, 15)
    panels[-1].set_xlabel("Time after PD release or the end of the ramp (us)")
    save(figure, out)


def plot_trim(plt, root, supply, out):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    codes = np.arange(CODES)
    for corner in CORNERS:
        currents = read_codes(run_folder(root, "trim", corner) / "codes.out")
        axes.plot(codes, currents * 1e6, color=COLOURS[corner], marker=".", ms=3, lw=1, label=corner)
    axes.axhline(TARGET * 1e6, color="0.5", lw=0.8, ls=":")
    axes.set_xlim(0, CODES - 1)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Output 0 at 27 C, 5.0 V (uA)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out)


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=DPI, metadata={"Software": None})
    print(f"plots: wrote {out}")


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("run", nargs="?", type=Path, default=DEFAULT_RUN,
                        help="output folder of signoff run or signoff sim --out (default build/signoff/grove_bias)")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        if not args.run.is_dir():
            raise PlotError(f"no run folder {args.run}")
        rows = read_values(args.run)
        supply = corner_supply()
        print(f"plots: reading {args.run}")
        for row in ("iout_trimmed_rtc", "wakeup", "ramp_fast", "ramp_slow", "trim_span"):
            print(f"plots: {row} from the {netlists(rows, row)} netlist")
        plot_temperature(plt, args.run, supply, args.doc / "iout_temp.png")
        plot_settling(plt, args.run, supply, args.doc / "wake.png")
        plot_trim(plt, args.run, supply, args.doc / "trim.png")
    except PlotError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
