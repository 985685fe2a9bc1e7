"""Bench replicas against the cells they stand for."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def device_line(path, name):
    """Model and sizes of one instance, without its name, nodes or comment."""
    for line in (ROOT / path).read_text().splitlines():
        words = line.split(" $ ")[0].split()
        if words and words[0] == name:
            model = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            return " ".join(words[model:])
    raise AssertionError(f"{name} not found in {path}")


def test_replicas_match_cells():
    print("probe: resistor and injector replicas match the cells")
    pairs = [("xrep_ptat", "cells/gb_core.sp", "xrptat"),
             ("xrep_vbe", "cells/gb_core.sp", "xrvbe1"),
             ("xrep_follower", "cells/gb_startup.sp", "xmf"),
             ("xrep_follower_y", "cells/gb_startup.sp", "xmfly")]
    for replica, cell, name in pairs:
        assert device_line("benches/core_probe.sp", replica) == device_line(cell, name), replica


def test_benches_read_node_voltages_only():
    print("probe: wake and ramp benches read no device and no net inside the start-up")
    for name in ("wake", "ramp_fast", "ramp_slow", "iout", "iq", "ipd", "mismatch"):
        text = (ROOT / "benches" / f"{name}.sp").read_text()
        assert "@m" not in text, name
        assert not re.search(r"xcore\.xsu\.", text), name


def test_bench_devices_draw_from_their_own_supply():
    print("probe: replicas draw from vrep, a copy of vdd, never from the bench's vdd")
    supplies = {}
    for line in (ROOT / "benches/core_probe.sp").read_text().splitlines():
        words = line.split(" $ ")[0].split()
        if not words or words[0].startswith(("*", ".")):
            continue
        name = words[0].lower()
        if name.startswith("e"):
            supplies[words[1]] = words[3]
            continue
        model = next((index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")), 3)
        nodes = words[1:model]
        assert "vdd" not in nodes, f"{words[0]} is tied to the bench's vdd"
    assert supplies.get("vrep") == "vdd", "vrep must copy the bench's vdd"
