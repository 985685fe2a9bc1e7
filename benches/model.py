"""Model bench"""
import json
import os
import re
import sys
import time

import numpy as np

from restored import expand
from simulate import ROOT, SOLVER, currents, deck, environment, millivolts, run, set_inputs, solve_lines, supplies

from grove_bias import measure, model, rtc
from grove_bias.trim import trim_code

TARGET = 10e-6
TEMPS = (-40, -20, 0, 27, 50, 75, 100, 125)
CODES = range(64)
BAND = 0.01

# output 0 either side of the corner's vout, for the output conductance
OUTPUT_SWING = 0.5

# wake bench timing: PD falls from 1.0 to 1.02 us and crosses VDD/2 half-way
RELEASE = 1.0e-6
ENABLE = 1.01e-6
WAKE_START = 1.02e-6
RAMP_END = 100e-6

# ramp record before this is the output caps charging from 0 V through 100 ohm
RAMP_FIT_START = 1e-6

CORE = "xdut.xopen.xcore"
REPLICA_AMPS = {"ptat": "1.2u", "vbe": "3.8u"}
PINS = " ".join(f"o{output}" for output in range(8))
STARTED = time.monotonic()


def progress(text):
    print(f"model: {time.monotonic() - STARTED:6.1f} s  {text}", file=sys.stderr, flush=True)


def fail(text):
    sys.exit(f"model: {text}")


def corner():
    """Supply and temperature of the corner this run stands for."""
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        fail("SIGNOFF_VDD and SIGNOFF_TEMP must be set: run this through signoff")


# trim supply, supply range and output voltage of the corner
VNOM, VMIN, VMAX, VOUT = supplies()
SUPPLIES = (VMIN, VNOM, VMAX)
OUTPUT_VOLTS = (VOUT - OUTPUT_SWING, VOUT + OUTPUT_SWING)


# transistor decks

def replicas(view):
    """R_PTAT and R_VBE replicas at the sizes drawn in the core, each near its drop.

    The sizes are read from the core's schematic, which the layout is drawn
    from, so that the core current is read with the resistors the core holds.
    """
    sizes = {}
    for line in (ROOT / "cells/gb_core.sp").read_text().splitlines():
        words = line.split(" $ ")[0].split()
        if words and words[0] in ("xrptat", "xrvbe1"):
            sizes[words[0]] = " ".join(words[4:])
    if set(sizes) != {"xrptat", "xrvbe1"}:
        fail("cells/gb_core.sp has no xrptat or xrvbe1 line")
    text = "\n".join([
        "* core resistor replicas",
        f"xrep_ptat rep_ptat 0 0 {sizes['xrptat']}",
        f"irep_ptat 0 rep_ptat {REPLICA_AMPS['ptat']}",
        f"xrep_vbe rep_vbe 0 0 {sizes['xrvbe1']}",
        f"irep_vbe 0 rep_vbe {REPLICA_AMPS['vbe']}",
    ])
    return rtc.rtc_netlist(text) if view == "rtc" else text


def setup(temp, code, vdd, vout=VOUT):
    return [f"set temp = {temp}"] + set_inputs(code, vdd) + [f"alter vo0 dc = {vout}"]


def point_lines(tag, lines):
    """A seeded solve and its extra prints: core current, supply current, output 0."""
    core = (f"v({CORE}.b) / (v(rep_vbe) / {REPLICA_AMPS['vbe']}) + "
            f"(v({CORE}.b) - v({CORE}.e8)) / (v(rep_ptat) / {REPLICA_AMPS['ptat']})")
    return solve_lines(tag, lines) + [
        f"let {tag}_core = {core}", f"print {tag}_core",
        f"let {tag}_idd = -i(vdd)", f"print {tag}_idd",
        f"let {tag}_out0 = -i(vo0)", f"print {tag}_out0",
        f"let {tag}_vout0 = v(o0)", f"print {tag}_vout0",
    ]


