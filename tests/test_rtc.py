"""Restored-TC copy of res_xhigh_po."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from grove_bias import rtc

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# w = 1, l = 20 at tt, in ohms: the kit as ngspice reads it, then the flat value times
# the original card's factor (1.1069575, 0.9970708, 0.88) and the combined card's
KIT_FLAT = {-40: 42.39e3, 27: 42.40e3, 125: 42.37e3}
RESTORED = {-40: 46.93e3, 27: 42.28e3, 125: 37.29e3}
COMBINED = {-40: 49.65e3, 27: 42.19e3, 125: 33.08e3}


def installed_kit():
    """The installed kit; a missing PDK_ROOT fails the test."""
    return rtc.kit_root()


def fake_kit(folder, models_text=None, wrappers_text=None, original_text=None):
    """Kit tree holding the three files the reader uses."""
    kit = installed_kit()
    for name, text in ((rtc.MODELS_FILE, models_text), (rtc.WRAPPERS_FILE, wrappers_text),
                       (rtc.ORIGINAL_FILE, original_text)):
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text if text is not None else (kit / name).read_text())
    return folder


def tc_factor(card, temperature, sheet=2000.0):
    """Evaluate the card's TC polynomial at a temperature."""
    names = {"sw_sky130_fd_pr__res_xhigh_po_rs": sheet}
    tc1 = eval(card.tc1, {"__builtins__": {}}, names)
    tc2 = eval(card.tc2, {"__builtins__": {}}, names)
    delta = temperature - float(card.tnom)
    return 1 + tc1 * delta + tc2 * delta ** 2


# kit parse

def test_original_card():
    print("rtc: original card read from the installed kit and written for the combined set")
    card = rtc.read_original_card(installed_kit())
    assert float(card.tc2) == 2.7e-6
    assert float(card.tnom) == 25
    assert tc_factor(card, 25) == 1
    assert tc_factor(card, -40) == pytest.approx(1.1069575, rel=1e-9)
    assert tc_factor(card, 125) == pytest.approx(0.88, rel=1e-9)

    # the corner slope follows the sheet's deviation, not the sheet itself
    slope = {sheet: (tc_factor(card, 26, sheet) - tc_factor(card, 24, sheet)) / 2
             for sheet in (1700.0, 2000.0, 2300.0)}
    assert slope[2000.0] == pytest.approx(-1.47e-3, rel=1e-9)
    assert slope[2300.0] == pytest.approx(-1.62e-3, rel=1e-9)
    assert slope[1700.0] == pytest.approx(-1.32e-3, rel=1e-9)
    assert rtc.view_card("combined", installed_kit()).tc1.replace(" ", "") == \
        "-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs"
    with pytest.raises(ValueError, match="unknown view"):
        rtc.view_card("nokit", installed_kit())


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^\+ tc1 = -1\.47e-3$", "+ tc1 = -1.57e-3", "disagree"),
    (r"^\+ tc2 = 2\.7e-6$", "+ tc2 = 2.9e-6", "disagree"),
    (r"^\+ tc1 = -1\.47e-3$", "", "no tc1"),
    (r"-5e-7\*sky130_fd_pr__res_xhigh_po__var_mult\*rsheet", "-0*rsheet", "no corner slope"),
    (r"-5e-7\*sky130_fd_pr__res_xhigh_po__var_mult\*rsheet",
     "-5e-7*sky130_fd_pr__res_xhigh_po__var_mult**2*rsheet", "not linear"),
    (r"-5e-7\*sky130_fd_pr__res_xhigh_po__var_mult", "-5e-7*nokit_var", "cannot be evaluated"),
    (r"^\+ rsheet = 2000\.0$", "+ rsheet = x2000", "rsheet"),
    (r"^rbody t1 t2 r", "rmain t1 t2 r", "rbody"),
    (r"^\.model resbody.*$", "", "cards"),
])
def test_garbled_original_card(tmp_path, pattern, replacement, message):
    print(f"rtc: garbled original card ({message})")
    text = garble((installed_kit() / rtc.ORIGINAL_FILE).read_text(), pattern, replacement)
    kit = fake_kit(tmp_path, original_text=text)
    with pytest.raises(rtc.KitError, match=re.escape(message)):
        rtc.rtc_library(kit)
    assert "resbody" in rtc.rtc_library(kit, view="combined")


