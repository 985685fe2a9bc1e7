"""Restored-TC copy of res_xhigh_po."""

import argparse
import ast
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

BASE = "sky130_fd_pr__res_xhigh_po"
WIDTHS = ("0p35", "0p69", "1p41", "2p85", "5p73")
WRAPPERS = tuple(f"{BASE}_{width}" for width in WIDTHS)
CARD = "resbody"
PROJECT = Path(__file__).resolve().parents[1]

MODELS_FILE = Path("sky130A/libs.tech/combined/continuous/models_resistors.spice")
WRAPPERS_FILE = Path("sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice")
ORIGINAL_FILE = Path("sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po.model.spice")

# sheet resistance of the combined set, and the original card's corner parameter
SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"
VAR_MULT = "sky130_fd_pr__res_xhigh_po__var_mult"

# views: the original card (judged) and the combined card as written (printed only)
VIEWS = {"original": "_rtc", "combined": "_cmb"}
SUFFIX = VIEWS["original"]
OUTPUT_NAME = "res_xhigh_po_rtc.spice"
OUTPUT_NAMES = {"original": OUTPUT_NAME, "combined": "res_xhigh_po_cmb.spice"}

_ARITHMETIC = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Constant, ast.Name, ast.Load,
               ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow, ast.UAdd, ast.USub)


class KitError(RuntimeError):
    """The installed kit is missing or cannot be read as expected."""


@dataclass
class ResistorCard:
    tc1: str
    tc2: str
    tnom: str


@dataclass
class Subcircuit:
    name: str
    lines: list
    source: Path


def kit_root():
    """PDK_ROOT from the environment, checked to exist."""
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        raise KitError("PDK_ROOT is not set, so the installed kit cannot be read")
    path = Path(root)
    if not path.is_dir():
        raise KitError(f"PDK_ROOT {root} is not a folder")
    return path


# netlist text

def _statements(lines):
    """Split lines into statements as (first, last) line index pairs."""
    spans = []
    for index, line in enumerate(lines):
        stripped = _code_part(line).strip()
        if stripped.startswith("+") and spans:
            spans[-1][1] = index
        elif stripped and not stripped.startswith("*"):
            spans.append([index, index])
    return [tuple(span) for span in spans]


def _code_part(line):
    if line.lstrip().startswith("*"):
        return ""
    for marker in (";", "$ "):
        position = line.find(marker)
        if position >= 0:
            line = line[:position]
    return line


def _tokens(lines, first, last):
    """Tokens of one statement as (line index, start, end, text)."""
    found = []
    for index in range(first, last + 1):
        line = _code_part(lines[index])
        offset = 0
        if index > first:
            if not line.strip().startswith("+"):
                continue
            offset = line.index("+") + 1
        for match in re.finditer(r"\S+", line[offset:]):
            found.append((index, offset + match.start(), offset + match.end(), match.group()))
    return found


def _read_subcircuits(path, names):
    """The named subcircuits of a kit file, each exactly once."""
    if not path.is_file():
        raise KitError(f"kit file {path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    wanted = {name.lower() for name in names}
    found = {}
    opened = None
    for first, last in _statements(lines):
        words = _code_part(lines[first]).split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            if opened is not None:
                raise KitError(f"{path}: subcircuit {opened[0]} has no .ends before line {first + 1}")
            if words[1].lower() in wanted:
                opened = (words[1].lower(), first)
        elif keyword == ".ends" and opened is not None:
            name, start = opened
            if len(words) > 1 and words[1].lower() != name:
                raise KitError(f"{path}: .ends {words[1]} closes subcircuit {name}")
            if name in found:
                raise KitError(f"{path}: subcircuit {name} is defined twice")
            found[name] = Subcircuit(name, lines[start:last + 1], path)
            opened = None
    if opened is not None:
        raise KitError(f"{path}: subcircuit {opened[0]} has no .ends")
    missing = sorted(wanted - set(found))
    if missing:
        raise KitError(f"{path}: subcircuit {', '.join(missing)} not found")
    return found


def _parameters(tokens):
    """Key and value pairs of a card, joining spaced '=' and braced values."""
    text = " ".join(token[3] for token in tokens)
    pairs = {}
    pattern = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}']+)")
    for match in pattern.finditer(text):
        pairs[match.group(1).lower()] = match.group(2)
    return pairs


