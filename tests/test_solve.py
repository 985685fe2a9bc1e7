"""Command-bench solves."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import simulate  # noqa: E402


def solve_values(tag="c5", ptat=0.0527, **startup):
    values = {f"{tag}_o{output}": 7.7e-6 for output in range(8)}
    values.update({f"{tag}_ptat": ptat, f"{tag}_ptat_low": 0.0403, f"{tag}_ptat_high": 0.0672})
    values.update({f"{tag}_{name}": 9e-9 for name in simulate.STARTUP})
    values.update({f"{tag}_{name}": value for name, value in startup.items()})
    return values


def refusal(values, tag="c5"):
    with pytest.raises(SystemExit) as caught:
        simulate.currents(values, tag)
    return str(caught.value.code)


def test_released_solve_is_taken():
    print("solve: a core at its operating point with the start-up released gives its currents")
    assert simulate.currents(solve_values(), "c5") == [7.7e-6] * 8


def test_held_start_up_is_refused():
    print("solve: a decision or follower gate off VSS, either way, fails the run")
    for name, value in (("startup_decision", 0.022364), ("startup_decision", -0.0243542),
                        ("startup_gate", 0.00879), ("startup_floor", 4.5)):
        message = refusal(solve_values(**{name: value}))
        assert "start-up not released" in message and name in message, (name, value)


def test_off_point_is_still_refused():
    print("solve: the PTAT window still fails a false point and a core short of its current")
    for ptat in (343.5, 0.011):
        assert "not at its operating point" in refusal(solve_values(ptat=ptat))


def test_outputs_off_are_refused():
    print("solve: a core at its point with the sinks off fails the run")
    values = solve_values()
    values["c5_o0"] = -2.7e-10
    assert "output 0 carries" in refusal(values)


def test_missing_start_up_value_is_refused():
    print("solve: a solve that printed no start-up node fails the run")
    values = solve_values()
    del values["c5_startup_gate"]
    assert refusal(values).startswith("c5: ")


def test_retries_take_different_paths():
    print("solve: each retry differs from the first solve and from the others")
    attempts = [()] + [tuple(options) for options in simulate.RETRIES]
    assert len(set(attempts)) == len(attempts)
    lines = simulate.solve_lines("c5", ["set temp = -40", "alter vdd dc = 5.0"])
    assert lines.count("op") == len(attempts) + 2
    assert lines.count(simulate.FIRST_PATH) == len(attempts), "each retry must return to the first path"
    assert all(simulate.FIRST_PATH not in options for options in simulate.RETRIES)
    for index, line in enumerate(lines):
        if line == "reset":
            assert lines[index + 1].startswith("set temp = "), "a reset must be followed by the solve's setup"


def test_last_retry_steps_from_27_c():
    print("solve: the last retry solves at 27 C, then at the solve's own temperature")
    lines = simulate.solve_lines("c5", ["set temp = -40", "alter vdd dc = 5.0"])
    last = max(index for index, line in enumerate(lines) if line == "reset")
    assert lines[last + 1:last + 8] == ["set temp = 27", "alter vdd dc = 5.0", simulate.REFUSE, "op",
                                        "set temp = -40", simulate.REFUSE, "op"]


def test_retry_condition_matches_the_final_check():
    print("solve: a retry is asked for on the window and on every start-up node, both signs")
    lines = simulate.solve_lines("c5", ["set temp = 27"])
    conditions = [line for line in lines if line.startswith("let refused = (")]
    assert len(conditions) == len(simulate.RETRIES) + 1
    assert lines.count("if refused") == len(conditions)
    for condition in conditions:
        assert f"(-i(vo0) lt {simulate.OUTPUT_MIN})" in condition
        assert "<" not in condition and ">" not in condition, "a let reads < and > as redirections"
        assert "v(ptat_low)" in condition and "v(ptat_high)" in condition
        for name in simulate.STARTUP:
            assert f"(abs(v({simulate.CORE}.{name})) gt {simulate.RELEASE_MAX})" in condition


def test_every_op_is_marked_refused_first():
    print("solve: each op is preceded by the refused mark, so an op that leaves no plot is retried")
    lines = simulate.solve_lines("c5", ["set temp = -40", "alter vdd dc = 5.0"])
    ops = [index for index, line in enumerate(lines) if line == "op"]
    assert ops and all(lines[index - 1] == simulate.REFUSE for index in ops)


def test_setup_must_set_the_temperature():
    print("solve: a setup without its temperature first is refused")
    with pytest.raises(ValueError):
        simulate.solve_lines("c5", ["alter vdd dc = 5.0"])


def test_deck_adds_no_kit_device():
    print("solve: the deck adds no kit device, whose mismatch draws would move the sample")
    text = simulate.deck("header.spice", "cells.spice", ROOT / "cells/grove_bias.sp", "", "op", 5.0)
    lines = text.splitlines()
    for line in list(lines):
        words = line.split()
        if words and words[0].lower() == ".include" and words[1].startswith(str(ROOT / "benches")):
            lines += Path(words[1]).read_text().splitlines()
    devices = [line for line in lines if re.match(r"^\s*x", line, re.I) and "sky130_fd_pr__" in line]
    assert devices == []
    assert simulate.FALLBACK in lines
    assert lines.index(simulate.FIRST_PATH) == lines.index(".control") + 2


def test_each_solve_drops_the_earlier_plots():
    print("solve: each solve starts by dropping the plots of the solves before it")
    lines = simulate.solve_lines("c5", ["set temp = 27"])
    assert lines[0] == "destroy all"
    assert lines.count("destroy all") == 1
    assert lines.index("op") > 0


SUPPLIES = {"SIGNOFF_VNOM": "3.3", "SIGNOFF_VMIN": "3.0", "SIGNOFF_VMAX": "3.6", "SIGNOFF_VOUT": "1.5"}


def test_supplies_read_from_the_corner(monkeypatch):
    print("solve: trim supply, supply range and output voltage come from the corner's params")
    for name, value in SUPPLIES.items():
        monkeypatch.setenv(name, value)
    assert simulate.supplies() == (3.3, 3.0, 3.6, 1.5)
    assert simulate.millivolts(3.3) != simulate.millivolts(3.35)


@pytest.mark.parametrize("name", sorted(SUPPLIES))
def test_supplies_refuse_a_missing_variable(monkeypatch, name):
    print(f"solve: a corner without {name} stops the bench")
    for other, value in SUPPLIES.items():
        monkeypatch.setenv(other, value)
    monkeypatch.delenv(name)
    with pytest.raises(SystemExit) as caught:
        simulate.supplies()
    assert name in str(caught.value.code)


@pytest.mark.parametrize("name, value", [("SIGNOFF_VNOM", "3,3"), ("SIGNOFF_VOUT", "-1.5"),
                                         ("SIGNOFF_VNOM", "3.7")])
def test_supplies_refuse_a_garbled_variable(monkeypatch, name, value):
    print(f"solve: {name}={value} stops the bench")
    for other, given in SUPPLIES.items():
        monkeypatch.setenv(other, given)
    monkeypatch.setenv(name, value)
    with pytest.raises(SystemExit):
        simulate.supplies()


OVERFLOW_TEXT = ("Note: Starting dynamic gmin stepping\n"
                 "Error: inf, -inf out of range for -\n"
                 "    in line b.xdut.xopen.xcore.x74.x0.brbody\n"
                 "Warning: Dynamic gmin stepping failed\n")


def fake_ngspice(monkeypatch, stderr, returncode=0):
    class Result:
        pass
    result = Result()
    result.stdout, result.stderr, result.returncode = "c5_o0 = 7.7e-06\n", stderr, returncode
    monkeypatch.setattr(simulate.subprocess, "run", lambda *args, **kwargs: result)


def test_errors_in_a_retried_deck_are_refused_paths(monkeypatch, tmp_path):
    print("solve: errors on solver paths of a retried deck leave every point to be judged by its values")
    failed = ("Error: Transient op failed, timestep too small\n"
              "Error: The operating point could not be simulated successfully.\n")
    fake_ngspice(monkeypatch, OVERFLOW_TEXT * 2 + failed)
    deck = "\n".join(simulate.solve_lines("c5", ["set temp = 27"]))
    assert simulate.run(tmp_path, "codes", deck) == {"c5_o0": 7.7e-06}


@pytest.mark.parametrize("stderr, returncode, retried", [
    (OVERFLOW_TEXT, 0, False),
    ("Error: The operating point could not be simulated successfully.\n", 0, False),
    (OVERFLOW_TEXT, 1, True),
])
def test_other_runs_with_errors_fail(monkeypatch, tmp_path, stderr, returncode, retried):
    print("solve: an error in a deck without retries, or a failed ngspice exit, fails the run")
    fake_ngspice(monkeypatch, stderr, returncode)
    deck = "\n".join(simulate.solve_lines("c5", ["set temp = 27"])) if retried else "op"
    with pytest.raises(SystemExit) as caught:
        simulate.run(tmp_path, "codes", deck)
    assert "ngspice failed" in str(caught.value.code)


def test_point_without_a_number_is_refused(monkeypatch, tmp_path):
    print("solve: a point whose echo carries no number is missing, so currents() stops the bench")
    fake_ngspice(monkeypatch, OVERFLOW_TEXT)
    monkeypatch.setattr(simulate.subprocess, "run", lambda *args, **kwargs: type("Result", (), {
        "stdout": "c5_o0 = $&i0\nc5_o1 = 7.7e-06\n", "stderr": "Error: &i0: no such variable.\n",
        "returncode": 0})())
    deck = "\n".join(simulate.solve_lines("c5", ["set temp = 27"]))
    values = simulate.run(tmp_path, "codes", deck)
    assert values == {"c5_o1": 7.7e-06}
    values.update({key: value for key, value in solve_values().items() if key != "c5_o0"})
    assert refusal(values).startswith("c5: ")
