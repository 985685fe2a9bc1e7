"""Planted-fault patches"""
import difflib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FAULTS = Path(__file__).resolve().parent


def patch(path, edit, header):
    """Unified diff for patch -p1 of one cell, after the edit, under a header."""
    before = (ROOT / path).read_text().splitlines(keepends=True)
    after = edit(before)
    if after == before:
        raise SystemExit(f"{path}: the edit changed nothing")
    diff = difflib.unified_diff(before, after, f"a/{path}", f"b/{path}")
    return header + "\n" + "".join(diff)


def cut_injection(lines):
    """Point the drains of the start-up's two followers at a dead net."""
    out = []
    for line in lines:
        for name in ("xmf VDD ", "xmfly VDD "):
            if line.startswith(name):
                device = line.split(" $ ")[0].replace(name, name.replace("VDD", "injection_cut"), 1)
                line = f"{device} $ drain on a dead net\n"
        out.append(line)
    if sum("injection_cut" in line for line in out) != 2:
        raise SystemExit("cells/gb_startup.sp: the two followers xmf and xmfly are not both there")
    return out


def triple_copy(lines):
    """Repeat the positive loop's copy device three times."""
    out = []
    for line in lines:
        out.append(line)
        if line.startswith("xmn5 "):
            out.append(line.replace("xmn5 ", "xmn5b ", 1))
            out.append(line.replace("xmn5 ", "xmn5c ", 1))
    return out


def shorten_ptat(lines):
    """Draw R_PTAT 10 um short of its length, about 15%."""
    out = []
    for line in lines:
        if line.startswith("xrptat "):
            device = line.split(" $ ")[0]
            if not device.endswith(" l=65"):
                raise SystemExit("cells/gb_core.sp: xrptat is no longer l=65")
            line = f"{device[:-len(' l=65')]} l=55 $ 10 um short of the length the weighting needs\n"
        out.append(line)
    return out


def join_dummy(lines):
    """Give the right-hand end dummy of each matched MOS row the nets of pair device A."""
    end_dummy = "row.add(first.unit, finger_nets(first, True, rail), terminals, gap)"
    out = []
    seen = 0
    for line in lines:
        if line.strip() == end_dummy:
            seen += 1
            if seen == 2:
                line = line.replace("finger_nets(first, True, rail)", "finger_nets(first)")
        out.append(line)
    if seen != 2:
        raise SystemExit("layout/gb_core.py: the matched row no longer adds two end dummies")
    return out


def main():
    (FAULTS / "startup_cut.patch").write_text(patch(
        "cells/gb_startup.sp", cut_injection,
        "Deliberate test bug: the drains of the start-up's two followers sit on a dead net, so\n"
        "the start-up decides but injects nothing, and the core must leave its zero state by\n"
        "leakage alone. A wake-up or ramp row must fail.\n"))
    (FAULTS / "copy_tripled.patch").write_text(patch(
        "cells/gb_core.sp", triple_copy,
        "Deliberate test bug: the positive loop copy device is repeated three times, which\n"
        "triples the copy ratio. The loop_gain row must fail.\n"))
    (FAULTS / "ptat_short.patch").write_text(patch(
        "cells/gb_core.sp", shorten_ptat,
        "Deliberate test bug: R_PTAT is drawn at l 55 um instead of 65 um, so the PTAT share of\n"
        "the core current rises and the trimmed output tilts up with temperature. The model\n"
        "bench's drift row must fail.\n"))
    (FAULTS / "dummy_joined.patch").write_text(patch(
        "layout/gb_core.py", join_dummy,
        "Deliberate test bug: the end dummy on the right of each matched MOS row takes the nets of\n"
        "the pair device A instead of its rail, so each pair device gets one finger more. LVS must fail.\n"))
    print("wrote the fault patches")


if __name__ == "__main__":
    main()