def test_missing_original_card(tmp_path):
    print("rtc: missing original card fails clearly")
    kit = fake_kit(tmp_path)
    (kit / rtc.ORIGINAL_FILE).unlink()
    with pytest.raises(rtc.KitError, match="missing"):
        rtc.rtc_library(kit)


def test_parse_installed_kit():
    print("rtc: body card read from the installed kit")
    subcircuit, card = rtc.read_resistor(installed_kit())
    assert subcircuit.name == rtc.BASE
    assert card.tc1.replace(" ", "") == "-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs"
    assert float(card.tc2) == 2.7e-6
    assert float(card.tnom) == 25
    assert tc_factor(card, 125) == pytest.approx(1 - 2.47e-3 * 100 + 2.7e-6 * 100 ** 2)

    wrappers = rtc.read_wrappers(installed_kit())
    assert [wrapper.name for wrapper in wrappers] == list(rtc.WRAPPERS)


def test_library_text(tmp_path):
    print("rtc: restored copy carries the card's expressions")
    target = rtc.write_rtc_library(tmp_path, installed_kit())
    assert target == tmp_path / "res_xhigh_po_rtc.spice"
    text = target.read_text()
    card = rtc.read_original_card(installed_kit())

    # every subcircuit is a renamed copy, closed by its own .ends
    defined = re.findall(r"^\.subckt\s+(\S+)", text, flags=re.MULTILINE)
    closed = re.findall(r"^\.ends\s+(\S+)", text, flags=re.MULTILINE)
    expected = [rtc.BASE + "_rtc"] + [name + "_rtc" for name in rtc.WRAPPERS]
    assert defined == expected
    assert closed == expected

    # body expression times the TC polynomial, with tc1 on the sheet's deviation
    factor = ("(1+(-0.00147+(-5e-07)*(sw_sky130_fd_pr__res_xhigh_po_rs-2000))*(temper-(25))"
              "+(2.7e-06)*(temper-(25))**2)")
    joined = re.sub(r"\n\+", " ", text)
    body = re.search(r"^rbody t1 t2 resbody r = \{\((.*)\)\*\s+(\(1\+.*\))\}$", joined,
                     flags=re.MULTILINE)
    assert body is not None
    assert body.group(2) == factor
    assert "rbody*(1-bp2+bp2*sqrt(" in body.group(1)
    assert re.search(r"^\.model resbody r tc1 = 0 tc2 = 0 tnom = 25$", text, flags=re.MULTILINE)
    assert "-4.3e-4" in text

    # wrappers call the restored base
    for width in rtc.WIDTHS:
        assert re.search(rf"^x0 r0 r1 sub {rtc.BASE}_rtc l=l w={width.replace('p', '.')} ",
                         text, flags=re.MULTILINE)

    # the polynomial gives the card's TC at the corners of the range
    assert tc_factor(card, -40) == pytest.approx(1.1069575, rel=1e-9)
    assert tc_factor(card, 125) == pytest.approx(0.88, rel=1e-9)


def test_combined_library_text(tmp_path):
    print("rtc: combined view carries the combined card as written")
    target = rtc.write_rtc_library(tmp_path, installed_kit(), view="combined")
    assert target == tmp_path / "res_xhigh_po_cmb.spice"
    text = target.read_text()
    defined = re.findall(r"^\.subckt\s+(\S+)", text, flags=re.MULTILINE)
    assert defined == [rtc.BASE + "_cmb"] + [name + "_cmb" for name in rtc.WRAPPERS]
    assert ("(1+(-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(temper-(25))"
            "+(2.7e-6)*(temper-(25))**2)") in re.sub(r"\n\+ ", " ", text)
    _, card = rtc.read_resistor(installed_kit())
    assert tc_factor(card, -40) == pytest.approx(1.1719575, rel=1e-9)
    assert tc_factor(card, 125) == pytest.approx(0.78, rel=1e-9)


