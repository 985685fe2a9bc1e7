# grove_bias datasheet

grove_bias is a bias-current macro in SKY130 for an automotive sensor interface whose analog front end is powered in short bursts. It sinks 10 uA on each of eight cascoded outputs after one production trim at 27 C and 5.0 V and, with the resistor's temperature coefficient as the kit's original card gives it, holds them within 6% from -40 to 125 C and 4.5 to 5.5 V. Its core is an op-amp-less bandgap current core: a 1:8 pnp_05v5 pair develops delta-VBE across R_PTAT, an internal negative loop forces the two branch currents equal, and the PTAT current is summed with a VBE/R current through R_VBE, both of res_xhigh_po. A 6-bit PMOS mirror scales the core current by (94 + code) / 63, and eight cascoded NMOS sinks copy it. PD turns everything off, and the macro then draws leakage only.

## Block diagram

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

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 4.5 to 5.5 V |
| VSS | ground | also the substrate and every PNP collector |
| PD | input | power-down, active high; VIL 0.2 VDD, VIH 0.8 VDD |
| TRIM[5:0] | input | static trim code, TRIM0 the least significant bit; same levels; code 32 is the untrimmed default |
| IOUT[7:0] | output | 10 uA sinks, specified at 2 V |

The inputs are CMOS and must be driven to a legal level; the benches drive them through 10 kohm.

## Operation

With PD low and VDD between 4.5 and 5.5 V, each output sinks 10 uA into VSS once the part is trimmed. The outputs are specified at 2 V, and each output's conductance there is 0.37 to 0.75 nS over the corners (the model bench's solves at 1.5, 2.0 and 2.5 V in the CI run named under Specification, extracted core). Only the eight outputs held at 2 V together were simulated; an output left open was not.

The core sets a current of about 5 uA per branch from VT ln 8 across R_PTAT and from VBE across R_VBE, with R_VBE 3.8 times R_PTAT. Because both resistors are res_xhigh_po, the output is flat in temperature only if the resistor's own temperature coefficient is the one the weighting was set for (see Resistor temperature coefficient). gb_trim copies the core current with a fixed section of 94 LSB and six binary sections of 1 to 32 LSB, each steered either to the sinks' reference or to a dump, so the core sees the same load at every code. The output current is

    I_out = I_core (94 + code) / 63

and the trim spans plus and minus 25% of the code-32 value in steps of 0.8%.

PD high pulls the core's gate lines to their rails, stops the start-up and turns every sink off. The supply current then falls to leakage (0.063 uA at ff_hot, row ipd of the CI run named under Specification, extracted core).

## Specification

Every figure below comes from the clean-clone CI run of 2026-12-26 (`.ci/run` on a fresh clone with an empty HOME, 26.7 minutes and 148 core-minutes on 8 cores; `signoff run signoff/grove_bias.toml`), which ended SIGNOFF OPEN. gb_core is simulated from its extracted layout (capacitance only); the trim, sinks and input buffers are simulated from their schematics. Rows marked model come from the Verilog-A model, fitted at that corner by the model bench of the same run. The corners are tt (5.0 V, 27 C), ss_cold (ss, 4.5 V, -40 C, res and cap high) and ff_hot (ff, 5.5 V, 125 C, res and cap low). The rows at 125 C and 4.5 V and at -40 C and 5.5 V run the ss_cold and ff_hot process corners at that supply and temperature, and their figures stand in those two columns. A row with samples gives the range over its 10 fixed-seed mismatch samples; a row with one corner is stated at that corner only. Project rows are the project's own. The wake-up, ramp and phase-margin rows among them at 125 C and 4.5 V and at -40 C and 5.5 V hold the specification's own limits at points of its range, and the others go beyond the specification.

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

The specification's rows are met at the three corners, except the two plain-view rows, which are open only because of the simulator (see Resistor temperature coefficient). With the original card's TC restored, which is what the design takes as silicon, the trimmed output stays within 4.4% of 10 uA at every corner and within 5.2% on every mismatch sample, and the drift at tt is 162 ppm/C. Between the corners, two of the specification's rows are missed. Its wake-up row is missed at 125 C and 4.5 V, with 5.17 us at ff and, with the original card's TC restored, up to 6.11 us after PD release and 5.13 us on the 1 us ramp. Its phase-margin row is missed at ss, -40 C, 5.5 V with the original card's TC restored (41.0 degrees against 45). At -40 C and 5.5 V with the resistors at their high corner, the part does not settle after PD release or a 1 us ramp (see Open items). Two project rows are missed as well, the output's move on a 0.3 V supply step at ff_hot (3.44%) and, at ss, -40 C, 5.5 V with the original card's TC restored, the outputs' overshoot after PD release (26.8% against 5%). The stretch goals of 100 ppm/C and 2 us are missed.

