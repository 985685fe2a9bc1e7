"""Supply current of the wake and iq decks"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from restored import expand  # noqa: E402
from simulate import ROOT, environment, run  # noqa: E402

# last microsecond of the wake record
LATE = "15u to=16u"


def body(bench, edits):
    """A deck's lines with its title and .end dropped and each edit made once."""
    text = "\n".join(line for line in expand(ROOT / f"benches/{bench}.sp")[1:] if line.strip().lower() != ".end")
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 1:
            sys.exit(f"supply: benches/{bench}.sp: expected one match of {pattern!r}, found {count}")
    return text


def main():
    folder, header, netlist = environment()

    # wake deck with the supply current recorded and averaged at the end
    wake = body("wake", [
        (r"^save i\(vo0\)", "save i(vdd) i(vo0)"),
        (r"^\.endc$", f"meas tran idd_late avg i(vdd) from={LATE}\n"
                      "let wake_late_ua = -1e6 * idd_late\n"
                      'echo "wake_late_ua = $&wake_late_ua"\n.endc'),
    ])
    iq = body("iq", [])
    values = {}
    for name, text in (("wake", wake), ("iq", iq)):
        print(f"supply: running benches/{name}.sp", file=sys.stderr, flush=True)
        deck = "\n".join([f"* {name} deck, supply current", f".include {header}", f".include {netlist}", text,
                          ".end", ""])
        values.update(run(folder, name, deck))
    for name in ("wake_late_ua", "idd_ua"):
        if name not in values:
            sys.exit(f"supply: no {name} printed")
    print(f"wake_late_ua = {values['wake_late_ua']:.6g}")
    print(f"iq_ua = {values['idd_ua']:.6g}")
    print(f"diff_pct = {100 * abs(values['wake_late_ua'] - values['idd_ua']) / values['idd_ua']:.6g}")


if __name__ == "__main__":
    main()