def test_written_into_run_folder_only(tmp_path):
    print("rtc: output folder must exist and lie outside the kit and the sources")
    kit = installed_kit()
    with pytest.raises(ValueError, match="inside the kit"):
        rtc.write_rtc_library(kit / "sky130A", kit)
    with pytest.raises(ValueError, match="does not exist"):
        rtc.write_rtc_library(tmp_path / "missing", kit)
    for folder in (ROOT, ROOT / "tests" / "cases", ROOT / "grove_bias"):
        with pytest.raises(ValueError, match="inside the project"):
            rtc.write_rtc_library(folder, kit)
    assert list(tmp_path.iterdir()) == []
    assert not (CASES / "res_xhigh_po_rtc.spice").exists()


# missing or garbled kit

def test_missing_pdk_root(monkeypatch):
    print("rtc: missing PDK_ROOT fails clearly")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(rtc.KitError, match="PDK_ROOT"):
        rtc.rtc_library()
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(rtc.KitError, match="not a folder"):
        rtc.rtc_library()


def test_missing_kit_files(tmp_path):
    print("rtc: missing kit files fail clearly")
    with pytest.raises(rtc.KitError, match="missing"):
        rtc.rtc_library(tmp_path)
    kit = fake_kit(tmp_path / "kit")
    (kit / rtc.WRAPPERS_FILE).unlink()
    with pytest.raises(rtc.KitError, match="missing"):
        rtc.rtc_library(kit)


def test_garbled_fixture(tmp_path):
    print("rtc: made-up model file without tc1 fails")
    kit = fake_kit(tmp_path, models_text=(CASES / "garbled_models_resistors.spice").read_text())
    with pytest.raises(rtc.KitError, match="tc1"):
        rtc.rtc_library(kit)


def garble(text, pattern, replacement):
    changed, count = re.subn(pattern, replacement, text, count=1, flags=re.MULTILINE)
    assert count == 1
    return changed


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^\.ends sky130_fd_pr__res_xhigh_po$", "", "no .ends"),
    (r"^\.model resbody.*$", "", "cards"),
    (r"^(\.model resbody.*)$", r"\1\n\1", "cards"),
    (r"^rbody t1 t2 resbody", "rbody t1 t2 reshead", "resistors"),
    (r"tc2 = 2\.7e-6", "tc2 = 2.7e-6x", "tc2"),
    (r"tnom = 25$", "tnom = ", "tnom"),
    (r"tc1 = \{-1\.47e-3", "tc1 = {foo(-1.47e-3", "tc1"),
    (r"^\.subckt  sky130_fd_pr__res_xhigh_po ", ".subckt  nokit_res ", "not found"),
])
def test_garbled_kit_models(tmp_path, pattern, replacement, message):
    print(f"rtc: garbled model file ({message})")
    text = garble((installed_kit() / rtc.MODELS_FILE).read_text(), pattern, replacement)
    kit = fake_kit(tmp_path, models_text=text)
    with pytest.raises(rtc.KitError, match=re.escape(message)):
        rtc.rtc_library(kit)


def test_garbled_kit_wrappers(tmp_path):
    print("rtc: garbled wrapper file")
    text = (installed_kit() / rtc.WRAPPERS_FILE).read_text()
    kit = fake_kit(tmp_path / "a", wrappers_text=garble(
        text, r"^\.subckt sky130_fd_pr__res_xhigh_po_5p73 .*$", ""))
    with pytest.raises(rtc.KitError):
        rtc.rtc_library(kit)
    kit = fake_kit(tmp_path / "b", wrappers_text=garble(
        text, r"(sky130_fd_pr__res_xhigh_po) l=l w=0\.69", r"nokit_res l=l w=0.69"))
    with pytest.raises(rtc.KitError, match="0 times"):
        rtc.rtc_library(kit)


# netlist copy

