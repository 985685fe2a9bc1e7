"""PD duty cycling on the model"""
import argparse
import datetime
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from grove_bias.measure import SettleError, settling_time  # noqa: E402

CONFIG = ROOT / "signoff/grove_bias.toml"
LIMITS = ROOT / "signoff/grove_bias.limits.toml"
BUILD = ROOT / "build/duty"
CORNERS = ("tt", "ss_cold", "ff_hot")
FITS = "build/duty/fit_{corner}/spec/model/{corner}"

# PD schedule, on times and off times each taken in turn
CYCLES = 1000
START_DELAY = 10e-6
EDGE = 20e-9
ON_TIMES = (6e-6, 30e-6)
OFF_TIMES = (2e-6, 5e-6, 10e-6, 20e-6, 40e-6)
WAKE_LIMIT = 5e-6
BAND = 0.01
OUTPUTS = 8

# Cap the step so that each settling tail holds enough samples to interpolate its band entry.
MAX_STEP = 20e-9

CARD = re.compile(r"^\.model\s+gbm\s+grove_bias(\s+\w+\s*=\s*\S+)+\s*$", re.IGNORECASE)
PARAMETER = re.compile(r"^\s*parameter\s+(?:real|integer)\s+(\w+)", re.MULTILINE)
VALUE = re.compile(r"^(\w+) = (\S+)$")
RECORD_NAMES = ["supply"] + [f"io{output}" for output in range(OUTPUTS)]


class RecordError(Exception):
    """A simulation record is missing, short or garbled."""


@dataclass(frozen=True)
class Cycle:
    start: float
    release: float
    on_end: float
    end: float


@dataclass(frozen=True)
class Conditions:
    vdd: float
    temp: float
    vnom: float
    vout: float


@dataclass(frozen=True)
class CycleResult:
    settle: float | None
    output: int | None
    charge: float


def schedule(count=None):
    """Cycles of the PD drive, each from the start of its falling edge to the next one's."""
    cycles = []
    start = START_DELAY
    for index in range(CYCLES if count is None else count):
        release = start + EDGE
        on_end = release + ON_TIMES[index % len(ON_TIMES)]
        end = on_end + EDGE + OFF_TIMES[index % len(OFF_TIMES)]
        cycles.append(Cycle(start, release, on_end, end))
        start = end
    return cycles


def pd_source(cycles, vdd):
    """PWL of the PD drive: high through the start delay, then each cycle's release and return."""
    high, low = 0.8 * vdd, 0.2 * vdd
    points = [(0.0, high)]
    for cycle in cycles:
        points += [(cycle.start, high), (cycle.release, low), (cycle.on_end, low), (cycle.on_end + EDGE, high)]
    lines = [f"vpd pds 0 dc {low:.6g} pwl("]
    for first in range(0, len(points), 4):
        lines.append("+ " + " ".join(f"{time:.9e} {level:.6g}" for time, level in points[first:first + 4]))
    lines.append("+ )")
    return "\n".join(lines)


def deck(card, cycles, vdd, temp, vout):
    """Transient deck of the model under the PD schedule, with the DC solve ahead of it."""
    pins = " ".join(f"o{output}" for output in range(OUTPUTS))
    saves = " ".join(f"i(vo{output})" for output in range(OUTPUTS))
    control = ["set filetype=binary", f"save i(vdd) {saves}", "op"]
    for output in range(OUTPUTS):
        control += [f"let dc{output} = -i(vo{output})", f'echo "dc_o{output} = $&dc{output}"']
    control += [f"tran {EDGE:.3g} {cycles[-1].end:.9e} 0 {MAX_STEP:.3g}", "let supply = -i(vdd)"]
    control += [f"let io{output} = -i(vo{output})" for output in range(OUTPUTS)]
    control += [f"settype notype {' '.join(RECORD_NAMES)}", f"write duty.raw {' '.join(RECORD_NAMES)}",
                'echo "duty_done = 1"']
    return "\n".join([
        "* duty cycling of the grove_bias model",
        f".param vdd={vdd}",
        f".param vout={vout}",
        f".temp {temp}",
        card,
        f"vdd vdd 0 {vdd}",
        pd_source(cycles, vdd),
        "rpd pds pd_pin 10k",
        f".include {ROOT / 'benches/code32.sp'}",
        f"ndut vdd 0 pd_pin tr0 tr1 tr2 tr3 tr4 tr5 {pins} gbm",
        f".include {ROOT / 'benches/outputs.sp'}",
        ".control",
        "\n".join(control),
        ".endc",
        ".end",
        "",
    ])