def start_file(folder, osdi=None):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", "set numdgt=10"]
    if osdi is not None:
        lines.insert(0, f"osdi {osdi}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, name, text, osdi=None):
    start_file(folder, osdi)
    return run(folder, name, text, start_file=False)


def value(values, name):
    try:
        return values[name]
    except KeyError:
        fail(f"a run printed no {name}")


def sweep_tag(temp, vdd):
    return f"t{int(round(temp)) + 40}v{millivolts(vdd)}"


def output_tag(vout):
    return f"g{millivolts(vout)}"


def transistor_codes(folder, header, cells, view, vdd, temp, power_down):
    """Codes 0 to 63 and output 0 at other voltages, at 27 C and the trim supply; PD high at the corner."""
    control = []
    for code in CODES:
        control += point_lines(f"c{code}", setup(27, code, VNOM))
    for vout in OUTPUT_VOLTS:
        control += point_lines(output_tag(vout), setup(27, 32, VNOM, vout))

    # PD high: every block off, so no operating-point check applies
    if power_down:
        control += [f"set temp = {temp}"] + set_inputs(32, vdd) + [
            f"alter vpd dc = {0.8 * vdd}", "op", "let pd_idd = -i(vdd)", "print pd_idd"]
    progress(f"{view}: {len(CODES) + len(OUTPUT_VOLTS) + power_down} solves of codes, output voltage and PD")
    values = simulate(folder, f"{view}_codes", deck(header, cells, ROOT / "cells/grove_bias.sp", replicas(view),
                                                    "\n".join(control), VNOM))
    low, high = (output_tag(vout) for vout in OUTPUT_VOLTS)
    for tag in (low, high):
        currents(values, tag)
    blocks = {
        "codes": np.array([currents(values, f"c{code}") for code in CODES]),
        "code_core": np.array([value(values, f"c{code}_core") for code in CODES]),
        "vout0": np.array([value(values, f"{tag}_vout0") for tag in (low, "c32", high)]),
        "out0": np.array([value(values, f"{tag}_out0") for tag in (low, "c32", high)]),
    }
    if power_down:
        blocks["ipd"] = value(values, "pd_idd")
    return blocks


def transistor_sweep(folder, header, cells, view, code, vdd, temp):
    """Every output and the core current over the temperature and supply sweep at one code.

    The core's current does not depend on the code (the trim steers its unused
    sections to a dump, so the core sees the same load at every code), so the
    sweep at the trimmed code serves both the core fit and the comparison.
    """
    points = [(temp_c, supply) for temp_c in TEMPS for supply in SUPPLIES]
    control = []
    for temp_c, supply in points:
        control += point_lines(sweep_tag(temp_c, supply), setup(temp_c, code, supply))
    idle = sweep_tag(temp, vdd) if (temp, vdd) in points else "idle"
    if idle == "idle":
        control += point_lines(idle, setup(temp, code, vdd))
    progress(f"{view}: sweep of {len(points) + (idle == 'idle')} solves at code {code}")
    values = simulate(folder, f"{view}_sweep", deck(header, cells, ROOT / "cells/grove_bias.sp", replicas(view),
                                                    "\n".join(control), VNOM))
    currents(values, idle)
    return {
        "temps": np.array([point[0] for point in points], dtype=float),
        "vdds": np.array([point[1] for point in points]),
        "core": np.array([value(values, f"{sweep_tag(*point)}_core") for point in points]),
        "iq": value(values, f"{idle}_idd"),
        "outputs": np.array([[currents(values, sweep_tag(temp_c, supply)) for temp_c in TEMPS]
                             for supply in SUPPLIES]),
    }


def transistor_transient(folder, header, cells, view, bench):
    """The wake or ramp_slow deck on these cells, with the supply current recorded."""
    lines = [line for line in expand(ROOT / f"benches/{bench}.sp")[1:] if line.strip().lower() != ".end"]
    body = "\n".join(lines)
    edits = [
        (r"^save i\(vo0\)", "save i(vdd) i(vo0)"),
        (r"\bsettle_dc\.txt\b", f"{bench}_dc.txt"),
        (r"\bsettle_tran\.txt\b", f"{bench}_tran.txt"),
        (r"^\.endc$", f"let idd = -i(vdd)\nwrdata {bench}_supply.txt idd\n.endc"),
    ]
    for pattern, replacement in edits:
        body, count = re.subn(pattern, replacement, body, flags=re.M)
        if count != 1:
            fail(f"benches/{bench}.sp: expected one match of {pattern!r}, found {count}")
    if view == "rtc":
        body = rtc.rtc_netlist(body)
    text = "\n".join([f"* {bench} for the model bench", f".include {header}", f".include {cells}", SOLVER, body,
                      ".end", ""])
    progress(f"transistors: {bench} transient")
    simulate(folder, f"tr_{bench}", text)
    dc = np.loadtxt(folder / f"{bench}_dc.txt", ndmin=2)[0, 1::2]
    tran = np.loadtxt(folder / f"{bench}_tran.txt", ndmin=2)
    supply = np.loadtxt(folder / f"{bench}_supply.txt", ndmin=2)
    if dc.size != 9 or tran.shape[1] != 24 or supply.shape != (tran.shape[0], 2):
        fail(f"{bench}: unexpected record shapes {dc.shape}, {tran.shape} and {supply.shape}")
    return {"final": dc[:8], "time": tran[:, 0], "outputs": tran[:, 1:16:2], "idd": supply[:, 1]}


# model decks

def model_deck(card, sources, control):
    return "\n".join([
        "* grove_bias model run",
        f".include {card}",
        f"nmodel vdd 0 pd_pin tr0 tr1 tr2 tr3 tr4 tr5 {PINS} {model.MODEL_NAME}",
        f".param vout={VOUT}",
        f".include {ROOT / 'benches/outputs.sp'}",
        sources,
        ".control",
        control,
        ".endc",
        ".end",
        "",
    ])


def static_sources():
    lines = [f"vdd vdd 0 {VNOM}", "vpd pds 0 1.0", "rpd pds pd_pin 10k"]
    for bit in range(6):
        lines += [f"vt{bit} ts{bit} 0 1.0", f"rt{bit} ts{bit} tr{bit} 10k"]
    return "\n".join(lines)


def model_points(folder, osdi, card, name, points):
    """Model outputs at (tag, temp, code, vdd) points."""
    control = []
    for tag, temp_c, code, supply in points:
        control += setup(temp_c, code, supply) + ["op"]
        for output in range(8):
            control += [f"let {tag}_o{output} = -i(vo{output})", f"print {tag}_o{output}"]
    values = simulate(folder, name, model_deck(card, static_sources(), "\n".join(control)), osdi)
    return {tag: np.array([value(values, f"{tag}_o{output}") for output in range(8)]) for tag, *_ in points}


def model_sweep(folder, osdi, card, name, code):
    points = [(sweep_tag(temp_c, supply), temp_c, code, supply) for temp_c in TEMPS for supply in SUPPLIES]
    result = model_points(folder, osdi, card, name, points)
    return np.array([[result[sweep_tag(temp_c, supply)] for temp_c in TEMPS] for supply in SUPPLIES])


def model_transient(folder, osdi, card, bench, vdd):
    """The model through the wake or ramp_slow stimulus."""
    low, high = 0.2 * vdd, 0.8 * vdd
    if bench == "wake":
        sources = [f"vdd vdd 0 {vdd}", f"vpd pds 0 dc {low} pwl(0 {high} 1u {high} 1.02u {low})"]
        sources += [f"vt{bit} ts{bit} 0 {high if bit == 5 else low}" for bit in range(6)]
        analysis = "tran 5n 16u 0 10n"
    else:
        sources = [f"vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})", f"vpd pds 0 dc {low} pwl(0 0 100u {low})"]
        sources += [f"vt{bit} ts{bit} 0 dc {high if bit == 5 else low} pwl(0 0 100u {high if bit == 5 else low})"
                    for bit in range(6)]
        analysis = "tran 20n 115u 0 20n uic"
    sources += ["rpd pds pd_pin 10k"] + [f"rt{bit} ts{bit} tr{bit} 10k" for bit in range(6)]
    outputs = " ".join(f"m{output}" for output in range(8))
    control = ["op"] + [f"let m{output} = -i(vo{output})" for output in range(8)] + [
        f"wrdata model_{bench}_dc.txt {outputs}", analysis] + [
        f"let m{output} = -i(vo{output})" for output in range(8)] + [
        "let idd = -i(vdd)", f"wrdata model_{bench}_tran.txt {outputs} idd"]
    progress(f"model: {bench} transient")
    simulate(folder, f"model_{bench}", model_deck(card, "\n".join(sources), "\n".join(control)), osdi)
    dc = np.loadtxt(folder / f"model_{bench}_dc.txt", ndmin=2)[0, 1::2]
    tran = np.loadtxt(folder / f"model_{bench}_tran.txt", ndmin=2)
    if dc.size != 8 or tran.shape[1] != 18:
        fail(f"model {bench}: unexpected record shapes {dc.shape} and {tran.shape}")
    return {"final": dc, "time": tran[:, 0], "outputs": tran[:, 1:16:2], "idd": tran[:, 17]}


# figures

def settle_us(record, start):
    """Worst output's last entry into 1% of its DC point after start, in microseconds."""
    times = []
    for output in range(8):
        try:
            times.append(measure.settling_time(record["time"], record["outputs"][:, output],
                                               record["final"][output], band=BAND, t0=start))
        except measure.SettleError as error:
            progress(f"output {output} not settled by the end of the record: {error}")
            times.append(record["time"][-1] - start)
    return 1e6 * max(times)


def fit_dc(blocks, dynamic=None):
    """Core, trim, sink and output parameters from the block solves.

    With the dynamic parameters given, the core is fitted through the chain's
    DC level, since the model's DC output carries it at every supply.
    """
    params = {}
    level = np.ones_like(blocks["vdds"])
    if dynamic is not None:
        level = model.enabled_state(blocks["vdds"], dynamic)
    params.update(model.fit_core(blocks["temps"], blocks["vdds"], blocks["core"] / level, VNOM))
    params["nfix"] = model.fit_trim(list(CODES), blocks["codes"])
    params["ksink"] = model.fit_sink(blocks["codes"][32], blocks["code_core"][32], params["nfix"])
    params["gout"] = model.fit_gout(blocks["vout0"], blocks["out0"])
    params["vout0"] = VOUT
    return params


def fit_dynamic(blocks, wake, ramp, kv, vdd):
    """Chain, headroom and supply parameters from the transients."""
    after = wake["time"] >= ENABLE
    chain = model.fit_wake(wake["time"][after] - ENABLE, wake["outputs"][after].mean(axis=1),
                           wake["final"].mean())
    progress(f"wake chain: tau1 {chain['tau1'] * 1e6:.3g} us, tau2 {chain['tau2'] * 1e6:.3g} us, "
             f"w0 {chain['w0']:.4g} rad/s, zeta {chain['zeta']:.3g}")
    keep = ramp["time"] >= RAMP_FIT_START
    time_ramp = ramp["time"][keep]
    supply = np.minimum(time_ramp / RAMP_END, 1.0) * vdd
    output = ramp["outputs"][keep].mean(axis=1)
    rate = model.fit_supply_rate(time_ramp, supply, output, ramp["final"].mean(), kv=kv, vnom=VNOM)
    head = model.fit_headroom(supply, output, ramp["final"].mean(), time=time_ramp, chain=chain, kv=kv, vnom=VNOM,
                              rate=rate, full=VMIN)
    progress(f"headroom: von {head['von']:.4g} V, vw {head['vw']:.3g} V; supply rate: ksupply "
             f"{rate['ksupply']:.4g} /V, tsupply {rate['tsupply'] * 1e6:.3g} us")

    # charge at release beyond the idle current
    charge = model.wake_charge(wake["time"], wake["idd"], RELEASE)
    iq, ipd = blocks["iq"], blocks["ipd"]
    qwake = model.fit_qwake(charge - ipd * (ENABLE - RELEASE), iq, ipd, chain["tau1"],
                            wake["time"][-1] - ENABLE)
    return {**chain, **head, **rate, "iq": iq, "ipd": ipd, "qwake": qwake}


def view_fit(folder, header, cells, view, vdd, temp, dynamic=None):
    """Block solves, fit and transistor sweep of one view.

    Without dynamic, the wake and ramp transients are run and fitted too.
    """
    blocks = transistor_codes(folder, header, cells, view, vdd, temp, dynamic is None)
    code = trim_code(blocks["codes"][32][0])
    progress(f"{view}: transistors trim to code {code}")
    sweep = transistor_sweep(folder, header, cells, view, code, vdd, temp)
    blocks.update({key: sweep[key] for key in ("temps", "vdds", "core", "iq")})
    records = None
    if dynamic is None:
        records = (transistor_transient(folder, header, cells, view, "wake"),
                   transistor_transient(folder, header, cells, view, "ramp_slow"))
        dynamic = fit_dynamic(blocks, *records, fit_dc(blocks)["kv"], vdd)
    params = {**fit_dc(blocks, dynamic), **dynamic}
    return code, params, sweep["outputs"], records


def main():
    folder, header, netlist = environment()
    vdd, temp = corner()

    # restored view: resistor TC from the kit's original card, probe replicas too
    library = rtc.write_rtc_library(folder, view="original")
    cells_rtc = folder / "cells_rtc.spice"
    cells_rtc.write_text(f".include {library}\n" + rtc.rtc_netlist(netlist.read_text(), "original"))
    try:
        code, params, sweep, (wake, ramp) = view_fit(folder, header, cells_rtc, "rtc", vdd, temp)
        card = model.write_card(folder / "model_params.spice", params)
        osdi = model.compile_model(folder)
        progress(f"compiled {osdi.name}")

        # model at the transistors' code, and its own trim
        model_at_code = model_sweep(folder, osdi, card, "model_sweep", code)
        trim_point = model_points(folder, osdi, card, "model_trim", [("trim", 27, 32, VNOM)])["trim"]
        model_code = trim_code(trim_point[0])
        model_trimmed = model_sweep(folder, osdi, card, "model_trimmed", model_code)
        model_wake = model_transient(folder, osdi, card, "wake", vdd)
        model_ramp = model_transient(folder, osdi, card, "ramp_slow", vdd)
        err = model.compare(model_at_code, sweep)

        # plain view, DC only, with the restored view's dynamics
        dynamic = {key: params[key] for key in ("tau1", "tau2", "w0", "zeta", "von", "vw", "ksupply", "tsupply",
                                                "iq", "ipd", "qwake")}
        plain_code, plain_params, plain_sweep, _ = view_fit(folder, header, netlist, "plain", vdd, temp, dynamic)
        plain_card = model.write_card(folder / "model_params_plain.spice", plain_params)
        err_plain = model.compare(model_sweep(folder, osdi, plain_card, "model_plain_sweep", plain_code), plain_sweep)
    except (ValueError, model.CompileError, rtc.KitError) as error:
        fail(str(error))

    # settling and charge, model against transistors
    t_wake = settle_us(model_wake, WAKE_START)
    t_wake_tr = settle_us(wake, WAKE_START)
    t_ramp = settle_us(model_ramp, RAMP_END)
    t_ramp_tr = settle_us(ramp, RAMP_END)
    charge = model.wake_charge(model_wake["time"], model_wake["idd"], RELEASE)
    charge_tr = model.wake_charge(wake["time"], wake["idd"], RELEASE)

    # the model's own trimmed accuracy, drift at the trim supply
    trimmed_err = measure.worst_error_pct(model_trimmed.reshape(-1, 8), TARGET)
    middle = SUPPLIES.index(VNOM)
    drift = max(measure.box_drift_ppm_c(TEMPS, model_trimmed[middle][:, output]) for output in range(8))

    (folder / "model_params.json").write_text(json.dumps({
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd, "temp": temp,
        "restored": params, "plain": plain_params,
        "code": code, "code_plain": plain_code, "code_model": model_code,
    }, indent=2) + "\n")

    print(f"code = {code}")
    print(f"code_model = {model_code}")
    print(f"err_pct = {err:.6g}")
    print(f"err_plain_pct = {err_plain:.6g}")
    print(f"t_wake_us = {t_wake:.6g}")
    print(f"t_wake_tr_us = {t_wake_tr:.6g}")
    print(f"wake_diff_us = {abs(t_wake - t_wake_tr):.6g}")
    print(f"t_ramp_us = {t_ramp:.6g}")
    print(f"t_ramp_tr_us = {t_ramp_tr:.6g}")
    print(f"ramp_diff_us = {abs(t_ramp - t_ramp_tr):.6g}")
    print(f"charge_nc = {charge * 1e9:.6g}")
    print(f"charge_tr_nc = {charge_tr * 1e9:.6g}")
    print(f"charge_diff_pct = {100 * abs(charge - charge_tr) / charge_tr:.6g}")
    print(f"trimmed_err_pct = {trimmed_err:.6g}")
    print(f"drift_ppm_c = {drift:.6g}")
    progress("done")


if __name__ == "__main__":
    main()