## Curves

The plots are written by `doc/plots.py` (`make plots PLOT_RUN=FOLDER`) from the run folders of the same sign-off run.

Output 0 against temperature at each corner's own supply and trimmed code, with the original card's TC restored (solid) and as the plain simulation reads the resistor (dashed). The band is 10 uA plus and minus 6%.

![Output current against temperature](iout_temp.png)

Output 0 after PD release and after the end of each supply ramp, at the three corners. The dotted line is the 5 us limit.

![Wake-up and supply ramps](wake.png)

Output 0 against the trim code at 27 C and 5.0 V.

![Trim transfer](trim.png)

## Production trim

You trim each part once, at 27 C and 5.0 V, on output IOUT0:

1. Apply VDD = 5.0 V, PD low, and code 32 on TRIM[5:0] (TRIM5 at VIH, the others at VIL).
2. Hold IOUT0 at 2.0 V with the tester's source, and wait at least 100 us after the supply and PD are settled.
3. Measure the current into IOUT0 in amperes.
4. Call the production trim function with that value. It returns the code, 0 to 63.
5. Apply the code to TRIM[5:0] as a binary number, TRIM0 the least significant bit, at the legal input levels. The pins are static, so the code must be held by the host chip (fuses, OTP or a register) for as long as the macro is on.

```python
from grove_bias.trim import trim_code, trim_range
code = trim_code(9.62e-6)    # amperes at code 32; returns 37
low, high = trim_range()     # 8.0e-6 to 13.476e-6 A: the currents at code 32 that trim to 63 and 0
```

The function solves the DAC ratio for the code whose predicted output is nearest 10 uA, rounding half a step up. It accepts currents from 8.0 uA (code 63) to 13.476 uA (code 0), both ends included, and raises ValueError for anything else: a missing, non-numeric, non-finite, zero or negative value, or one outside that range. A value given in microamperes or nanoamperes is far outside the range, and the error says that the current is read in amperes. A part whose code-32 current lies outside the range cannot be trimmed to 10 uA and must be rejected.

## Start-up

The core has two stable states, so a start-up circuit (gb_startup, inside gb_core) lifts it out of its zero state. It compares the drop across R_PTAT with the delta-VBE of a 1:5 PNP pair at equal currents (VT ln 5, 0.77 of the final drop VT ln 8 at every temperature) and, while the drop is below that, puts a floor under the error node and under the NMOS pair's gate line through two source followers. Once the drop passes the threshold, the floors are released and the core reaches its operating point through its own loop. The comparator has hysteresis: after release, half of its threshold pair's tail drops out, so it re-arms only if the drop falls below about half the threshold. It follows the drop on every supply ramp and after every release, and PD only forces it: while PD is high the decision is held in its injecting state, so injection starts within 1 ns of release.

While PD is low the start-up stays armed and draws its bias, a trickle of 0.77 to 2.38 uA over the corners and crossings (1.37 uA at tt) mirrored into a few units, which is part of the quiescent current. Once it has released, the followers' gates are held at VSS, and every wake and ramp bench bounds the start-up's injection at the end of its run at under 0.1% of the core current. No capacitor couples VDD into the error node: the compensation is a gate capacitor to VSS behind a poly resistor, so a 0.3 V supply step moves the outputs by 3.44% at most (ff_hot) and never fires the start-up again.

## Resistor temperature coefficient

The kit holds two cards for the res_xhigh_po body that disagree on its temperature coefficient. The design is centred on the kit's original card, tc1 = -1.47e-3 - 5e-7 (Rs - 2000 ohm/sq) and tc2 = 2.7e-6, about -1470 ppm/C at typical. The combined card, which the sign-off's kit reads, writes the absolute sheet resistance where the original writes its deviation (-2470 ppm/C), and ngspice drops that card's TC altogether, so the plain simulation sees a flat resistor. The accuracy rows are therefore judged with the original card's TC restored (rows ending in _rtc), and the plain rows stand open with a 'tool:' reason. No silicon data here settles which card is right. If the combined card were right, the part would read the sensitivity figures in the table below after trim.

`make combined` runs the accuracy bench with the combined card's TC restored exactly as that card writes it, outside CI, and prints the result with no limit. This is the sensitivity of the part to the card question (original card: the CI run named under Specification; combined card: `make combined` of 2026-12-26 on the same cells; both extracted core, nominal part of each corner):

| View | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| original card restored (judged) | worst output after trim | 2.43% | 3.62% | 4.31% |
| combined card restored (make combined) | worst output after trim | 11.6% | 13.6% | 8.77% |
| original card restored (judged) | box drift | 162 ppm/C | 258 ppm/C | 212 ppm/C |
| combined card restored (make combined) | box drift | 1143 ppm/C | 1324 ppm/C | 960 ppm/C |

