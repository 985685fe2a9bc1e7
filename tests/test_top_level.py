"""Top-level cells of the whole-macro benches."""

import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOP = "cells/grove_bias.sp"
LOADS = "benches/outputs.sp"
CONFIGS = ("signoff/grove_bias.toml", "benches/crossings/crossings.toml")
MACRO_PORTS = (["vdd", "vss", "pd"] + [f"trim{bit}" for bit in range(6)]
               + [f"iout{output}" for output in range(8)])
BREAKS = ["err", "err_in", "cpy", "cpy_in"]


def statements(text):
    """Lines of a netlist with comments stripped and continuations joined, lower case."""
    joined = []
    for line in text.splitlines():
        line = line.split("$ ")[0].split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return [statement.lower() for statement in joined]


def expand(path, seen=None):
    """Statements of a deck with the project's own .include files read in, and the files read."""
    seen = [] if seen is None else seen
    resolved = path.resolve()
    seen.append(resolved.relative_to(ROOT).as_posix() if resolved.is_relative_to(ROOT)
                else resolved.as_posix())
    out = []
    for statement in statements(path.read_text()):
        words = statement.split()
        if words[0] == ".include":
            target = Path(words[1].strip("'\""))
            target = target if target.is_absolute() else ROOT / target
            if not target.is_file():
                raise AssertionError(f"{path.name}: included file {words[1]} is missing")
            out += expand(target, seen)[0]
        else:
            out.append(statement)
    return out, seen


