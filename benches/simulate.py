"""ngspice runs for the command benches"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

VALUE = re.compile(r"^(\w+) = (\S+)$")

# Seed every solve at the operating point, the start-up released and the sinks on. Unseeded, a
# solve at a corner can land on the false point of the res_xhigh_po body, hundreds of
# volts across R_PTAT.
NODESET = (".nodeset v(xdut.xopen.xcore.a)=0.65 v(xdut.xopen.xcore.b)=0.65 v(xdut.xopen.xcore.e8)=0.6 "
           "v(xdut.xopen.xcore.startup_decision)=0 v(xdut.xopen.nb)=1.35 v(xdut.xopen.xtrim.unit_gate)=3.5 "
           "v(xdut.xopen.xtrim.cascode)=1.9 v(xdut.xopen.xtrim.relay)=1.35")


def environment():
    """Run folder, header and netlist that signoff hands to a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"missing {', '.join(missing)}: run this through signoff")
    return tuple(Path(os.environ[name]) for name in names)


def deck(header, netlist, top, body, control):
    """A whole deck around the macro at code inputs driven by vt0..vt5 and vpd."""
    inputs = ["vdd vdd 0 5.0", "vpd pds 0 1.0", "rpd pds pd_pin 10k"]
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
        body,
        ".control",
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
    """op and the echo lines of one solve: eight output currents and the PTAT drop.

    setup holds the lines that set this solve's temperature and inputs. A solve whose
    Newton iterations fail falls back to a transient one, which can leave the trim
    mirror's self-biased loop off or land on the resistor's false point, and a new
    solve from there returns to it. Such a solve is repeated, up to four times: with
    finer gmin steps, from a reset circuit, from a reset circuit with finer gmin
    steps, and from a reset circuit solved first at 27 C and then stepped to its own
    temperature. setup, whose first line sets the temperature, is issued again after
    a reset, which drops every set and alter.
    """
    if not setup or not setup[0].startswith("set temp = "):
        raise ValueError("setup must start by setting the temperature")
    check = ["let retry = -i(vo0)", "let retry_ptat = v(xdut.xopen.xcore.b) - v(xdut.xopen.xcore.e8)",
             "if (retry < 2e-6) | (retry_ptat > 0.2)"]
    lines = list(setup) + ["op"]
    lines += check + ["option gminsteps=50", "op", "option gminsteps=10", "end"]
    lines += check + ["reset"] + list(setup) + ["op", "end"]
    lines += check + ["reset"] + list(setup) + ["option gminsteps=50", "op", "option gminsteps=10", "end"]
    lines += check + ["reset", "set temp = 27"] + list(setup[1:]) + ["op", setup[0], "op", "end"]
    for output in range(8):
        lines.append(f"let i{output} = -i(vo{output})")
        lines.append(f'echo "{tag}_o{output} = $&i{output}"')
    lines.append("let ptat = v(xdut.xopen.xcore.b) - v(xdut.xopen.xcore.e8)")
    lines.append(f'echo "{tag}_ptat = $&ptat"')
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
    if result.returncode != 0 or "error" in result.stderr.lower():
        sys.exit(f"{name}: ngspice failed, see {folder / (name + '.out')}")
    values = {}
    for line in result.stdout.splitlines():
        match = VALUE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def currents(values, tag, count=8):
    """Output currents of one solve, checked for a core at its operating point."""
    try:
        ptat, low, high = (values[f"{tag}_ptat{edge}"] for edge in ("", "_low", "_high"))
    except KeyError as missing:
        sys.exit(f"{tag}: solve printed no {missing}")
    if not low <= ptat <= high:
        sys.exit(f"{tag}: core not at its operating point (PTAT drop {ptat:.4g} V, "
                 f"window {low:.4g} to {high:.4g} V)")
    try:
        return [values[f"{tag}_o{output}"] for output in range(count)]
    except KeyError as missing:
        sys.exit(f"{tag}: solve printed no {missing}")