def test_rename_netlist():
    print("rtc: every res_xhigh_po instance renamed, nothing else")
    source = (CASES / "rtc_netlist.spice").read_text()
    renamed = rtc.rtc_netlist(source).split("\n")
    original = source.split("\n")
    changed = {index for index, (old, new) in enumerate(zip(original, renamed)) if old != new}
    lines = dict(enumerate(renamed))
    assert lines[3] == "xr1 a n1 vss sky130_fd_pr__res_xhigh_po_1p41_rtc l=20"
    assert lines[5] == "+ vss sky130_fd_pr__res_xhigh_po_5p73_rtc"
    assert lines[7] == "XR3 n2 n3 VSS sky130_fd_pr__res_xhigh_po_0p69_rtc L=10"
    assert lines[8] == "xr4 n3 n4 vss sky130_fd_pr__res_xhigh_po_2p85_rtc l = 5"
    assert lines[9] == "xr5 n4 n5 vss sky130_fd_pr__res_xhigh_po_0p35_rtc params: l=8"
    assert lines[10] == "xr6 n5 b vss sky130_fd_pr__res_xhigh_po_rtc w=1 l=20"
    assert changed == {3, 5, 7, 8, 9, 10}
    combined = rtc.rtc_netlist(source, "combined").split("\n")
    assert combined[3] == "xr1 a n1 vss sky130_fd_pr__res_xhigh_po_1p41_cmb l=20"
    with pytest.raises(ValueError, match="unknown view"):
        rtc.rtc_netlist(source, "nokit")

    _, count = rtc.rename_instances(source, {name: name + "_rtc"
                                             for name in (rtc.BASE,) + rtc.WRAPPERS})
    assert count == 6


def test_rename_refuses_netlist_without_resistor():
    print("rtc: a netlist with nothing to rename is refused")
    with pytest.raises(ValueError, match="no res_xhigh_po"):
        rtc.rtc_netlist("xm1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n")
    with pytest.raises(ValueError):
        rtc.rtc_netlist(None)


# command line

def test_command_line(tmp_path):
    print("rtc: command line writes the copy and the netlist copy")
    netlist = tmp_path / "cells.spice"
    shutil.copy(CASES / "rtc_netlist.spice", netlist)
    run = tmp_path / "run"
    run.mkdir()
    result = subprocess.run(
        [sys.executable, "-m", "grove_bias.rtc", str(run), "--netlist", str(netlist)],
        cwd=ROOT, capture_output=True, text=True, env={**os.environ, "PDK_ROOT": str(installed_kit())})
    assert result.returncode == 0, result.stderr
    assert (run / "res_xhigh_po_rtc.spice").is_file()
    assert "sky130_fd_pr__res_xhigh_po_1p41_rtc" in (run / "cells_rtc.spice").read_text()

    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run([sys.executable, "-m", "grove_bias.rtc", str(run)],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert "PDK_ROOT" in result.stderr


# simulation

def read_figures(log):
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"^(r_\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def test_simulated_copy(tmp_path):
    print("rtc: restored copy simulated at tt, -40, 27 and 125 C")
    signoff = shutil.which("signoff")
    assert signoff is not None, "signoff is not installed"

    # lay out a scratch project that uses the project's own corners
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "grove_bias.limits.toml", tmp_path / "signoff")
    shutil.copy(CASES / "rtc_sim.toml", tmp_path)
    shutil.copy(CASES / "rtc_sim.sp", tmp_path)
    rtc.write_rtc_library(tmp_path, installed_kit())
    rtc.write_rtc_library(tmp_path, installed_kit(), view="combined")

    result = subprocess.run(
        [signoff, "sim", "rtc_sim.toml", "rtc", "--corner", "tt", "--at", "temp=-40,27,125",
         "-j", "1"],
        cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr

    runs = tmp_path / "build" / "signoff" / "rtc_check.sim.rtc" / "spec" / "rtc"
    for temperature in (-40, 27, 125):
        log = runs / f"tt_temp_{float(temperature)}" / "run.log"
        assert log.is_file(), f"no run log at {temperature} C"
        figures = read_figures(log)
        assert set(figures) == {"r_kit", "r_rtc", "r_cmb", "r_wrap_kit", "r_wrap_rtc"}, log.read_text()
        print(f"rtc: {temperature} C kit {figures['r_kit']:.0f} ohm, "
              f"original card {figures['r_rtc']:.0f} ohm, combined card {figures['r_cmb']:.0f} ohm")

        # the kit stays flat and each copy follows its card
        assert figures["r_kit"] == pytest.approx(KIT_FLAT[temperature], rel=1e-3)
        assert figures["r_rtc"] == pytest.approx(RESTORED[temperature], rel=1e-3)
        assert figures["r_cmb"] == pytest.approx(COMBINED[temperature], rel=1e-3)
        assert figures["r_wrap_rtc"] / figures["r_wrap_kit"] == pytest.approx(
            figures["r_rtc"] / figures["r_kit"], rel=2e-3)