If the combined card were right, the part would miss 6% at every corner, and the weighting of R_PTAT against R_VBE would have to be set again for that card.

## Model

model/grove_bias.va is a Verilog-A model of the whole macro for long system runs, with the macro's ports in the same order. You compile it with OpenVAF and load it into ngspice:

```
openvaf model/grove_bias.va -o grove_bias.osdi
```

```
* .spiceinit: osdi grove_bias.osdi
.include model_params.spice
Nbias vdd 0 pd t0 t1 t2 t3 t4 t5 o0 o1 o2 o3 o4 o5 o6 o7 gbm
```

Each output is a current source with the sinks' output conductance,

    I_out = I_core(T, VDD) (nfix + code) / 63 ksink,   I_core = i0 (1 + tc1 dT + tc2 dT^2 + tc3 dT^3) (1 + kv (VDD - vnom))

where dT is the temperature less 27 C and code comes from the TRIM pins through a smooth threshold at VDD/2. PD acts through the same threshold. A headroom factor in VDD makes the model sink nothing at low supply, as the macro does. The wake-up is built from two lags and a second-order stage on internal nodes, fitted to the transistors' wake record, and a supply-rate term reproduces the few percent by which the outputs run high while the supply rises. The model draws the idle and power-down supply currents and a fixed charge at each release.

The model bench (`signoff sim signoff/grove_bias.toml model --corner CORNER`) fits every parameter at a corner from solves and transients of the macro on transistors in the restored-TC view, and writes the card into its run folder as model_params.spice, with every value in model_params.json. A card belongs to its corner: it holds that corner's process, supply and temperature terms.

The fitted cards below come from the model benches of the same CI run (extracted core, restored-TC view). model_params.json in each run folder holds the plain view's too.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| i0, core current at 27 C and vnom (uA) | 5.040 | 4.389 | 5.919 |
| tc1 (ppm/C) | 179 | 337 | 20 |
| tc2 (1e-6/C^2) | -3.13 | -2.83 | -3.39 |
| tc3 (1e-9/C^3) | -4.51 | -4.97 | -4.07 |
| kv (%/V) | 0.122 | 0.105 | 0.163 |
| vnom, vout0 (V) | 5.0, 2.0 | 5.0, 2.0 | 5.0, 2.0 |
| nfix (LSB) | 93.99 | 94.00 | 93.99 |
| ksink | 1.0009 | 1.0019 | 0.9998 |
| gout (nS) | 0.52 | 0.37 | 0.75 |
| tau1 = tau2 (us) | 0.44 | 0.49 | 0.51 |
| w0 (rad/us), zeta | 2.48, 0.60 | 2.22, 0.60 | 2.14, 0.60 |
| von, vw (V) | 3.41, 0.107 | 2.92, 0.154 | 3.63, 0.084 |
| ksupply (/V), tsupply (us) | 0.160, 0.55 | 0.139, 0.48 | 0.177, 0.80 |
| iq (uA), ipd (nA) | 53.8, 1.6 | 45.4, 0.9 | 61.1, 63.1 |
| qwake (nC) | 0.0054 | 0.0035 | 0.0294 |

The model agrees with the transistors to 0.28% or better over the sweep, its wake-up time to 0.010 us, its settling after the 100 us ramp exactly (both 0 us), and its charge per burst to 0.06% (the same CI run). Only the macro's own supply current is integrated: the bench's replicas draw from a supply of their own, and the wake deck's mean supply current over its last microsecond equals the iq bench's (53.622 uA against 53.622 uA at tt, `tests/test_supply.py`). It does not model noise, supply rejection, mismatch between outputs, the outputs' behaviour below about 1 V, or the core's second state.

## Duty-cycled operation

`make duty` runs the model at each corner through 1,000 PD cycles in one transient, with the cards fitted by the model bench: on times of 6 us and 30 us in turn, off times of 2, 5, 10, 20 and 40 us in turn, PD and TRIM driven at their legal levels through 10 kohm, and the outputs held at 2 V with 5 pF. Settling is each output's last entry into 1% of its DC value after PD release, and a cycle fails if PD rises before that. The run of 2026-12-26 (`make duty DUTY_FITS=...`) used the cards that the model bench of the CI run named under Specification fitted at each corner (model figures):

| Corner | Cycles | Worst settling (us) | Failed cycles | Over 5 us | Mean charge per cycle (nC) | Max charge per cycle (nC) |
|---|---|---|---|---|---|---|
| tt | 1000 | 2.604 | 0 | 0 | 0.9528 | 1.5983 |
| ss_cold | 1000 | 2.921 | 0 | 0 | 0.8012 | 1.3462 |
| ff_hot | 1000 | 3.024 | 0 | 0 | 1.1011 | 1.8356 |