# records

def model_parameters(source):
    """Parameter names declared in the Verilog-A source."""
    return set(PARAMETER.findall(source))


def read_card(path, known, conditions):
    """The one .model line of a fitted card, every parameter of it declared in the model.

    The card must carry the trim supply and output voltage of the corner it is run at.
    """
    if not path.is_file():
        raise RecordError(f"no fitted card at {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]
    if len(lines) != 1 or not CARD.match(lines[0]):
        raise RecordError(f"{path} is not one '.model gbm grove_bias name=value ...' line")

    # refuse names the model lacks, which ngspice would ignore with a warning
    names = re.findall(r"(\w+)\s*=", lines[0])
    unknown = [name for name in names if name not in known]
    if unknown:
        raise RecordError(f"{path} sets {', '.join(unknown)}, which model/grove_bias.va does not declare")

    # refuse a card fitted for another supply or output voltage, or one that leaves them to the model's defaults
    values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", lines[0]))
    for name, wanted in (("vnom", conditions.vnom), ("vout0", conditions.vout)):
        try:
            given = float(values[name])
        except KeyError:
            raise RecordError(f"{path} sets no {name}; the corner needs {wanted:g} V") from None
        except ValueError:
            raise RecordError(f"{path} sets {name}={values[name]}, not a number") from None
        if not math.isclose(given, wanted, rel_tol=1e-9):
            raise RecordError(f"{path} sets {name}={given:g} V, but the corner's is {wanted:g} V")
    return lines[0]


def read_raw(path, names=RECORD_NAMES):
    """Vectors of an ngspice binary raw file: time first, then each name asked for."""
    if not path.is_file():
        raise RecordError(f"no record at {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RecordError(f"{path} has no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    variables = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise RecordError(f"{path}: unreadable variable line {line!r}")
            variables.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        in_variables = key.strip() == "Variables"
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RecordError(f"{path}: header gives no variable or point count") from None
    if "complex" in fields.get("Flags", "").lower():
        raise RecordError(f"{path} holds complex data, not a transient")
    if len(variables) != count or points < 2:
        raise RecordError(f"{path}: header lists {len(variables)} of {count} variables and {points} points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise RecordError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if variables[0] != "time":
        raise RecordError(f"{path}: first variable is {variables[0]}, not time")
    missing = [name for name in names if name not in variables]
    if missing:
        raise RecordError(f"{path} lacks {', '.join(missing)}")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path} holds a NaN or infinite value")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time is not strictly increasing")
    return time, {name: table[:, variables.index(name)] for name in names}


def read_finals(log):
    """Output currents of the DC solve, from the echoed lines of the log."""
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line.strip())
        if match:
            values[match.group(1)] = match.group(2)
    finals = []
    for output in range(OUTPUTS):
        try:
            value = float(values[f"dc_o{output}"])
        except (KeyError, ValueError):
            raise RecordError(f"DC solve printed no number for output {output}") from None
        if not np.isfinite(value) or value <= 0:
            raise RecordError(f"DC solve gives output {output} {value:.4g} A, not a sinking current")
        finals.append(value)
    return np.array(finals)


# per-cycle figures

def window(time, wave, start, end):
    """Record between start and end, with both ends interpolated onto it."""
    if not time[0] <= start < end <= time[-1]:
        raise RecordError(f"window {start:.9g} to {end:.9g} s lies outside the record")
    first = int(np.searchsorted(time, start, side="right"))
    last = int(np.searchsorted(time, end, side="left"))
    around = slice(max(first - 1, 0), last + 1)
    edges = np.interp([start, end], time[around], wave[around])
    times = np.concatenate(([start], time[first:last], [end]))
    values = np.concatenate(([edges[0]], wave[first:last], [edges[1]]))
    return times, values


