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

Every figure below comes from `signoff run signoff/grove_bias.toml` in the CI script on a clean clone, 2026-12-25, which ended SIGNOFF OPEN (17.5 minutes for the whole CI script on 8 cores). gb_core is simulated from its extracted layout (capacitance only); the trim, sinks and buffers are schematic. Corners are tt (5.0 V, 27 C), ss_cold (ss, 4.5 V, -40 C, res and cap high) and ff_hot (ff, 5.5 V, 125 C, res and cap low). Worst is the worst corner and, where the row has samples, the worst sample; a row with samples that gave no value reads its worst measured sample, and the pending list says why.

| Row | Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| iout_typical | worst output against 10 uA, code 32, tt | at most 6% | 0.54% | tt | met |
| iout_trimmed | after trim, -40 to 125 C, 4.5 to 5.5 V, resistor as ngspice reads the combined card | at most 6% | 14.0% | tt | pending (tool) |
| drift | box drift at tt, as ngspice reads it | at most 200 ppm/C | 1362 ppm/C | tt | pending (tool) |
| iout_trimmed_rtc | as iout_trimmed, the original card's TC restored | at most 6% | 3.65% | ss_cold | met |
| drift_rtc | as drift, the original card's TC restored | at most 200 ppm/C | 163 ppm/C | tt | met |
| drift_rtc_stretch | stretch | at most 100 ppm/C | 163 ppm/C | tt | stretch |
| iout_trimmed_rtc_mc | iout_trimmed_rtc on 10 samples at ss_cold and ff_hot (project row) | at most 6% | 5.08% over the 18 samples that solved; 2 gave no value | ss_cold sample 8 | pending |
| trim_error | after one trim, 10 samples per corner | at most 1% | 0.55% | ff_hot sample 8 | met |
| trim_monotonic | reversals over codes 0 to 63, 10 samples per corner | 0 | 1 | tt sample 9 | pending |
| untrimmed_spread | code 32 against 10 uA, 10 samples per corner (reported) | none | 20.6% | ff_hot sample 8 | reported |
| trim_span | code 63 less code 0 over their mean | at least 50% | 50.21% | ss_cold | met |
| trim_lsb | mean step | at most 0.8% | 0.797% | ff_hot | met |
| mismatch | sigma of one output against the mean of eight, 30 samples | at most 0.5% | 0.251% | tt, sigma of 30 samples | met |
| wakeup | PD release to every output within 1% | at most 5 us | 5.10 us | ss_cold | pending |
| wakeup_stretch | stretch | at most 2 us | 5.10 us | ss_cold | stretch |
| wakeup_mc | wake-up, 10 samples at ss_cold (project row) | at most 5 us | 14.48 us | ss_cold sample 9 | pending |
| ramp_fast | 1 us supply ramp | at most 5 us | 6.39 us | ss_cold | pending |
| ramp_slow | 100 us supply ramp | at most 5 us | 2.58 us | ff_hot | met |
| ramp_slow_mc | 100 us ramp, 10 samples at ss_cold (project row) | at most 5 us | 0.87 us | ss_cold sample 9 | met |
| loop_pm | negative loop, Tian | at least 45 deg | 67.4 deg | ss_cold | met |
| loop_gain | positive loop, Tian | at most 0.5 | 0.215 | ff_hot | met |
| iq | supply, PD low, tt | at most 60 uA | 53.6 uA | tt | met |
| ipd | supply, PD high, ff_hot | at most 1 uA | 0.063 uA | ff_hot | met |
| model_agreement | Verilog-A model against transistors | at most 1.5% | not built | | pending |

ngspice drops the res_xhigh_po body's temperature coefficients as signoff's kit (the combined card) writes them, so the rows iout_trimmed and drift fail in the plain view by the resistor's own TC. The design is centred on the kit's original card (tc1 = -1.47e-3 - 5e-7 (Rs - 2000 ohm/sq), tc2 = 2.7e-6) and is judged with it restored (rows ending in _rtc); the accuracy bench also prints the combined card's TC restored as written, with no limit. No release can be cut while ngspice drops the TC. Every row still open is listed, with its reason, in `signoff/pending`, which CI prints.

## Drawn core

gb_core, with its start-up, is drawn by `layout/gb_core.py` from the sizes in its schematic, and is judged alone by `signoff run signoff/gb_core.toml`, which ended SIGNOFF PASS in the same CI run: DRC (the kit's KLayout deck and Magic's full rules), LVS (netgen), capacitance extraction, core_wake on the extracted core, and the planted layout fault caught by LVS.

| Item | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| core_wake | PD release to the branch current within 1% of its DC point, VP loaded as in the macro (extracted) | at most 5 us | 3.71 us | 4.76 us | 2.82 us | met |
| gb_core.area_um2 | drawn core, 177.0 um x 674.6 um | none | 119,440 um^2 | | | reported |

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
