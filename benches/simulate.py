"""ngspice runs for the command benches"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

VALUE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*(?:[eE][-+]?\d+)?|inf|nan))$", re.IGNORECASE)
CORE = "xdut.xopen.xcore"

# Take a solve as released only with the start-up's decision and both follower gates within
# 1 mV of VSS. Released at a DC point, each sits within microvolts of it, which leaves both
# followers 2 V below their sources. ngspice's transient fallback stops wherever its record
# ends and left the decision at 22 mV (every output 3% high) and at -24 mV (0.6 LSB high).
# Replica followers, as in the wake bench, are not used here because their own mismatch
# draws move the sample.
RELEASE_MAX = 1e-3
STARTUP = ("startup_decision", "startup_gate", "startup_floor")

# output 0 with the sinks on
OUTPUT_MIN = 2e-6

# Seed every solve at the operating point, the start-up released and the sinks on. Unseeded, a
# solve at a corner can land on the false point of the res_xhigh_po body, hundreds of
# volts across R_PTAT.
NODESET = (".nodeset v(xdut.xopen.xcore.a)=0.65 v(xdut.xopen.xcore.b)=0.65 v(xdut.xopen.xcore.e8)=0.6 "
           "v(xdut.xopen.xcore.startup_decision)=0 v(xdut.xopen.nb)=1.35 v(xdut.xopen.xtrim.unit_gate)=3.5 "
           "v(xdut.xopen.xtrim.cascode)=1.9 v(xdut.xopen.xtrim.relay)=1.35")

PTAT = f"v({CORE}.b) - v({CORE}.e8)"

# Solve by gmin stepping from zero (noopiter) first. A direct Newton solve starts from the
# nodeset and, for nodes outside it, from the last solution, which a reset clears. It can
# converge onto the res_xhigh_po body's false point (343 V across R_PTAT), which gmin
# stepping from zero avoided where every other path returned to it. On a mismatch sample
# the direct solve also spent its 1,000 iterations and failed on almost every code before
# gmin stepping took over.
FIRST_PATH = "option noopiter"

# Repeat a refused solve along the other paths to the DC point, in this order. SETUP stands
# for the solve's own lines.
SETUP = "setup"
RETRIES = (
    ("option noopiter=0", "option gminsteps=50"),
    ("option noopiter=0",),
    ("option gminfactor=2",),
    ("option gminsteps=50",),
    ("option noopiter=0", "reset", SETUP),
    ("option noopiter=0", "reset", SETUP, "option gminsteps=50"),
    ("option noopiter=0", "option gminsteps=100"),
    ("option gminsteps=0",),
)
RESTORE = (FIRST_PATH, "option gminsteps=1", "option gminfactor=10")

# Mark each solve refused before its op. An op that every path fails leaves no plot, so the
# check that follows cannot be evaluated and the mark stands, and the next path is tried. Had
# the check read the last plot instead, the solve would have been skipped and every later
# point started from the failed state.
REFUSE = "let refused = 1"

# In decks whose solves are retried, an ngspice error marks a refused path, and every point
# is judged by the values it echoes (currents()); a point with no value stops the bench. Gmin
# and source stepping can drive the body of the compensation's zero resistor, whose far end
# has no other DC path, to 1e304 V, and a solve can fail on every path from a bad start.
# In any other deck an error fails the run.
RETRY_MARK = "let refused = 1"
OVERFLOW = re.compile(r"^Error: [^\n]* out of range for [^\n]*\n\s*in line b\.\S*brbody$", re.M)
FAILED_OP = re.compile(r"^Error: The operating point could not be simulated", re.M)

# Cut ngspice's transient fallback to 10 ns. It takes the end of its record as the operating
# point, part-settled after its default 10 us, while after 10 ns the core has not started. A
# solve that only the fallback reaches is then refused and repeated, never taken.
FALLBACK = "optran 1 1 1 100p 10n 0"


# Solve with KLU. On the whole macro (2,785 equations) it takes 1.2 ms an iteration against
# SPARSE's 2.7 ms, and it gave the same outputs to six digits on the codes at ss_cold.
SOLVER = ".option klu"


def environment():
    """Run folder, header and netlist that signoff hands to a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"missing {', '.join(missing)}: run this through signoff")
    return tuple(Path(os.environ[name]) for name in names)


