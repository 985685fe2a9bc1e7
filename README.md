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

Every figure below comes from `signoff run signoff/grove_bias.toml` in the CI script on a clean clone, 2026-12-26, which ended SIGNOFF OPEN (26.7 minutes and 148 core-minutes for the whole CI script on 8 cores). gb_core is simulated from its extracted layout (capacitance only); the trim, sinks and buffers are schematic. Rows marked model come from the Verilog-A model, fitted at each corner by the model bench of the same run. Corners are tt (5.0 V, 27 C), ss_cold (ss, 4.5 V, -40 C, res and cap high) and ff_hot (ff, 5.5 V, 125 C, res and cap low). The rows at 125 C and 4.5 V and at -40 C and 5.5 V run the ss_cold and ff_hot process corners at that supply and temperature, and their figures stand in those two columns. A row with samples gives the range over its 10 fixed-seed mismatch samples. [doc/datasheet.md](doc/datasheet.md) has the same table with the curves, the production trim, the model and the duty-cycled run.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|---|
| iout_typical | worst output against 10 uA, code 32, before trim | at most 6 % | 0.564 |  |  | extracted core | met |
| iout_trimmed | worst output after trim, -40 to 125 C, 4.5 to 5.5 V, resistor as signoff's kit reads it | at most 6 % | 13.9 | 13.6 | 13.7 | extracted core | open (tool) |
| drift | box drift after trim, as signoff's kit reads the resistor | at most 200 ppm/C | 1,362 |  |  | extracted core | open (tool) |
| drift_stretch | the same, stretch goal | at most 100 ppm/C | 1,362 |  |  | extracted core | stretch, missed |
| iout_trimmed_rtc | worst output after trim, -40 to 125 C, 4.5 to 5.5 V, original card's TC restored | at most 6 % | 2.43 | 3.62 | 4.31 | extracted core | met |
| drift_rtc | box drift after trim, original card's TC restored | at most 200 ppm/C | 162 |  |  | extracted core | met |
| drift_rtc_stretch | the same, stretch goal | at most 100 ppm/C | 162 |  |  | extracted core | stretch, missed |
| trim_error | output against 10 uA after one trim, 10 samples | at most 1 % | 0.014 to 0.546 | 0.0388 to 0.418 | 0.0621 to 0.493 | extracted core | met |
| trim_monotonic | reversals over codes 0 to 63, 10 samples | at most 0 steps | 0 | 0 | 0 | extracted core | met |
| untrimmed_spread | output against 10 uA at code 32, 10 samples | none | 0.086 to 2.09 | 11.0 to 14.6 | 15.3 to 19.7 | extracted core | reported |
| trim_span | code 63 less code 0, over their mean | at least 50 % | 50.2 | 50.2 | 50.2 | extracted core | met |
| trim_lsb | mean step | at most 0.8 % | 0.797 | 0.797 | 0.797 | extracted core | met |
| mismatch | sigma of one output against the mean of eight, 30 samples | at most 0.5 % | 0.248 |  |  | extracted core | met |
| wakeup | PD release to every output within 1% | at most 5 us | 2.61 | 2.76 | 2.53 | extracted core | met |
| wakeup_stretch | the same, stretch goal | at most 2 us | 2.61 | 2.76 | 2.53 | extracted core | stretch, missed |
| ramp_fast | 1 us supply ramp, end of ramp to every output within 1% | at most 5 us | 2.28 | 2.91 | 2.11 | extracted core | met |
| ramp_slow | 100 us supply ramp, end of ramp to every output within 1% | at most 5 us | 0 | 0 | 0 | extracted core | met |
| loop_pm | negative loop's phase margin, Tian | at least 45 deg | 76.7 | 56.9 | 82.4 | extracted core | met |
| loop_gain | positive loop's net DC gain, Tian | at most 0.5 | 0.209 | 0.206 | 0.215 | extracted core | met |
| iq | supply current, PD low, outputs excluded | at most 60 uA | 53.6 |  |  | extracted core | met |
| ipd | supply current, PD high | at most 1 uA |  |  | 0.0631 | extracted core | met |
| model_agreement | model against transistors over the temperature and supply sweep | at most 1.5 % | 0.212 | 0.195 | 0.275 | model | met |
| wakeup_mc | wake-up on 10 samples (project row) | at most 5 us |  | 2.72 to 3.13 | 2.43 to 2.66 | extracted core | met |
| ramp_slow_mc | 100 us ramp on 10 samples (project row) | at most 5 us |  | 0 to 3.67 |  | extracted core | met |
| iout_trimmed_rtc_mc | iout_trimmed_rtc on 10 samples, each trimmed on its own output 0 (project row) | at most 6 % |  | 3.46 to 4.67 | 3.70 to 5.11 | extracted core | met |
| model_wake | model's wake-up time less the transistors' (project row) | at most 0.5 us | 0.00333 | 0.0095 | 0.00305 | model | met |
| model_ramp | model's settling after the 100 us ramp less the transistors' (project row) | at most 0.5 us | 0 | 0 | 0 | model | met |
| model_charge | model's charge per burst against the transistors', macro supply only (project row) | at most 10 % | 0.019 | 0.0532 | 0.000539 | model | met |
| model_trimmed | model's own worst output after its own trim (project row) | at most 6 % | 2.54 | 3.70 | 4.05 | model | met |
| model_drift | model's own drift after trim (project row) | at most 200 ppm/C | 166 |  |  | model | met |
| wakeup_rtc | wake-up with the original card's TC restored (project row) | at most 5 us | 2.62 | 2.93 | 3.04 | extracted core | met |
| wakeup_hot_low | wake-up at 125 C and 4.5 V, ss and ff (project row) | at most 5 us |  | 4.01 | 5.17 | extracted core | missed (pending) |
| ramp_fast_hot_low | 1 us ramp at 125 C and 4.5 V, ss and ff (project row) | at most 5 us |  | 3.02 | 3.80 | extracted core | met |
| wakeup_hot_low_rtc | wake-up at 125 C and 4.5 V, original card's TC restored (project row) | at most 5 us |  | 5.70 | 6.11 | extracted core | missed (pending) |
| ramp_fast_hot_low_rtc | 1 us ramp at 125 C and 4.5 V, original card's TC restored (project row) | at most 5 us |  | 3.94 | 5.13 | extracted core | missed (pending) |
| wakeup_cold_high | wake-up at -40 C and 5.5 V, ss and ff (project row) | at most 5 us |  | 1.83 | 1.43 | extracted core | met |
| wakeup_cold_high_rtc | wake-up at -40 C and 5.5 V, original card's TC restored (project row) | at most 5 us |  | 4.35 | 1.78 | extracted core | met |
| loop_pm_cold_high | negative loop's phase margin at -40 C and 5.5 V, ss and ff (project row) | at least 45 deg |  | 48.7 | 57.7 | extracted core | met |
| loop_pm_cold_high_rtc | the same at ss, original card's TC restored (project row) | at least 45 deg |  | 41.0 |  | extracted core | missed (pending) |
| wake_overshoot | largest output excursion above its DC value after PD release (project row) | at most 5 % | 1.65 | 3.26 | 0.000202 | extracted core | met |
| ramp_fast_overshoot | the same after the 1 us ramp (project row) | at most 5 % | 1.96 | 2.42 | 0.375 | extracted core | met |
| ramp_slow_overshoot | the same after the 100 us ramp (project row) | at most 5 % | 0.371 | 0.291 | 0.635 | extracted core | met |
| cold_high_overshoot | the same after PD release at -40 C and 5.5 V (project row) | at most 5 % |  | 0.341 | 0.595 | extracted core | met |
| cold_high_overshoot_rtc | the same, original card's TC restored (project row) | at most 5 % |  | 26.8 | 0.161 | extracted core | missed (pending) |
| hot_low_overshoot | the same after PD release at 125 C and 4.5 V (project row) | at most 5 % |  | 7.16e-06 | 0.000199 | extracted core | met |
| wake_rest | largest output deviation from its DC value over the wake record's last 3 us (project row) | at most 1 % | 0.000697 | 0.00129 | 0.000258 | extracted core | met |
| ramp_fast_rest | the same over the 1 us ramp record's last 3 us (project row) | at most 1 % | 0.000222 | 0.000748 | 0.000347 | extracted core | met |
| cold_high_rest | the same on the wake record at -40 C and 5.5 V (project row) | at most 1 % |  | 0.000749 | 0.00126 | extracted core | met |
| cold_high_rest_rtc | the same, original card's TC restored (project row) | at most 1 % |  | 0.00126 | 0.0002 | extracted core | met |
| step_peak | largest output move on a 0.3 V supply step in 100 ns (project row) | at most 3 % | 2.99 | 2.81 | 3.44 | extracted core | missed (pending) |
| step_settle | step to every output back within 1% (project row) | at most 2 us | 1.18 | 0.924 | 1.55 | extracted core | met |
| step_refire | start-up firings on the steps (project row) | at most 0 | 0 | 0 | 0 | extracted core | met |