No cycle failed. The charge per cycle is the supply current times the cycle's length plus a fixed charge at each release (qwake), so a burst of length t costs about qwake plus iq times t.

## Drawn core

gb_core, with its start-up, is drawn by `layout/gb_core.py` from the sizes in its schematic. It measures 163.1 um x 259.1 um, 42,271 um^2 (aspect ratio 1.59), and `signoff run signoff/gb_core.toml` in the same CI run ended SIGNOFF PASS on it: DRC with the kit's KLayout deck and Magic's full rules, LVS with netgen, capacitance extraction, and core_wake on the extracted core (2.42, 2.56 and 2.13 us at tt, ss_cold and ff_hot, against 5 us). Each R_VBE is one bent body of eight legs with no series joint, the two are folded side by side and mirrored with a dummy leg outside each, and R_PTAT stands beside them in the same orientation, all inside one substrate tap ring. The PNPs of each subcircuit form a common-centroid array with dummies inside a substrate tap ring, the two arrays are stacked beside the resistors, and the matched MOS pairs are common-centroid rows with dummies. The trim, the sinks and the input buffers are not drawn.

![gb_core layout](gb_core_layout.png)

## Open items

Every item not yet met is listed, with its figure and reason, in `signoff/pending`. In plain words:

- The plain-view rows iout_trimmed (13.9%) and drift (1362 ppm/C) fail because ngspice drops the resistor's temperature coefficient from the card that the sign-off's kit reads. The design is judged with the original card's TC restored, and no release can be cut while this holds.
- At 125 C and 4.5 V, a corner of the specification's range that no sign-off corner holds, the wake-up takes 5.17 us at ff (4.01 us at ss), and with the original card's TC restored 6.11 us (ff) and 5.70 us (ss), and the 1 us ramp 5.13 us at ff. The loop's last approach is slowest there. Degenerations that made it faster lost the 100 us ramp at ss_cold on some mismatch samples, so they were not kept.
- A 0.3 V supply step in 100 ns moves the outputs by up to 3.44% at ff_hot against the project's 3% (2.99% at tt). The outputs are back within 1% in 1.55 us or less, and the start-up never fires again.
- The core loop's unity gain is 364 kHz at ff_hot and about 265 kHz at 125 C and 4.5 V against the plan's 400 kHz, and ss_cold has 56.9 degrees and 7.9 dB against the plan's 60 degrees and 10 dB.
- The specification's 45 degrees of phase margin is met at the three corners and, as the simulator reads the resistor, at -40 C and 5.5 V with each process corner's own resistor corner (48.7 degrees at ss). It fails there with the original card's TC restored, 41.0 degrees at ss (both from the CI run named under Specification, extracted core), and at ff with the resistors at their high corner, 38.2 degrees (29.3 restored; `make crossings` of 2026-12-26, extracted core). The VP stage's degeneration is a triode gated from the supply, so the loop is fastest cold at the top of the supply range.
- At -40 C and 5.5 V the nominal part meets the wake-up at ss and ff with their own resistor corners (wakeup_cold_high, in both views), but at ss with the original card's TC restored the outputs overshoot 26.8% after PD release before they settle (CI run named under Specification, extracted core), and a mismatch sample, trimmed on its own, fails to settle within 5 us. With the resistors at their high corner the part fails at ff: after PD release or a 1 us supply ramp the start-up fires again every 1.34 us and the outputs never settle, in either view (`make crossings` of 2026-12-26, extracted core). It fails in the same way at tt with the original card's TC restored. The project's benches run neither of these two cases (`make crossings` holds this point only at ff, and wakeup_mc runs only at ss_cold and ff_hot). The error node's floor follows the supply and lands at up to 1.9 times the operating current there. A trickle through poly mended both (design notes, Cold, high-supply loop) but the simulator's DC solves then failed on it, so it is not in the cells.
- The start-up's decision follows the R_PTAT drop's crossing by 0.2 to 2 us against the plan's 50 ns, and the core's current overshoots by up to 56% against the plan's 25%. The outputs overshoot by 3.3% at most.
- The sigma of the imbalance between the core's branches is 0.55% at ss_cold by hand budget, against 0.4%. Wider NMOS pairs broke the loop or the start-up on a mismatch sample.
- The quiescent current reads 71.8 uA at ff, -40 C, 5.5 V and 65.8 uA at ss with res low (`make crossings`, 2026-12-26) against the 60 uA that the specification states at tt.
- At ss, -40 C, 4.5 V with the resistor at its low corner, the 100 us ramp settles in 10.6 us as the simulator reads the resistor (2.99 us with the original card's TC restored), against 5 us (`make crossings`, 2026-12-26).
