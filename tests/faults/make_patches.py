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
    """Point the start-up's injector output at a dead net."""
    out = []
    for line in lines:
        if line.startswith("xmio ERR K VDD VDD"):
            device = line.split(" $ ")[0].replace("xmio ERR ", "xmio inj_cut ", 1)
            line = f"{device} $ drives a dead net\n"
        out.append(line)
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


def main():
    (FAULTS / "startup_cut.patch").write_text(patch(
        "cells/gb_startup.sp", cut_injection,
        "Deliberate test bug: the start-up injector drives a dead net, so nothing lifts the\n"
        "core out of its zero state. A wake-up or ramp row must fail, and the iq and\n"
        "mismatch benches stop on their check of the core's PTAT drop.\n"))
    (FAULTS / "copy_tripled.patch").write_text(patch(
        "cells/gb_core.sp", triple_copy,
        "Deliberate test bug: the positive loop copy device is repeated three times, which\n"
        "triples the copy ratio. The loop_gain row must fail.\n"))
    print("wrote the fault patches")


if __name__ == "__main__":
    main()