ngspice drops the res_xhigh_po body's temperature coefficients as signoff's kit (the combined card) writes them, so the rows iout_trimmed and drift fail in the plain view by the resistor's own TC. The design is centred on the kit's original card (tc1 = -1.47e-3 - 5e-7 (Rs - 2000 ohm/sq), tc2 = 2.7e-6) and is judged with it restored (rows ending in _rtc); `make combined` prints the accuracy with the combined card's TC restored as written, with no limit, outside CI. No release can be cut while ngspice drops the TC. The specification's rows are met at the three corners, except these two plain-view rows. Between the corners, two of the specification's rows are missed. Its wake-up row is missed at 125 C and 4.5 V, with 5.17 us at ff and, with the original card's TC restored, up to 6.11 us after PD release and 5.13 us on the 1 us ramp. Its phase-margin row is missed at ss, -40 C, 5.5 V with the original card's TC restored (41.0 degrees against 45). At -40 C and 5.5 V with the resistors at their high corner, the part does not settle after PD release or a 1 us ramp (see Open items in the datasheet). Two project rows are missed as well, the output's move on a 0.3 V supply step at ff_hot (3.44%) and, at ss, -40 C, 5.5 V with the original card's TC restored, the outputs' overshoot after PD release (26.8% against 5%). Every item still open is listed, with its reason and the attempts made, in `signoff/pending`, which CI prints.

