"""Wake and fast ramp at the hot, low-supply crossing in the restored-TC view"""
import re
import sys

from restored import run_bench
from simulate import environment, supplies

HOT_C = 125
BENCHES = ("wake", "ramp_fast")


def crossing_header(header, folder, vmin):
    """Copy of the corner's header at the top temperature and the bottom of the supply range."""
    text = header.read_text()
    for pattern, line in ((r"^\.temp\s+\S+\s*$", f".temp {HOT_C}"), (r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vmin}")):
        text, count = re.subn(pattern, line, text, flags=re.M | re.I)
        if count != 1:
            sys.exit(f"hot_low_rtc: the header holds {count} lines like {line.split()[0]} ..., not one")
    target = folder / "header_hot_low.spice"
    target.write_text(text)
    return target


def main():
    folder, header, netlist = environment()
    vmin = supplies()[1]
    print(f"hot_low_rtc: {HOT_C} C and {vmin:g} V", file=sys.stderr)
    crossing = crossing_header(header, folder, f"{vmin:g}")

    # run each deck in a folder of its own, its figures under the bench's name
    for bench in BENCHES:
        place = folder / bench
        place.mkdir(exist_ok=True)
        for line in run_bench(bench, "rtc", place, crossing, netlist):
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            print(f"{bench}_{match.group(1)} = {match.group(2)}" if match else f"{bench}: {line}")


if __name__ == "__main__":
    main()
