"""Deck benches at a crossing of temperature and supply in the restored-TC view"""
import argparse
import re
import sys

from restored import run_bench
from simulate import environment, supplies


def crossing_header(header, folder, temp, vdd):
    """Copy of the corner's header at the crossing's temperature and supply."""
    text = header.read_text()
    for pattern, line in ((r"^\.temp\s+\S+\s*$", f".temp {temp:g}"), (r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}")):
        text, count = re.subn(pattern, line, text, flags=re.M | re.I)
        if count != 1:
            sys.exit(f"crossing_rtc: the header holds {count} lines like {line.split()[0]} ..., not one")
    target = folder / f"header_{temp:g}c_{vdd:g}v.spice"
    target.write_text(text)
    return target


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--supply", choices=("vmin", "vmax"), required=True)
    parser.add_argument("benches", nargs="+")
    arguments = parser.parse_args()
    folder, header, netlist = environment()
    _, vmin, vmax, _ = supplies()
    vdd = vmin if arguments.supply == "vmin" else vmax
    print(f"crossing_rtc: {arguments.temp:g} C and {vdd:g} V", file=sys.stderr)
    crossing = crossing_header(header, folder, arguments.temp, vdd)

    # run each deck in a folder of its own, its figures under the bench's name
    for bench in arguments.benches:
        place = folder / bench
        place.mkdir(exist_ok=True)
        for line in run_bench(bench, "rtc", place, crossing, netlist):
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            print(f"{bench}_{match.group(1)} = {match.group(2)}" if match else f"{bench}: {line}")


if __name__ == "__main__":
    main()
