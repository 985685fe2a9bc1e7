"""Supply current of the wake deck against the iq bench."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURES = re.compile(r"^supply tt: (.*)$", re.M)
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)")


def test_wake_deck_draws_the_macro_current_only(tmp_path):
    print("supply: wake deck's last microsecond against the iq bench at tt (extracted core)")
    signoff = shutil.which("signoff")
    if signoff is None:
        pytest.fail("signoff is not on PATH")
    if not (ROOT / "build/gds/gb_core.gds").is_file():
        pytest.fail("build/gds/gb_core.gds is missing: run make layout")
    result = subprocess.run(
        [signoff, "sim", "tests/cases/supply.toml", "supply", "--corner", "tt", "--samples", "0", "-j", "1",
         "--out", str(tmp_path / "supply")], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    line = FIGURES.search(result.stdout)
    assert line, result.stdout
    figures = {name: float(value) for name, value in FIGURE.findall(line.group(1))}
    assert {"wake_late_ua", "iq_ua", "diff_pct"} <= set(figures), result.stdout
    print(f"supply: wake deck {figures['wake_late_ua']:.4g} uA, iq bench {figures['iq_ua']:.4g} uA")
    assert figures["iq_ua"] > 0
    assert abs(figures["wake_late_ua"] - figures["iq_ua"]) <= 0.01 * figures["iq_ua"]