## Drawn core

gb_core, with its start-up, is drawn by `layout/gb_core.py` from the sizes in its schematic, and is judged alone by `signoff run signoff/gb_core.toml`: DRC (the kit's KLayout deck and Magic's full rules), LVS (netgen), capacitance extraction, core_wake on the extracted core, and the planted layout fault caught by LVS. The figures below come from that command in the same CI run, which ended SIGNOFF PASS. Each R_VBE is one bent body of eight legs with no series joint. The two are folded side by side and mirrored with a dummy leg outside each, and R_PTAT stands beside them in the same orientation. The two PNP arrays are stacked beside the resistors, and the MOS rows are placed above them.

| Item | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| core_wake | PD release to the branch current within 1% of its DC point, VP loaded as in the macro (extracted) | at most 5 us | 2.42 us | 2.56 us | 2.13 us | met |
| gb_core.area_um2 | drawn core, 163.1 um x 259.1 um, aspect ratio 1.59 | 50,000 um^2 or less, aspect 2 or less (design target) | 42,271 um^2 | | | met |

![gb_core layout](doc/gb_core_layout.png)

## Using the project

You need the sign-off tool `signoff` (read `signoff help`), ngspice, OpenVAF, Magic, the SKY130 kit under `$PDK_ROOT`, GNU make, Python 3.11 or newer with its venv module at `/usr/bin/python3` (`BASE_PYTHON` names another), and `$PYTHON_EXE` with the klayout module for the layout. Only a last line of SIGNOFF PASS from `signoff run` is signed off. The test command is `make check`. `.ci/run` installs what it needs, runs `make` and then `make check`.

| Command | What it does |
|---|---|
| `make` | draws the core, installs numpy, scipy and pytest into `build/venv` (every `python3` that a bench starts is that one), runs every bench once at the typical corner without mismatch samples, prints its figures and the open rows, and fails when a bench gives no value; `JOBS=N` sets the simulations run at a time (4); about 4 minutes on a fresh clone |
| `make layout` | draws the core into `build/gds/gb_core.gds`; needs Magic and `$PYTHON_EXE` with the klayout module |
| `make plot` | draws the core and writes `doc/gb_core_layout.png` |
| `make check` | draws the core, runs the Python tests and then the whole sign-off on every configuration in `signoff/`; this is what CI runs |
| `make crossings` | runs the short benches at the crossings of the corners on the extracted core, in the plain and the restored-TC view, two simulations at a time (outside CI); logs go to `build/crossings/` |
| `make combined` | runs the accuracy bench in the combined card's view at the three corners (outside CI; it gates no row); logs go to `build/combined/` |
| `make duty` | runs the model bench at each corner, then 1,000 PD cycles on the model at each corner (outside CI, a few minutes); `DUTY_FITS='FOLDER/{corner}'` takes the cards of an earlier model bench run instead; the report goes to `build/duty/duty.md` |
| `make plots PLOT_RUN=FOLDER` | writes the datasheet's curves into `doc/` from a sign-off run's folder, with matplotlib in a venv of its own under `build/` |

The production trim takes one output's current measured at code 32, 27 C and 5.0 V, with the output held at 2 V (the procedure is in the datasheet):

```python
from grove_bias.trim import trim_code, trim_range
code = trim_code(9.62e-6)   # amperes at code 32; returns 0..63, or raises ValueError
low, high = trim_range()    # 8.0e-6 to 13.476e-6 A, both ends included
```

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block; `gb_trim.sp` is typed out by `scripts/gen_trim.py` |
| `model/` | the Verilog-A model of the macro, `grove_bias.va` |
| `benches/` | ngspice decks (among them `step.sp`, the supply-step bench) and the command benches (`trim.py`, `accuracy.py`, `model.py`, `crossing_rtc.py`, `restored.py`) with their post scripts |
| `benches/crossings/` | the crossing corners and the restored-TC benches that `make crossings` runs |
| `benches/blocks/` | block benches for design work, run with `signoff sim benches/blocks/blocks.toml BENCH` |
| `layout/` | the core's layout script, its Magic device helper and the plot script |
| `grove_bias/` | production trim function, measurement functions, model fits, restored-TC resistor generator |
| `scripts/` | the trim array's netlist generator and the duty-cycled model run |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | Python tests, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | datasheet, its curves and their generator (`plots.py`), design review and design notes |
