# grove_bias

grove_bias is a bias-current macro in SKY130 for an automotive sensor interface whose analog front end is powered in short bursts. It sinks 10 uA on each of eight cascoded outputs, to be held within 6% after one production trim at 27 C and 5.0 V, from -40 to 125 C and 4.5 to 5.5 V, and every output is to settle within 5 us of PD release. Its core is an op-amp-less bandgap current core: a 1:8 pnp_05v5 pair develops delta-VBE across R_PTAT, an internal negative loop forces the two branch currents equal, a weaker positive loop helps it regenerate at wake-up, and the PTAT current is summed with a VBE/R current of the same resistor type. The technique follows "Design of a High PSRR Voltage Reference Source Without Operational Amplifier" (Ji Jing and Liu Shulin, Microelectronics, 2014, section 3).

```
            VDD
             |
 PD ---> [gb_pdbuf] --pdown, pdown_b--+------------------+-----------------+
 TRIM[5:0] -> [gb_pdbuf] x6 --t, tb---|--------+         |                 |
                                      |        |         |                 |
                                +-----v------+ | +-------v------+   +------v-----+
                                |  gb_core   | | |   gb_trim    |   |  gb_sink   |--> IOUT[0]
                                | dVBE pair  |VP| 6-bit PMOS    |NB |  x8, each  |--> ...
                                | + VBE/R    |-->| mirror, unit |NC |  cascoded  |--> IOUT[7]
                                | gb_startup | | | diode, ref.  |-->|            |
                                +------------+ | +-------^------+   +------------+
                                               +---------+
            VSS (substrate, PNP collectors)
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 4.5 to 5.5 V |
| VSS | ground | also the substrate and every PNP collector |
| PD | input | power-down, active high, VIL 0.2 VDD, VIH 0.8 VDD |
| TRIM[5:0] | input | static trim code, same levels; code 32 is the untrimmed default |
| IOUT[7:0] | output | 10 uA sinks, specified at 2 V |

## Results

All figures in this table come from the schematic (the whole-macro benches do not simulate the drawn core yet), from `signoff run signoff/grove_bias.toml` on 2026-12-25, which ended SIGNOFF OPEN (4.5 minutes on 8 cores). Corners are tt (5.0 V, 27 C), ss_cold (ss, 4.5 V, -40 C, res and cap high) and ff_hot (ff, 5.5 V, 125 C, res and cap low). Worst means the worst corner and, where the row has samples, the worst sample.
All figures come from the schematic (no layout is drawn yet), from `signoff sim signoff/grove_bias.toml BENCH --corner CORNER` runs of single benches on 2026-12-25; the whole `signoff run` was not repeated after the redesign. Corners are tt (5.0 V, 27 C), ss_cold (ss, 4.5 V, -40 C, res and cap high) and ff_hot (ff, 5.5 V, 125 C, res and cap low). Worst means the worst corner and, where the row has samples, the worst sample.

| Row | Figure | Limit | Worst | Source | Status |
|---|---|---|---|---|---|
| iout_typical | worst output against 10 uA, code 32, tt | at most 6% | 0.10% | schematic | met |
| iout_trimmed | after trim, over -40 to 125 C and 4.5 to 5.5 V, resistor as ngspice reads the combined card | at most 6% | 14.05% | schematic | pending (tool) |
| drift | box drift, tt, as ngspice reads it | at most 200 ppm/C | 1367 ppm/C | schematic | pending (tool) |
| iout_trimmed_rtc | as iout_trimmed, the kit's original card TC restored | at most 6% | 3.79% | schematic | met |
| drift_rtc | as drift, original card TC restored | at most 200 ppm/C | 163 ppm/C | schematic | met |
| drift_rtc_stretch | stretch | at most 100 ppm/C | 163 ppm/C | schematic | missed (stretch) |
| iout_trimmed_rtc_mc | iout_trimmed_rtc on 10 samples at ss_cold and ff_hot (project row) | at most 6% | 4.26% at ss_cold, 4.83% at ff_hot with the first cut's start-up; after the redesign one ss_cold sample's DC solve lands on the resistor's false point | schematic | pending |
| mismatch | sigma of one output against the mean of eight, 30 samples | at most 0.5% | 0.28% | schematic | met |
| wakeup | PD release to every output within 1% | at most 5 us | 3.23 us | schematic | met |
| wakeup_stretch | stretch | at most 2 us | 3.23 us | schematic | missed (stretch) |
| wakeup_mc | wake-up, 10 samples at ss_cold (project row) | at most 5 us | 3.71 us | schematic | met |
| ramp_fast | 1 us supply ramp | at most 5 us | 5.61 us | schematic | pending |
| ramp_slow | 100 us supply ramp | at most 5 us | 2.58 us | schematic | met |
| ramp_slow_mc | 100 us ramp, 10 samples at ss_cold (project row) | at most 5 us | 0.93 us | schematic | met |
| loop_pm | negative loop, Tian | at least 45 deg | 70.4 deg | schematic | met |
| loop_gain | positive loop, Tian | at most 0.5 | 0.215 | schematic | met |
| iq | supply, PD low, tt | at most 60 uA | 53.5 uA | schematic | met |
| ipd | supply, PD high, ff_hot | at most 1 uA | 0.063 uA | schematic | met |
| trim rows | trim_error, trim_monotonic, trim_span, trim_lsb at tt, nominal netlist only | | 0.10%, 0, 50.21%, 0.797% | schematic | not rerun on samples or at ss_cold and ff_hot |
| model_agreement | Verilog-A model against transistors | at most 1.5% | not built | model | pending |

ngspice drops the res_xhigh_po body's temperature coefficients as signoff's kit (the combined card) writes them, so the rows iout_trimmed and drift fail in the plain view by the resistor's own TC. The design is centred on the kit's original card (tc1 = -1.47e-3 - 5e-7 (Rs - 2000 ohm/sq), tc2 = 2.7e-6) and is judged with it restored (rows ending in _rtc); the accuracy bench also prints the combined card's TC restored as written, with no limit. No release can be cut while ngspice drops the TC. Every row still open is listed, with its reason, in `signoff/pending`, which CI prints.

## Drawn core

gb_core, with its start-up, is drawn by `layout/gb_core.py` from the sizes in its schematic, and is judged alone by `signoff run signoff/gb_core.toml`. On 2026-12-25 that run ended SIGNOFF OPEN in 11 s on 8 cores: DRC (the kit's KLayout deck and Magic's full rules), LVS (netgen) and extraction passed, and the planted layout fault was caught. The whole-macro rows above still simulate the core's schematic.

| Item | Figure | Limit | Worst | Source | Status |
|---|---|---|---|---|---|
| gb_core.area_um2 | drawn core, 249.2 um x 150.1 um | none | 37,407 um^2 | layout | reported |
| core_wake | PD release to the branch current within 1% of its DC point, VP loaded as in the macro | at most 5 us | not run: the bench reads startup_floor, which this netlist lacks | extracted | pending |

With the start-up redesign's netlist (83 devices) the drawn core is 305.7 um x 183.3 um (56,030 um^2), and core_wake on its extraction gives 4.33 us worst at ff_hot (tt 3.91, ss_cold 3.62), run of 2026-12-25.

![gb_core layout](doc/gb_core_layout.png)

## Using the project

You need the sign-off tool `signoff` (read `signoff help`), ngspice, the SKY130 kit under `$PDK_ROOT`, GNU make and Python 3.11 or newer. Only a last line of SIGNOFF PASS from `signoff run` is signed off.

| Command | What it does |
|---|---|
| `make` | installs numpy, scipy and pytest if missing, runs every bench once at the typical corner and prints its figures and the open rows |
| `make layout` | draws the core into `build/gds/gb_core.gds`; needs Magic and `$PYTHON_EXE` with the klayout module |
| `make plot` | draws the core and writes `doc/gb_core_layout.png` |
| `make check` | runs the Python tests, draws the core and runs the whole sign-off on every configuration in `signoff/`; this is what CI runs |
| `make crossings` | runs the short benches at the crossings of the corners, in the plain and the restored-TC view, two simulations at a time (outside CI, about 8 minutes); logs go to `build/crossings/` |

The production trim takes one output's current measured at code 32, 27 C and 5.0 V:

```python
from grove_bias.trim import trim_code
code = trim_code(9.62e-6)   # amperes at code 32; returns 0..63, or raises ValueError
```

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block; `gb_trim.sp` is typed out by `scripts/gen_trim.py` |
| `benches/` | ngspice decks and the command benches (`trim.py`, `accuracy.py`, `restored.py`) with their post scripts |
| `benches/crossings/` | the crossing corners and the restored-TC benches that `make crossings` runs |
| `layout/` | the core's layout script, its Magic device helper and the plot script |
| `benches/blocks/` | block benches for design work, run with `signoff sim benches/blocks/blocks.toml BENCH` |
| `grove_bias/` | production trim function, measurement functions, restored-TC resistor generator |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | Python tests, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | design review and design notes |