def supplies():
    """Trim supply, supply range and output voltage of the corner, from its params."""
    names = ("SIGNOFF_VNOM", "SIGNOFF_VMIN", "SIGNOFF_VMAX", "SIGNOFF_VOUT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"missing {', '.join(missing)}: the corner needs the params vnom, vmin, vmax and vout")
    values = {}
    for name in names:
        try:
            values[name] = float(os.environ[name])
        except ValueError:
            sys.exit(f"{name} is {os.environ[name]!r}, not a voltage")
        if not values[name] > 0:
            sys.exit(f"{name} is {os.environ[name]}, not a positive voltage")
    vnom, vmin, vmax, vout = (values[name] for name in names)
    if not vmin < vnom < vmax:
        sys.exit(f"the trim supply {vnom:g} V lies outside the supply range {vmin:g} to {vmax:g} V")
    return vnom, vmin, vmax, vout


def millivolts(volts):
    """A voltage as whole millivolts, for tags that stay unique at any supply."""
    return int(round(volts * 1000))


def deck(header, netlist, top, body, control, vdd):
    """A whole deck around the macro at code inputs driven by vt0..vt5 and vpd."""
    inputs = [f"vdd vdd 0 {vdd}", "vpd pds 0 1.0", "rpd pds pd_pin 10k"]
    for bit in range(6):
        inputs.append(f"vt{bit} ts{bit} 0 1.0")
        inputs.append(f"rt{bit} ts{bit} tr{bit} 10k")
    pins = " ".join(f"o{output}" for output in range(8))
    return "\n".join([
        "* command bench deck",
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        f"xdut vdd 0 pd_pin tr0 tr1 tr2 tr3 tr4 tr5 {pins} grove_bias",
        f".include {ROOT / 'benches/outputs.sp'}",
        f".include {ROOT / 'benches/ptat.sp'}",
        "\n".join(inputs),
        NODESET,
        SOLVER,
        body,
        ".control",
        FALLBACK,
        FIRST_PATH,
        control,
        ".endc",
        ".end",
        "",
    ])


def set_inputs(code, vdd):
    """alter lines for a trim code and PD low at the legal levels of vdd."""
    lines = [f"alter vdd dc = {vdd}", f"alter vpd dc = {0.2 * vdd}"]
    for bit in range(6):
        level = 0.8 * vdd if (code >> bit) & 1 else 0.2 * vdd
        lines.append(f"alter vt{bit} dc = {level}")
    return lines


def solve_lines(tag, setup):
    """op and the echo lines of one solve: eight output currents, the PTAT drop and the start-up.

    setup holds the lines that set this solve's temperature and inputs. A solve is
    taken when output 0 carries at least 2 uA, the PTAT drop is inside its window
    and the start-up has released. Otherwise it is repeated along each of RETRIES in
    turn, then once more from a reset circuit solved first at 27 C and stepped to its
    own temperature. The last solve is echoed whatever it gave, for currents() to judge.
    """
    if not setup or not setup[0].startswith("set temp = "):
        raise ValueError("setup must start by setting the temperature")
    # lt and gt, since a let reads < and > as redirections
    condition = (f"(-i(vo0) lt {OUTPUT_MIN}) | ({PTAT} lt v(ptat_low)) | ({PTAT} gt v(ptat_high)) | "
                 + " | ".join(f"(abs(v({CORE}.{name})) gt {RELEASE_MAX})" for name in STARTUP))
    check = [f"let refused = {condition}", "if refused"]
    stepped = ["option noopiter=0", "reset", "set temp = 27"] + list(setup[1:]) + ["op", setup[0]]

    # drop the earlier solves' plots, whose values are echoed already; ngspice keeps every
    # plot, and 64 solves in one run spent four fifths of their time on the pile
    lines = ["destroy all"] + list(setup) + [REFUSE, "op"]
    for options in RETRIES + (stepped,):
        expanded = [line for option in options for line in (setup if option == SETUP else [option])]
        expanded = [marked for line in expanded for marked in ([REFUSE, line] if line == "op" else [line])]
        lines += check + expanded + [REFUSE, "op"] + list(RESTORE) + ["end"]
    for output in range(8):
        lines.append(f"let i{output} = -i(vo{output})")
        lines.append(f'echo "{tag}_o{output} = $&i{output}"')
    lines.append(f"let ptat = {PTAT}")
    lines.append(f'echo "{tag}_ptat = $&ptat"')
    for name in STARTUP:
        lines.append(f"let {name} = v({CORE}.{name})")
        lines.append(f'echo "{tag}_{name} = $&{name}"')
    for edge in ("low", "high"):
        lines.append(f"let window_{edge} = v(ptat_{edge})")
        lines.append(f'echo "{tag}_ptat_{edge} = $&window_{edge}"')
    return lines


def run(folder, name, text, start_file=True):
    """Run one deck in the run folder with one thread and return its echoed values."""
    if start_file:
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    errors = result.stderr.lower().count("error")
    if result.returncode != 0 or (errors and RETRY_MARK not in text):
        sys.exit(f"{name}: ngspice failed, see {folder / (name + '.out')}")
    if errors:
        print(f"{name}: {errors} errors on refused solver paths ({len(FAILED_OP.findall(result.stderr))} "
              f"failed operating points, {len(OVERFLOW.findall(result.stderr))} resistor-body overflows); "
              "every point is judged by its echoed values", file=sys.stderr)
    values = {}
    for line in result.stdout.splitlines():
        match = VALUE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def currents(values, tag, count=8):
    """Output currents of one solve, checked for a core at its operating point and a released start-up."""
    try:
        ptat, low, high = (values[f"{tag}_ptat{edge}"] for edge in ("", "_low", "_high"))
        startup = {name: values[f"{tag}_{name}"] for name in STARTUP}
    except KeyError as missing:
        sys.exit(f"{tag}: solve printed no {missing}")
    if not low <= ptat <= high:
        sys.exit(f"{tag}: core not at its operating point (PTAT drop {ptat:.4g} V, "
                 f"window {low:.4g} to {high:.4g} V)")
    if not values.get(f"{tag}_o0", 0) >= OUTPUT_MIN:
        sys.exit(f"{tag}: output 0 carries {values.get(f'{tag}_o0', 0):.4g} A, under {OUTPUT_MIN:g} A")
    held = [f"{name} {value:.4g} V" for name, value in startup.items() if not abs(value) <= RELEASE_MAX]
    if held:
        sys.exit(f"{tag}: start-up not released ({', '.join(held)}, at most {RELEASE_MAX:g} V)")
    try:
        return [values[f"{tag}_o{output}"] for output in range(count)]
    except KeyError as missing:
        sys.exit(f"{tag}: solve printed no {missing}")
