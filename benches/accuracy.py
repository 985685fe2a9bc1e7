"""Accuracy bench"""
import sys

from simulate import ROOT, currents, deck, environment, millivolts, run, set_inputs, solve_lines, supplies

from grove_bias import measure, rtc
from grove_bias.trim import trim_code

TARGET = 10e-6
TEMPS = (-40, -20, 0, 27, 50, 75, 100, 125)


def view(folder, header, netlist, name, vnom, vmin, vmax):
    """Trim one part in one view at vnom, then sweep it over vmin to vmax; return its figures."""
    top = ROOT / "cells/grove_bias.sp"

    # trim at 27 C and the trim supply with the production function
    control = solve_lines("trim", ["set temp = 27"] + set_inputs(32, vnom))
    values = run(folder, f"{name}_trim", deck(header, netlist, top, "", "\n".join(control), vnom))
    code = trim_code(currents(values, "trim")[0])
    print(f"accuracy: {name} view trims to code {code}", file=sys.stderr)

    # sweep temperature and supply at that code
    points = [(temp, vdd, f"t{temp + 40}v{millivolts(vdd)}") for temp in TEMPS for vdd in (vmin, vnom, vmax)]
    control = []
    for temp, vdd, tag in points:
        control += solve_lines(tag, [f"set temp = {temp}"] + set_inputs(code, vdd))
    values = run(folder, f"{name}_sweep", deck(header, netlist, top, "", "\n".join(control), vnom))
    sweep = {(temp, vdd): currents(values, tag) for temp, vdd, tag in points}

    # worst output over the box, drift at the trim supply
    err = measure.worst_error_pct([sweep[key] for key in sweep], TARGET)
    drift = max(
        measure.box_drift_ppm_c(TEMPS, [sweep[(temp, vnom)][output] for temp in TEMPS])
        for output in range(8))
    return code, err, drift


def main():
    folder, header, netlist = environment()
    vnom, vmin, vmax, _ = supplies()

    # the combined card's view gates no row, so it runs only when named (make combined)
    views = sys.argv[1:] or ["plain", "original"]
    unknown = set(views) - {"plain", "original", "combined"}
    if unknown:
        sys.exit(f"accuracy: unknown view {', '.join(sorted(unknown))}")

    # plain view: the kit as ngspice reads it
    if "plain" in views:
        code, err, drift = view(folder, header, netlist, "plain", vnom, vmin, vmax)
        print(f"code = {code}")
        print(f"err_pct = {err:.6g}")
        print(f"drift_ppm_c = {drift:.6g}")

    # restored views: res_xhigh_po with a card's tc1 and tc2, written into the run folder
    for view_name, tag in (("original", "rtc"), ("combined", "combined")):
        if view_name not in views:
            continue
        library = rtc.write_rtc_library(folder, view=view_name)
        copy = folder / f"cells_{tag}.spice"
        copy.write_text(f".include {library}\n" + rtc.rtc_netlist(netlist.read_text(), view_name))
        code, err, drift = view(folder, header, copy, tag, vnom, vmin, vmax)
        print(f"code_{tag} = {code}")
        print(f"err_{tag}_pct = {err:.6g}")
        print(f"drift_{tag}_ppm_c = {drift:.6g}")


if __name__ == "__main__":
    main()