def measure_cycle(time, outputs, supply, finals, cycle):
    """Worst settling of one cycle and the charge drawn over it.

    settle is None when some output is still outside its band where PD rises again, and
    output then names the first such output.
    """
    worst, worst_output = 0.0, None
    for output, final in enumerate(finals):
        times, wave = window(time, outputs[output], cycle.release, cycle.on_end)
        if times.size < 4:
            raise RecordError(f"cycle at {cycle.start:.9g} s has {times.size} samples on output {output}")
        try:
            settle = settling_time(times, wave, final, band=BAND, t0=cycle.release)
        except SettleError:
            return CycleResult(None, output, _charge(time, supply, cycle))
        if worst_output is None or settle > worst:
            worst, worst_output = settle, output
    return CycleResult(worst, worst_output, _charge(time, supply, cycle))


def _charge(time, supply, cycle):
    times, current = window(time, supply, cycle.start, cycle.end)
    return float(np.sum(np.diff(times) * (current[1:] + current[:-1]) / 2))


def summarize(cycles, results):
    """Figures of one corner's cycles."""
    settled = [result.settle for result in results if result.settle is not None]
    failed = [index for index, result in enumerate(results) if result.settle is None]
    charges = np.array([result.charge for result in results])
    return {
        "cycles": len(results),
        "worst_settle": max(settled) if settled else None,
        "failed": failed,
        "over_limit": sum(1 for value in settled if value > WAKE_LIMIT),
        "charge_mean": float(charges.mean()),
        "charge_max": float(charges.max()),
        "on_times": [cycles[index].on_end - cycles[index].release for index in failed],
    }


# running