def _expression(value, name):
    """Arithmetic expression of numbers and parameters, without its braces."""
    text = value.strip()
    if text[:1] in "{'" and text[-1:] in "}'":
        text = text[1:-1].strip()
    try:
        nodes = list(ast.walk(ast.parse(text, mode="eval")))
    except SyntaxError:
        nodes = None
    if not nodes or not all(isinstance(node, _ARITHMETIC) for node in nodes):
        raise KitError(f"{name} = {value} is not an expression that can be carried over")
    for node in nodes:
        if isinstance(node, ast.Constant) and not isinstance(node.value, (int, float)):
            raise KitError(f"{name} = {value} holds a non-numeric constant")
    return text


# kit reading

def _card_span(lines):
    """Statement of the body's .model card."""
    cards = []
    for first, last in _statements(lines):
        words = [token[3].lower() for token in _tokens(lines, first, last)]
        if len(words) >= 3 and words[0] == ".model" and words[1] == CARD:
            cards.append((first, last))
    if len(cards) != 1:
        raise KitError(f"found {len(cards)} .model {CARD} cards, not one")
    return cards[0]


def read_card(subcircuit):
    """tc1, tc2 and tnom of the body card, as the kit writes them."""
    lines = subcircuit.lines
    try:
        first, last = _card_span(lines)
    except KitError as error:
        raise KitError(f"{subcircuit.source}: {subcircuit.name}: {error}") from None
    pairs = _parameters(_tokens(lines, first, last)[3:])
    values = []
    for key in ("tc1", "tc2", "tnom"):
        if key not in pairs:
            raise KitError(f"{subcircuit.source}: .model {CARD} has no {key}")
        values.append(_expression(pairs[key], key))
    return ResistorCard(*values)


def read_resistor(pdk_root=None):
    """The base subcircuit and its body card from the installed kit."""
    root = Path(pdk_root) if pdk_root is not None else kit_root()
    subcircuit = _read_subcircuits(root / MODELS_FILE, [BASE])[BASE]
    return subcircuit, read_card(subcircuit)


def read_wrappers(pdk_root=None):
    """The kit's fixed-width wrappers, in width order."""
    root = Path(pdk_root) if pdk_root is not None else kit_root()
    found = _read_subcircuits(root / WRAPPERS_FILE, WRAPPERS)
    return [found[name] for name in WRAPPERS]


def _number(text, name):
    try:
        return float(_expression(text, name))
    except ValueError:
        raise KitError(f"{name} = {text} is not a number") from None


def _evaluate(text, names):
    """Value of an arithmetic expression already checked by _expression."""
    return eval(compile(ast.parse(text, mode="eval"), "<card>", "eval"), {"__builtins__": {}}, names)


def read_original_card(pdk_root=None):
    """tc1, tc2 and tnom of the kit's original card, written for the combined set.

    The original card puts tc1 and tc2 on the body instance and gives the corner
    slope on its .model card through var_mult * rsheet, the deviation of the
    sheet resistance from rsheet. In the combined set that deviation is the
    sheet resistance parameter less rsheet, so tc1 is written that way.
    """
    root = Path(pdk_root) if pdk_root is not None else kit_root()
    subcircuit = _read_subcircuits(root / ORIGINAL_FILE, [BASE])[BASE]
    lines = subcircuit.lines
    where = f"{subcircuit.source}: {BASE}"

    # nominal sheet resistance from the subcircuit's .param statement
    rsheet = None
    for first, last in _statements(lines):
        tokens = _tokens(lines, first, last)
        if tokens and tokens[0][3].lower() == ".param":
            pairs = _parameters(tokens[1:])
            if "rsheet" in pairs:
                rsheet = _number(pairs["rsheet"], "rsheet")
    if rsheet is None or rsheet <= 0:
        raise KitError(f"{where}: no positive rsheet parameter")

    # tc1 and tc2 on the body instance
    try:
        first, last = _body_span(lines, original=True)
    except KitError as error:
        raise KitError(f"{where}: {error}") from None
    body = _parameters(_tokens(lines, first, last))
    for key in ("tc1", "tc2"):
        if key not in body:
            raise KitError(f"{where}: body resistor has no {key}")
    body_tc1 = _number(body["tc1"], "body tc1")
    body_tc2 = _number(body["tc2"], "body tc2")

    # corner slope and tnom on the .model card
    card = read_card(subcircuit)
    card_tc2 = _number(card.tc2, "card tc2")
    tnom = _number(card.tnom, "tnom")
    names = {"rsheet": rsheet}
    try:
        values = {}
        for deviation in (-0.15, 0.0, 0.15):
            names[VAR_MULT] = deviation
            values[deviation] = float(_evaluate(card.tc1, names))
    except (NameError, ZeroDivisionError, TypeError) as error:
        raise KitError(f"{where}: card tc1 = {card.tc1} cannot be evaluated: {error}") from None
    slope = (values[0.15] - values[-0.15]) / (0.3 * rsheet)
    if abs(values[0.15] + values[-0.15] - 2 * values[0.0]) > 1e-12:
        raise KitError(f"{where}: card tc1 = {card.tc1} is not linear in the sheet deviation")
    if abs(values[0.0] - body_tc1) > 1e-12 or abs(card_tc2 - body_tc2) > 1e-15:
        raise KitError(f"{where}: body tc1 {body_tc1} and tc2 {body_tc2} disagree with the card's "
                       f"{values[0.0]} and {card_tc2} at the nominal sheet")
    if slope == 0:
        raise KitError(f"{where}: card tc1 = {card.tc1} has no corner slope")
    tc1 = f"{body_tc1:.6g}+({slope:.6g})*({SHEET}-{rsheet:g})"
    return ResistorCard(tc1, f"{body_tc2:.6g}", f"{tnom:g}")


