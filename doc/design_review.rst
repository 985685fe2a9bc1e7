Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand
calculation. The table keeps each fault that held for the plan, how bad it
was, what was done about it, and the test or run that covers it now. Rows
R1 to R11 come from the first review, rows S1 to S5 from a second reading of the
plan, rows R12 to R24 from the review of the first cut, and rows R25 to R35
from the review of the drawn core and the model. Rows R31 and R32 belong to the
curvature trim and the 3.3 V variant and come with them. Row C1 comes from a
bench run at the cold, high-supply crossing.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - ngspice drops the res_xhigh_po body TC, so the temperature rows fail
       by the resistor's own TC (about +16% at -40 C, -24% at 125 C) on a
       design centred on the card.
     - blocks the specification
     - The accuracy bench runs every sweep twice from one netlist, once as
       the kit reads and once with a restored-TC copy of the resistor written
       into the run folder. The plain rows stand pending with a 'tool:'
       reason.
     - accuracy bench, rows iout_trimmed_rtc and drift_rtc
   * - R2
     - The PNPs carry only the PTAT part, so the restoring drive near the
       operating point is a few mV, and a start-up on branch current alone
       cannot tell 0.9 of the current from the operating point.
     - blocks the specification
     - The start-up decides on the drop across R_PTAT with a 2:1 PMOS pair
       in weak inversion (trip near 1.1 VT, operating point VT ln 8). Pair
       and resistor sizes follow the imbalance budget.
     - rows wakeup_mc and ramp_slow_mc at ss_cold on 10 samples
   * - R3
     - A core that never starts settles to its own zero and passes a
       settling row.
     - blocks the specification
     - Each output settles against its own DC operating point, solved
       separately; an output outside 1% at the end of the record fails.
     - benches/settle.py; fault startup_cut
   * - R4
     - Trim span sits on its limit once code-dependent compression is added.
     - costs a row
     - Fixed section of 94 LSB, cascoded sections, steering on every section.
     - rows trim_span and trim_lsb
   * - R5
     - Zero slope at 27 C leaves too much bow; the small PNP cell cannot be
       weighted flat.
     - blocks the specification
     - pnp_05v5_W3p40L3p40 only; weighting set on the box figure of the
       restored view.
     - accuracy bench, restored view
   * - R6
     - With the NMOS diode on the Q1 side the loop is positive and latches.
     - blocks the specification
     - The diode is on the R_PTAT side; the Q1-side drain is the error node.
     - row loop_pm, row iout_typical
   * - R7
     - One break for both loops cannot give the positive loop's gain.
     - costs a row
     - Two port pairs on gb_core, ERR to ERR_IN and CPY to CPY_IN.
     - row loop_gain; fault copy_tripled
   * - R8
     - Input stages at 0.3 and 0.7 VDD draw tens of uA.
     - costs rows
     - gb_pdbuf draws under 10 nA at 0.2 and 0.8 VDD at every corner.
     - rows iq and ipd, inputs at VIL and VIH
   * - R9
     - A trim unit rule six times too strict put 8 pF on VP.
     - costs margin
     - Unit sigma near 1.6%, one long narrow PMOS per unit.
     - row trim_monotonic on 10 samples
   * - R10
     - Sink headroom was checked at the cold corner, not the hot one.
     - costs margin
     - Cascode at low overdrive; headroom checked at 125 C.
     - accuracy bench at ff_hot
   * - R11
     - As transients, the trim codes would not fit the CPU budget.
     - costs margin
     - Trim codes are DC solves in one ngspice run per sample.
     - CI time, doc/design_notes.rst
   * - S1
     - A model fitted in the plain view would be wrong by about 20% at hot.
     - costs a row
     - The model is not built yet. It is to be fitted and judged in the
       restored view, with the plain view printed beside it.
     - pending: model
   * - S2
     - A negative-loop break at VP also opens the positive loop, so
       loop_gain reads near zero whatever the copy ratio.
     - costs a row
     - The negative break sits between the error node and the VP stage's
       input (ERR to ERR_IN), which the copy path does not share. VP stays
       joined while the positive loop is measured.
     - row loop_gain; fault copy_tripled
   * - S3
     - A core held up only by its start-up passes the wake and ramp rows.
     - blocks the specification
     - Every wake and ramp run also reads the start-up's injected current at
       the end of the record; over 0.1% of the core current fails the
       settling figure.
     - benches/settle.py (startup_leak_pct)
   * - S4
     - The R_VBE pair's mismatch was left out of the imbalance budget.
     - costs yield
     - R_VBE is w 5.73 um by 405 um. With the kit's constants and the
       simulated gm/I, the branch imbalance totals 0.33% sigma at ss_cold,
       inside the 0.4% budget (table below).
     - 10-sample rows at ss_cold; the budget below
   * - S5
     - Settling timed against the end of the record can pass an output
       still 2.5% off at 5 us.
     - costs a row
     - Settling is the last entry into a 1% band around the separately
       solved DC point, and an output outside it at the end fails.
     - benches/settle.py, tests/test_measure.py
   * - R12
     - PD release to every output within 1% took 6.7 to 7.4 us at the three
       corners and up to 13.5 us on mismatch samples at ss_cold. The error
       node climbed from 0 V, VP slewed, the gate lines followed, and the
       core overshot and rang.
     - blocks the specification
     - Start-up redesigned: a threshold from a second PNP pair's delta-VBE,
       floors on the error node and the NMOS gate line released by the
       PTAT decision, and a part-time table for each attempt in
       doc/design_notes.rst.
     - rows wakeup and wakeup_mc; core_wake on the extracted core
   * - R14
     - The first cut was centred on the combined card's -2470 ppm/C, and
       with the original card's TC it read +4.2% at -40 C and -14% at
       125 C.
     - blocks the specification
     - The restored view carries the original card, tc1 = -1.47e-3 -
       5e-7 (Rs - 2000) and tc2 = 2.7e-6. R_PTAT and R_VBE re-sized for
       the smallest worst deviation from 27 C. The combined card's reading
       is printed beside it with no limit.
     - accuracy bench in three views; rows iout_trimmed_rtc and drift_rtc
   * - R15
     - The trim's unit gate line carries 4.2 pF on a diode of about 21 uS,
       after a 1.37 V slew from VDD.
     - blocks the specification
     - Not changed. With the core's floors the whole wake-up meets 5 us, and
       the line settles 0.1 to 0.7 us after VP against its own 0.5 us line.
       The part-time tables in doc/design_notes.rst keep the figures.
     - row wakeup; the part-time tables
   * - R16
     - The core loop crossed unity near 160 kHz with 8.7 dB of gain margin.
     - costs margin
     - The loop bench prints the gain margin, loop.gm_db, beside the phase
       margin. The loop was not reworked for 400 kHz, and the gap stands in
       signoff/pending.
     - loop bench (pm_deg, gm_db)
   * - R17
     - The loop bench was a hand-wired copy of the top level.
     - costs a row
     - cells/grove_bias.sp holds grove_bias_open, with both break pairs as
       ports and every wire load, and grove_bias only joins the pairs. The
       loop bench instantiates grove_bias_open under the same output loads
       as every other bench.
     - loop bench; tests/test_top_level.py
   * - R18
     - A real part adds its trim error and the other outputs' mismatch to
       the nominal trimmed figure.
     - costs a row
     - The project's row iout_trimmed_rtc_mc runs the accuracy bench on 10
       mismatch samples at ss_cold and ff_hot with the same 6% limit.
     - row iout_trimmed_rtc_mc
   * - R19
     - The iq row passed with the core off.
     - costs a row
     - iq, iout, mismatch and the command benches compare the R_PTAT drop
       with VT ln 8 at the bench's temperature and stop outside 0.75 to
       1.25 of it.
     - benches/ptat.sp; fault startup_cut
   * - R20
     - The accuracy budget summed to 6.55% against 6% at ff_hot.
     - costs a row
     - The weighting is tilted between the ss_cold and ff_hot ends, and the
       sinks are sized for 0.25% sigma. The budget against measured
       figures is in doc/design_notes.rst.
     - rows iout_trimmed_rtc and iout_trimmed_rtc_mc
   * - R21
     - No fixed threshold on the R_PTAT drop releases near the operating
       point at both ends of the range.
     - blocks the specification
     - The threshold is the delta-VBE of a second PNP pair, so it scales
       with VT, with hysteresis so that it re-arms only well below the
       drop.
     - rows wakeup_mc and ramp_slow_mc; the crossings run
   * - R22
     - A capacitor precharge held at a rail lands at a fixed fraction of
       VDD, wrong at one end of the supply range.
     - costs margin
     - The error node gets a floor from a follower whose gate is a replica
       of the VP stage, released by the PTAT decision.
     - rows wakeup and ramp_fast
   * - R23
     - Extraction renumbers devices, so benches that probe @m...[id] cannot
       run on the extracted core, and a slip in the schematic would not
       reach the simulated netlist.
     - costs rows
     - layout/gb_core.py reads every size from the schematic. Benches read
       only node voltages of nets at gb_core's own level, and every such
       net is labelled in the layout.
     - every wake and ramp row on the extracted core; fault dummy_joined;
       fault ptat_short, whose build redraws the core
   * - R13
     - A model fitted and compared in the plain view reproduces the
       simulator's flat resistor, and would pass model_agreement while 20%
       off the silicon at 125 C.
     - costs a row
     - The model bench fits and compares in the restored-TC view (the kit's
       original res_xhigh_po card), and prints the plain view's agreement
       beside it, with no limit.
     - model bench, row model_agreement (model.err_pct), model.err_plain_pct
   * - R24
     - A linear supply term sinks current at 1 V where the macro sinks
       nothing, and a single pole fitted to the settling time runs ahead of
       the transistors' dead time, so the model could not stand in for
       ramps or bursts.
     - costs a row
     - The model scales its current by a headroom factor in VDD fitted to
       the 100 us ramp, and builds the wake-up from two lags and a
       second-order stage through ddt, fitted to the wake record. The model
       bench compares its settling after release and after the 100 us ramp,
       and its charge per burst, with the transistors'.
     - project rows model_wake, model_ramp, model_charge, model_trimmed and
       model_drift
   * - R25
     - Every coupling into the error node is referred to VDD, so a supply
       step of +0.2 V in 100 ns moved every output +7.1% for 1.27 us, and a
       larger fall fired the start-up again (extracted core, PD low).
     - costs the product
     - The compensation is an NMOS gate capacitor to VSS behind a poly zero
       resistor, and the power-down kick and the ramp-cancellation mirror
       are gone. What remains comes through the VP line and the PMOS gate
       lines, which are referred to VDD.
     - rows step_peak, step_settle and step_refire (step bench). step_settle
       and step_refire are met at every corner; step_peak reads 2.99, 2.81
       and 3.44% at tt, ss_cold and ff_hot against 3% (12.2 to 15.4%
       before) and stands in the pending list.
   * - R26
     - The start-up decides late on sub-microamp currents and its floor
       lands the error node low, so the core overshoots to 1.5 to 1.64 times
       its current and at ss, -40 C, 5.5 V fires twice (outputs +22.6%).
     - costs margin
     - PD forces the decision to its injecting state, so injection starts
       within 1 ns of release, and the kick line is gone. The 50 ns decision
       and the core's 25% overshoot rule are not reached (startup_rules in
       the pending list); the outputs stay within 3.3%.
     - rows wake_overshoot, ramp_fast_overshoot, ramp_slow_overshoot,
       cold_high_overshoot and hot_low_overshoot, all met (3.3% at most, 0.6%
       at ss and ff, -40 C, 5.5 V), and wakeup_cold_high, met (1.83 and
       1.43 us)
   * - R27
     - Wake-up misses at 125 C and 4.5 V (7.19 us at ff, 8.38 us restored
       at ss), and make crossings, which had no layout key, reported the
       schematic's figures as the extracted core's.
     - blocks the specification
     - The error node's new compensation and the earlier start-up raise the
       loop's speed there; the VP stage's degeneration is still a triode
       gated from VDD, because every poly or split degeneration that met the
       400 kHz budget lost ramp_slow on samples at ss_cold (design notes,
       Whole-range redesign). The crossing configuration has the core's
       layout key.
     - rows wakeup_hot_low, ramp_fast_hot_low, wakeup_hot_low_rtc and
       ramp_fast_hot_low_rtc, and make crossings on the extracted core.
       ramp_fast_hot_low is met; wakeup_hot_low (5.17 us at ff),
       wakeup_hot_low_rtc (5.70 and 6.11 us) and ramp_fast_hot_low_rtc (5.13
       us at ff) stand in the pending list, as does the loop budget
       (loop_bandwidth).
   * - R28
     - The model bench integrated the supply current of the replica
       followers with the macro's, so qwake, model_charge and the duty table
       carried 1.58 to 2.55 nC a release that the macro does not draw.
     - costs a row
     - The replica followers draw from vrep, a copy of the bench's VDD, so
       the bench's vdd source carries the macro's current only. The model
       is refitted by the model bench of every sign-off run, and the
       duty-cycled run was repeated with the cards of the final run.
     - project row model_charge; tests/test_supply.py (the wake deck's mean
       supply current over its last microsecond against the iq bench, within
       1% at tt; met, 53.622 uA against 53.622 uA); tests/test_probe.py (no
       bench-side device on the bench's vdd). The old deck also read 53.622 uA
       over its last microsecond, because the followers draw only while the
       start-up fires, so only the second test fails on the old wiring.
   * - R29
     - The drawn core is a 167.6 x 688.1 um stick, 115,345 um^2, mostly
       empty.
     - costs the product
     - Each R_VBE one bent body of eight legs, the pair folded side by side
       and mirrored with a dummy leg outside each, R_PTAT beside them, the
       PNP arrays stacked beside the resistors.
     - gb_core.area_um2 (42,271 um^2, 163.1 x 259.1 um, aspect 1.59), drc and
       lvs in signoff/gb_core.toml, and every whole-macro row on the new
       extraction
   * - R30
     - Records said what was not so: crossings called extracted, a trim
       range whose printed upper end trim_code refused, and device comments
       off their measured values.
     - costs trust
     - Every record names the run and netlist that made it. The trim
       range's ends are rounded outward to the five digits that are printed.
       The device comments of the redesigned core and start-up give measured
       ranges.
     - tests/test_trim.py (the printed range typed back into trim_code);
       make crossings rerun on the extracted core of the final cells and
       recorded with its date
   * - R33
     - A start-up latch reset only by PD fails both supply ramps, which hold
       PD low from 0 V, and cannot fire again when the drop dips after
       release.
     - blocks the specification
     - The decision is a comparator with hysteresis that follows the R_PTAT
       drop on every ramp and after every release; PD only forces it.
     - rows ramp_fast and ramp_slow and their samples, wakeup_cold_high and
       step_refire, all met
   * - R34
     - A deck's rows in the restored view ran in the plain view, because
       signoff supplies a deck's models, and the crossings that fail are the
       restored ones.
     - costs rows
     - The restored crossing figures come from the command bench
       hot_low_rtc, which builds the wake and ramp_fast decks in the restored
       view at 125 C and the corner's vmin, under names of their own; the
       overshoot rows are split by bench and crossing.
     - rows wakeup_hot_low_rtc and ramp_fast_hot_low_rtc (pending, see R27)
   * - R35
     - The whole CI run took 131 core-minutes, and with the curvature rows
       and the 3.3 V variant it would pass the 120 minutes that a 2-core
       machine allows.
     - costs margin
     - The combined card's view leaves CI for make combined. The command
       benches solve with KLU, start each solve by gmin stepping from zero,
       drop each solve's plot once its values are echoed, and retry a solve
       that left no plot.
     - the CI time and the core-minute table in the design notes (CI time)
   * - C1
     - At ff, -40 C, 5.5 V, res high, the start-up refired every 1.34 us;
       the loop kept 29 to 41 degrees cold at 5.5 V.
     - blocks the specification
     - Open: poly trickle fixed it, but DC solves failed.
     - loop_pm_cold_high_rtc, cold_high rows, make crossings

Branch-imbalance budget
-----------------------

Sigma of the imbalance between the two PNP currents, as a share of the branch
current, at ss_cold where it matters most. Mismatch constants are the kit's:
12 mV um for the 5 V PMOS, 8.2 mV um for the 5 V NMOS and 4.64% um for
res_xhigh_po. The gm/I figures come from the iout bench's operating point on
the schematic at ss_cold.

.. list-table::
   :header-rows: 1

   * - Term
     - Device
     - Sigma of the pair
     - Share of branch current
   * - PMOS pair
     - W 31.5 um, L 16 + 4 um, gm/I 3.55 /V
     - 0.68 mV
     - 0.24%
   * - NMOS pair offset
     - W 20 um, L 16 + 4 um
     - 0.65 mV, 3.2% of the PNP current at VT 20 mV, with a PTAT share
       near 15% at -40 C
     - 0.48%
   * - R_VBE pair
     - w 5.73 um, l 502 um, 85% of the branch current at -40 C
     - 0.12%
     - 0.10%
   * - Total (root sum of squares)
     -
     -
     - 0.55%, against 0.4%

The VDS difference between the branches is held small by the self-cascoded
pairs and is not counted.