def show(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def corner_conditions():
    """Supply, temperature, trim supply and output voltage of each corner, from the specification's corners."""
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise RecordError(f"{LIMITS.name} lacks the corners {', '.join(missing)}")
    conditions = {}
    for name in CORNERS:
        params = corners[name].get("params", {})
        lacking = [key for key in ("vnom", "vout") if key not in params]
        if lacking:
            raise RecordError(f"{LIMITS.name}: corner {name} has no param {', '.join(lacking)}")
        conditions[name] = Conditions(float(corners[name]["vdd"]), float(corners[name]["temp"]),
                                      float(params["vnom"]), float(params["vout"]))
    return conditions


def fit(corner):
    """Run the model bench at one corner into build/duty and return its run folder."""
    out = BUILD / f"fit_{corner}"
    print(f"duty: fitting the model at {corner} into {show(out)}", flush=True)
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "model", "--corner", corner, "--out",
               str(out.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        raise RecordError(f"model bench failed at {corner} (exit {result.returncode})")
    return ROOT / FITS.format(corner=corner)


def compile_model():
    BUILD.mkdir(parents=True, exist_ok=True)
    osdi = BUILD / "grove_bias.osdi"
    print(f"duty: compiling model/grove_bias.va into {show(osdi)}", flush=True)
    result = subprocess.run(["openvaf", str(ROOT / "model/grove_bias.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise RecordError(f"openvaf failed:\n{result.stdout}{result.stderr}")
    return osdi


def simulate(corner, card, osdi, cycles, conditions):
    """One transient of every cycle at one corner; returns its record and DC values."""
    folder = BUILD / corner
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / "duty.raw"
    raw.unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
    vdd, temp = conditions.vdd, conditions.temp
    (folder / "duty.sp").write_text(deck(card, cycles, vdd, temp, conditions.vout))
    print(f"duty: {corner}, {len(cycles)} cycles over {cycles[-1].end * 1e3:.2f} ms at {vdd} V, {temp} C",
          flush=True)
    result = subprocess.run(["ngspice", "-b", "duty.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "duty.out").write_text(log)
    failed = re.search(r"\berror\b|model issue|unrecognized", log, re.IGNORECASE)
    if result.returncode != 0 or failed or "duty_done = 1" not in log:
        raise RecordError(f"ngspice failed at {corner}, see {show(folder / 'duty.out')}")
    finals = read_finals(log)
    time, vectors = read_raw(raw)
    if time[-1] < cycles[-1].end * (1 - 1e-9):
        raise RecordError(f"{raw} ends at {time[-1]:.6g} s, before the last cycle")
    return time, vectors, finals


def run_corner(corner, card_path, osdi, conditions):
    card = read_card(card_path, model_parameters((ROOT / "model/grove_bias.va").read_text()), conditions)
    cycles = schedule()
    time, vectors, finals = simulate(corner, card, osdi, cycles, conditions)
    outputs = [vectors[f"io{output}"] for output in range(OUTPUTS)]
    results = [measure_cycle(time, outputs, vectors["supply"], finals, cycle) for cycle in cycles]
    return summarize(cycles, results)


def report(figures, cards, date):
    """The table of every corner, as written to duty.md and stdout."""
    lines = [
        "# PD duty cycling on the model",
        "",
        f"Run {date} by `make duty` on the Verilog-A model (model/grove_bias.va) with the model cards below. "
        f"Each corner is one transient of {CYCLES} PD cycles, on times {' and '.join(f'{t * 1e6:g}' for t in ON_TIMES)} us "
        f"in turn, off times {', '.join(f'{t * 1e6:g}' for t in OFF_TIMES)} us in turn. Settling is the last entry of "
        f"every output into 1% of its DC value after PD release; a cycle fails when PD rises before that.",
        "",
        "| Corner | Cycles | Worst settling (us) | Failed cycles | Over 5 us | Mean charge (nC) | Max charge (nC) | Run date |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, figure in figures.items():
        worst = "none settled" if figure["worst_settle"] is None else f"{figure['worst_settle'] * 1e6:.3f}"
        lines.append(f"| {corner} | {figure['cycles']} | {worst} | {len(figure['failed'])} | {figure['over_limit']} | "
                     f"{figure['charge_mean'] * 1e9:.4f} | {figure['charge_max'] * 1e9:.4f} | {date} |")
    lines += ["", "| Corner | Card |", "|---|---|"]
    lines += [f"| {corner} | {card} |" for corner, card in cards.items()]
    for corner, figure in figures.items():
        if figure["failed"]:
            shown = ", ".join(f"{index} ({on * 1e6:g} us on)"
                              for index, on in zip(figure["failed"][:20], figure["on_times"][:20]))
            more = f" and {len(figure['failed']) - 20} more" if len(figure["failed"]) > 20 else ""
            lines += ["", f"Cycles not settled before PD rose at {corner}: {shown}{more}."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="PD duty cycling on the grove_bias model")
    parser.add_argument("--fits", help="run folders of the model bench, with {corner} in the path; "
                        "without it the model bench is run first at each corner")
    args = parser.parse_args()
    if args.fits and "{corner}" not in args.fits:
        parser.error("--fits needs {corner} in its path")

    # drop the last report, so that a failed run leaves none behind
    (BUILD / "duty.md").unlink(missing_ok=True)

    try:
        conditions = corner_conditions()
        if args.fits:
            folders = {corner: Path(args.fits.format(corner=corner)) for corner in CORNERS}
        else:
            folders = {corner: fit(corner) for corner in CORNERS}
        cards = {corner: folders[corner] / "model_params.spice" for corner in CORNERS}
        osdi = compile_model()
        date = datetime.date.today().isoformat()
        figures = {}
        for corner in CORNERS:
            figures[corner] = run_corner(corner, cards[corner], osdi, conditions[corner])
            figure = figures[corner]
            print(f"duty: {corner} done, {len(figure['failed'])} of {figure['cycles']} cycles failed", flush=True)
    except RecordError as error:
        sys.exit(f"duty: {error}")

    text = report(figures, {corner: str(cards[corner]) for corner in CORNERS}, date)
    (BUILD / "duty.md").write_text(text)
    print(text, end="")
    print(f"duty: wrote {show(BUILD / 'duty.md')}")


if __name__ == "__main__":
    main()