def split_netlist(lines):
    """Top-level statements outside .control, and each subcircuit's header and body."""
    top, subcircuits = [], {}
    current = None
    control = False
    for statement in lines:
        keyword = statement.split()[0]
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif keyword == ".subckt":
            words = statement.split()
            current = words[1]
            subcircuits[current] = (words[2:], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            subcircuits[current][1].append(statement)
        else:
            top.append(statement)
    return top, subcircuits


def instances(statements_list):
    """X instances as (name, nodes, subcircuit); parameters after the name are dropped."""
    found = []
    for statement in statements_list:
        words = [word for word in statement.split() if "=" not in word]
        if words[0].startswith("x"):
            found.append((words[0], words[1:-1], words[-1]))
    return found


KIT_PREFIX = "sky130_fd_pr__"


def top_level_problems(lines, leaves):
    """What is wrong with a whole-macro deck's top level, as a list of messages."""
    top, subcircuits = split_netlist(lines)
    problems = [f"deck defines its own subcircuit {name}" for name in subcircuits
                if name not in ("grove_bias", "grove_bias_open")]
    cells = [cell for _, _, cell in instances(top) if not cell.startswith(KIT_PREFIX)]
    for name, _, cell in instances(top):
        if cell in leaves:
            problems.append(f"{name} instantiates the leaf block {cell} directly")
        elif cell not in ("grove_bias", "grove_bias_open") and not cell.startswith(KIT_PREFIX):
            problems.append(f"{name} instantiates {cell}, not a top-level cell")
    if len(cells) != 1:
        problems.append(f"expected one instance of the macro, found {cells}")
    return problems


def join_problems(subcircuits):
    """What is wrong with grove_bias as a pure join of grove_bias_open's break pairs."""
    if "grove_bias" not in subcircuits or "grove_bias_open" not in subcircuits:
        return ["grove_bias or grove_bias_open is missing"]
    ports, body = subcircuits["grove_bias"]
    open_ports, _ = subcircuits["grove_bias_open"]
    problems = []
    if ports != MACRO_PORTS:
        problems.append(f"grove_bias ports are {ports}")
    if open_ports != MACRO_PORTS + BREAKS:
        problems.append(f"grove_bias_open ports are {open_ports}")
    if len(body) != 1 or len(instances(body)) != 1:
        return problems + [f"grove_bias holds more than one instance: {body}"]
    _, nodes, cell = instances(body)[0]
    if cell != "grove_bias_open":
        return problems + [f"grove_bias instantiates {cell}"]
    if nodes[:len(ports)] != ports:
        problems.append("grove_bias does not pass its ports through in order")
    error, error_in, copy, copy_in = nodes[len(ports):]
    if error != error_in or copy != copy_in or error == copy or {error, copy} & set(ports):
        problems.append(f"break pairs are not joined on their own nets: {nodes[len(ports):]}")
    return problems


def leaf_cells():
    config = tomllib.loads((ROOT / "signoff/grove_bias.toml").read_text())
    leaves = set(config["library"]["cells"])
    for cell in config.get("cell", []):
        for path in cell.get("schematic", []):
            leaves |= {name for name in split_netlist(statements((ROOT / path).read_text()))[1]}
    return leaves


def deck_benches():
    """Every deck bench of the sign-off and crossings configurations, once each."""
    decks = {}
    for config_path in CONFIGS:
        config = tomllib.loads((ROOT / config_path).read_text())
        for bench in config.get("bench", []):
            if "deck" in bench:
                decks[bench["deck"]] = config_path
    return sorted(decks)


# the top-level file

def test_grove_bias_only_joins_the_pairs():
    print("top level: grove_bias is grove_bias_open with each break pair joined")
    lines, _ = expand(ROOT / TOP)
    _, subcircuits = split_netlist(lines)
    assert join_problems(subcircuits) == []

    # every block and wire load sits in grove_bias_open
    _, open_body = subcircuits["grove_bias_open"]
    cells = {cell for _, _, cell in instances(open_body)}
    assert {"gb_core", "gb_trim", "gb_sink", "gb_pdbuf"} <= cells
    assert any(statement.startswith("cwvp ") for statement in open_body)

    # the core's breaks are the open cell's ports
    core = [nodes for _, nodes, cell in instances(open_body) if cell == "gb_core"]
    assert len(core) == 1 and core[0][-4:] == BREAKS


def test_join_checker_catches_slips():
    print("top level: a wrapper that adds a load, swaps a pair or leaves it open is caught")
    lines, _ = expand(ROOT / TOP)
    text = "\n".join(lines)
    joined = "err err cpy cpy grove_bias_open"
    assert joined in text
    slips = [
        text.replace(joined, "err err_in cpy cpy grove_bias_open"),
        text.replace(joined, "err cpy err cpy grove_bias_open"),
        text.replace(joined, "err err err err grove_bias_open"),
        text.replace(joined + "\n.ends", joined + "\ncextra err 0 1p\n.ends"),
        text.replace(".subckt grove_bias vdd vss pd", ".subckt grove_bias vdd vss pdx"),
    ]
    for slip in slips:
        assert slip != text
        assert join_problems(split_netlist(slip.splitlines())[1]) != []


# the benches

@pytest.mark.parametrize("deck", deck_benches())
def test_deck_instantiates_the_top_level(deck):
    print(f"top level: {deck} instantiates grove_bias or grove_bias_open under the shared loads")
    lines, files = expand(ROOT / deck)
    assert top_level_problems(lines, leaf_cells()) == []
    assert TOP in files and LOADS in files

    # the macro's outputs are the loaded pins
    top, _ = split_netlist(lines)
    (_, nodes, _), = [found for found in instances(top) if not found[2].startswith(KIT_PREFIX)]
    assert nodes[len(MACRO_PORTS) - 8:len(MACRO_PORTS)] == [f"o{output}" for output in range(8)]


def test_loop_bench_opens_both_breaks():
    print("top level: the loop bench instantiates grove_bias_open with both breaks apart")
    lines, _ = expand(ROOT / "benches/loop.sp")
    top, _ = split_netlist(lines)
    (_, nodes, cell), = instances(top)
    assert cell == "grove_bias_open"
    error, error_in, copy, copy_in = nodes[len(MACRO_PORTS):]
    assert len({error, error_in, copy, copy_in}) == 4


def test_command_bench_deck_instantiates_the_top_level(tmp_path):
    print("top level: the command benches' deck instantiates grove_bias under the shared loads")
    sys.path.insert(0, str(ROOT / "benches"))
    import simulate
    text = simulate.deck("header.spice", "cells.spice", ROOT / TOP, "", "op", 5.0)
    lines = [statement for statement in statements(text)
             if not statement.startswith(".include header") and
             not statement.startswith(".include cells.spice")]
    (tmp_path / "deck.sp").write_text("\n".join(lines))
    expanded, files = expand(tmp_path / "deck.sp")
    assert top_level_problems(expanded, leaf_cells()) == []
    assert TOP in files and LOADS in files


def test_deck_checker_catches_slips():
    print("top level: a deck with a leaf block, a second macro or its own copy is caught")
    leaves = leaf_cells()
    lines, _ = expand(ROOT / "benches/iout.sp")
    top, _ = split_netlist(lines)
    assert top_level_problems(lines, leaves) == []
    slips = [
        lines + ["xextra vdd 0 pdown pdown_b vp err err cpy cpy gb_core"],
        lines + ["xsecond vdd 0 pd_pin tr0 tr1 tr2 tr3 tr4 tr5 p0 p1 p2 p3 p4 p5 p6 p7 grove_bias"],
        [".subckt grove_bias_copy a b", "xc a b gb_sink", ".ends"] + lines,
        [line for line in lines if not line.startswith("xdut ")],
    ]
    for slip in slips:
        assert top_level_problems(slip, leaves) != []