# copy writing

def _body_span(lines, original=False):
    """Statement of the body resistor: the one using the card, or in the original
    set the one named rbody."""
    matches = []
    for first, last in _statements(lines):
        tokens = _tokens(lines, first, last)
        words = [token[3].lower() for token in tokens]
        if original and words and words[0] == "rbody":
            matches.append((first, last))
        elif len(words) >= 4 and words[0].startswith("r") and words[3] == CARD:
            matches.append((first, last))
    if len(matches) != 1:
        what = "rbody resistors" if original else f"resistors using .model {CARD}"
        raise KitError(f"found {len(matches)} {what}, not one")
    return matches[0]


def _restore_body(text, card):
    """Multiply the body's r = {...} expression by the card's TC polynomial."""
    match = re.search(r"\br\s*=\s*\{", text, flags=re.IGNORECASE)
    if match is None:
        raise KitError("body resistor has no r = {...} expression")
    depth = 0
    for position in range(match.end() - 1, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                break
    else:
        raise KitError("body resistor expression has unbalanced braces")
    inner = text[match.end():position]
    delta = f"(temper-({card.tnom}))"
    factor = f"(1+({card.tc1})*{delta}+({card.tc2})*{delta}**2)"
    return text[:match.end()] + f"({inner})*\n+ {factor}" + text[position:]


def _rename_definition(lines, old, new):
    renamed = list(lines)
    for index, line in enumerate(renamed):
        words = line.split()
        if len(words) > 1 and words[0].lower() in (".subckt", ".ends") and words[1].lower() == old:
            renamed[index] = re.sub(re.escape(words[1]), new, line, count=1)
    return renamed


def restored_base(subcircuit, card, suffix=SUFFIX):
    """Text of the base subcircuit copy with the TC in its body expression."""
    lines = _rename_definition(subcircuit.lines, BASE, BASE + suffix)

    # zero the card's own TC, which now lives in the body expression
    first, last = _card_span(lines)
    card_text = "\n".join(lines[first:last + 1])
    for key in ("tc1", "tc2"):
        card_text = re.sub(rf"\b{key}\s*=\s*(\{{[^{{}}]*\}}|[^\s{{}}]+)", f"{key} = 0",
                           card_text, count=1, flags=re.IGNORECASE)
    lines = lines[:first] + card_text.split("\n") + lines[last + 1:]

    # multiply the body expression by the TC polynomial
    first, last = _body_span(lines)
    body = _restore_body("\n".join(lines[first:last + 1]), card)
    return "\n".join(lines[:first] + body.split("\n") + lines[last + 1:])


def restored_wrapper(subcircuit, suffix=SUFFIX):
    """Text of a fixed-width wrapper copy that calls the restored base."""
    lines = _rename_definition(subcircuit.lines, subcircuit.name, subcircuit.name + suffix)
    text = "\n".join(lines)
    renamed, count = rename_instances(text, {BASE: BASE + suffix})
    if count != 1:
        raise KitError(f"{subcircuit.source}: {subcircuit.name} calls {BASE} {count} times, not once")
    return renamed


def view_card(view, pdk_root=None):
    """The card a view restores: the kit's original one, or the combined one as written."""
    if view == "original":
        return read_original_card(pdk_root)
    if view == "combined":
        return read_resistor(pdk_root)[1]
    raise ValueError(f"unknown view {view!r}, expected one of {', '.join(VIEWS)}")


def rtc_library(pdk_root=None, view="original"):
    """Whole text of one restored-TC resistor file."""
    card = view_card(view, pdk_root)
    suffix = VIEWS[view]
    subcircuit, _ = read_resistor(pdk_root)
    wrappers = read_wrappers(pdk_root)
    source = ORIGINAL_FILE.name if view == "original" else subcircuit.source.name
    header = [
        f"* res_xhigh_po with the {view} card's tc1 and tc2 in its body expression",
        f"* Generated by grove_bias.rtc from {subcircuit.source}, {wrappers[0].source}",
        f"* and the coefficients of {source}.",
        "* ngspice turns the body into a behavioural resistor and drops a card's",
        "* tc1 and tc2, so they multiply the body expression here and are zeroed on",
        "* the card. Written into the run folder at run time, never committed.",
        f"* tc1 = {card.tc1}   tc2 = {card.tc2}   tnom = {card.tnom}",
        "",
    ]
    parts = [restored_base(subcircuit, card, suffix)]
    parts += [restored_wrapper(wrapper, suffix) for wrapper in wrappers]
    return "\n".join(header) + "\n\n".join(parts) + "\n"


def write_rtc_library(outdir, pdk_root=None, view="original"):
    """Write one restored-TC file into an existing run folder."""
    folder = _run_folder(outdir, pdk_root)
    text = rtc_library(pdk_root, view)
    target = folder / OUTPUT_NAMES[view]
    target.write_text(text)
    return target


def _inside(folder, root):
    return folder == root or root in folder.parents


def _run_folder(outdir, pdk_root=None):
    """Existing output folder, outside the kit and outside the project's sources."""
    folder = Path(outdir).resolve()
    if not folder.is_dir():
        raise ValueError(f"output folder {outdir} does not exist")
    root = (Path(pdk_root) if pdk_root is not None else kit_root()).resolve()
    if _inside(folder, root):
        raise ValueError(f"output folder {outdir} is inside the kit at {root}")
    if _inside(folder, PROJECT) and not _inside(folder, PROJECT / "build"):
        raise ValueError(f"output folder {outdir} is inside the project; use a run folder under build")
    return folder


# netlist copy

def rename_instances(text, names):
    """Rename the subcircuit of every X instance found in names.

    names maps old subcircuit names to new ones (case is ignored). Returns
    the new text and the number of instances renamed.
    """
    mapping = {old.lower(): new for old, new in names.items()}
    lines = text.split("\n")
    count = 0
    for first, last in _statements(lines):
        if lines[first].lstrip()[:1] not in ("x", "X"):
            continue
        tokens = _tokens(lines, first, last)
        position = _subcircuit_token(tokens)
        if position is None:
            continue
        index, start, end, word = tokens[position]
        if word.lower() in mapping:
            line = lines[index]
            lines[index] = line[:start] + mapping[word.lower()] + line[end:]
            count += 1
    return "\n".join(lines), count


def _subcircuit_token(tokens):
    """Index of the subcircuit name among an X statement's tokens."""
    words = [token[3] for token in tokens]
    for position, word in enumerate(words):
        if word.lower() == "params:":
            return position - 1 if position >= 2 else None
        if "=" in word:
            if word.startswith("="):
                position -= 1
            return position - 1 if position >= 2 else None
    return len(words) - 1 if len(words) >= 2 else None


def rtc_netlist(text, view="original"):
    """Netlist copy whose res_xhigh_po instances use one view's restored copies.

    A netlist with no such instance is refused, because its restored view
    would silently repeat the plain one.
    """
    if text is None:
        raise ValueError("netlist text is missing")
    if view not in VIEWS:
        raise ValueError(f"unknown view {view!r}, expected one of {', '.join(VIEWS)}")
    names = {name: name + VIEWS[view] for name in (BASE,) + WRAPPERS}
    renamed, count = rename_instances(text, names)
    if count == 0:
        raise ValueError("netlist holds no res_xhigh_po instance to rename")
    return renamed


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m grove_bias.rtc",
        description="Write the restored-TC res_xhigh_po copy into a run folder.")
    parser.add_argument("outdir", help="run folder to write into")
    parser.add_argument("--netlist", help="netlist to copy with the instances renamed")
    parser.add_argument("--view", choices=sorted(VIEWS), default="original",
                        help="card to restore (default: the kit's original card)")
    options = parser.parse_args(argv)

    try:
        target = write_rtc_library(options.outdir, view=options.view)
        print(f"rtc: wrote {target}")
        if options.netlist:
            source = Path(options.netlist)
            if not source.is_file():
                raise ValueError(f"netlist {source} is missing")
            suffix = VIEWS[options.view]
            copy = _run_folder(options.outdir) / f"{source.stem}{suffix}{source.suffix}"
            if copy.resolve() == source.resolve():
                raise ValueError(f"netlist copy would overwrite {source}")
            copy.write_text(rtc_netlist(source.read_text(), options.view))
            print(f"rtc: wrote {copy}")
    except (KitError, ValueError) as error:
        print(f"rtc: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
