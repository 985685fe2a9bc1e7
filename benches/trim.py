"""Trim bench"""
import sys

from simulate import ROOT, currents, deck, environment, run, set_inputs, solve_lines, supplies

from grove_bias import measure
from grove_bias.trim import trim_code

TARGET = 10e-6


def main():
    folder, header, netlist = environment()
    vnom = supplies()[0]

    # every code as a DC solve, each seeded by the one before
    control = []
    for code in range(64):
        control += solve_lines(f"c{code}", ["set temp = 27"] + set_inputs(code, vnom))
    print(f"trim: solving codes 0 to 63 at 27 C and {vnom:g} V", file=sys.stderr)
    values = run(folder, "codes", deck(header, netlist, ROOT / "cells/grove_bias.sp", "", "\n".join(control), vnom))
    output0 = [currents(values, f"c{code}")[0] for code in range(64)]

    # production trim on output 0 at code 32
    code = trim_code(output0[32])
    print(f"code = {code}")
    print(f"untrimmed_err_pct = {100 * abs(output0[32] - TARGET) / TARGET:.6g}")
    print(f"err_pct = {100 * abs(output0[code] - TARGET) / TARGET:.6g}")
    print(f"reversals = {measure.reversals(output0)}")
    print(f"span_pct = {measure.span_pct(output0):.6g}")
    print(f"lsb_pct = {measure.mean_step_pct(output0):.6g}")


if __name__ == "__main__":
    main()
