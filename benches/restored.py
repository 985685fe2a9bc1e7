"""Deck bench in the restored-TC view"""
import argparse
import os
import re
import shlex
import subprocess
import sys
import tomllib

from simulate import ROOT, environment, run

from grove_bias import rtc

CONFIG = ROOT / "signoff/grove_bias.toml"
ERROR = re.compile(r"^\s*(error\b|error:)|simulation\(s\) aborted|timestep too small", re.I)


def bench_entry(name):
    """Deck and post command of a sign-off bench."""
    for bench in tomllib.loads(CONFIG.read_text()).get("bench", []):
        if bench.get("name") == name:
            if "deck" not in bench:
                sys.exit(f"restored: bench {name} is not a deck")
            return ROOT / bench["deck"], bench.get("post")
    sys.exit(f"restored: no bench {name} in {CONFIG.relative_to(ROOT)}")


def expand(path, depth=0):
    """Deck lines with the project's own .include files read in."""
    if depth > 10:
        sys.exit(f"restored: includes nest too deep at {path}")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = ROOT / words[1].strip("'\"")
            if not target.is_file():
                sys.exit(f"restored: {path.relative_to(ROOT)} includes a missing {words[1]}")
            lines += expand(target, depth + 1)
        else:
            lines.append(line)
    return lines


def run_bench(name, view, folder, header, netlist):
    """Run a sign-off deck bench in one view and return the figures it prints, as lines."""
    deck, post = bench_entry(name)

    # restore the resistor TC in a copy of the cells
    cells = netlist
    if view == "rtc":
        library = rtc.write_rtc_library(folder)
        cells = folder / "cells_rtc.spice"
        cells.write_text(f".include {library}\n" + rtc.rtc_netlist(netlist.read_text()))

    # drop the deck's title and .end, then run it on those cells
    body = [line for line in expand(deck)[1:] if line.strip().lower() != ".end"]
    text = "\n".join([f"* {name} in the {view} view", f".include {header}",
                      f".include {cells}", *body, ".end", ""])
    print(f"restored: running {deck.relative_to(ROOT)} in the {view} view", file=sys.stderr)
    values = run(folder, "run", text)
    errors = [line for line in (folder / "run.out").read_text().splitlines() if ERROR.search(line)]
    if errors:
        sys.exit(f"restored: ngspice reported {errors[0].strip()}; see {folder / 'run.out'}")
    lines = [f"{key} = {value:.10g}" for key, value in values.items()]

    # the bench's own post-processing, on this run's folder
    if post:
        result = subprocess.run(shlex.split(post), cwd=ROOT, capture_output=True, text=True,
                                env=dict(os.environ, SIGNOFF_DIR=str(folder)))
        lines += result.stdout.splitlines()
        sys.stderr.write(result.stderr)
        if result.returncode != 0:
            sys.stdout.write("\n".join(lines) + "\n")
            sys.exit(f"restored: {post} failed with exit code {result.returncode}")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench")
    parser.add_argument("--view", choices=("rtc", "plain"), default="rtc")
    arguments = parser.parse_args()
    folder, header, netlist = environment()
    for line in run_bench(arguments.bench, arguments.view, folder, header, netlist):
        print(line)


if __name__ == "__main__":
    main()
