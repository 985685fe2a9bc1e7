Design notes
============

Each entry is a failure met while designing the macro, with its cause and the
fix that is now in the cells. Figures are from the schematic, run with
``signoff sim`` on one bench at one corner unless a line says otherwise.

Core and start-up
-----------------

The first eight entries concern the first cut's start-up (a 2:1 PMOS pair in weak
inversion and a weak injector), which the wake-up redesign below replaced. The
entries after them were met during that redesign.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The start-up held the core up: the injector still carried 3.7 uA at
       the operating point (core_block, tt).
     - The PTAT sense pair ran at 1.3 uA in W/L 1, well into strong
       inversion, where a 2:1 size ratio gives an offset of a few hundred mV
       instead of VT ln 2.
     - Pair units W 50 um, L 1 um, so the trickle of about 1 uA keeps them
       in weak inversion. The injector then carries about 1 pA at the
       operating point.
   * - With a 3:1 pair the trip point sat at 47 mV, against 55 mV at the
       operating point (tt).
     - The slope factor of the 5 V PMOS is near 1.65, not 1.3.
     - 2:1 pair, trip near 30 mV at 27 C and 23 mV at -40 C.
   * - The negative loop oscillated after PD release; phase margin -8
       degrees with 2 pF on the error node (core_loop, tt).
     - The VP node and the A and B nodes put poles near 0.4 to 1 MHz, with
       the loop's unity gain at 450 kHz.
     - A gate capacitor of 2 pF on the error node with a zero resistor, and
       a degenerated VP stage. Margin 61 to 74 degrees at the three corners
       (loop bench, whole macro).
   * - The error node took 3 us to reach the VP stage's threshold, and the
       core then overshot by a factor of eight in PTAT current.
     - A long, narrow VP-stage device put the error node's operating level
       at 2.7 V, charged from 0 V by the start-up.
     - A W 4 um, L 4 um VP-stage device with source degeneration, operating
       level near 2.2 V.
   * - The accuracy sweep found an operating point with no core current at
       50 C (plain view, tt).
     - The degeneration resistor, a res_xhigh_po, sat at 354 kV. Its
       behavioural body has a second solution at very high voltage.
     - The degeneration and the zero resistor are NMOS and PMOS devices in
       triode, gated by the power-down lines.
   * - After the NMOS gate capacitor replaced the MIM capacitor, the core
       fell into a 1 MHz limit cycle at tt.
     - The NMOS capacitor lost its channel whenever the error node swung
       below its threshold, so the compensation vanished in large-signal
       swings.
     - PMOS gate capacitors to VDD, inverted over the whole swing of the
       error node.
   * - A latch that held the start-up off after release left the core stuck
       at 0.64 of its current (wake, tt).
     - The core has a second stable state in which both PNPs are nearly off
       and R_VBE carries all of the branch current. V(A) equals V(B) there,
       so the loop sees no error.
     - No latch. The start-up stays armed on the PTAT drop, with hysteresis
       from a switched 0.6-unit device on the E8 side: it trips near 1.1 VT
       and re-arms only below about 0.37 VT.
   * - Without that hysteresis the injector re-fired on every undershoot and
       the core oscillated at ss_cold.
     - The injector's loop through the core has high gain near the trip
       point.
     - Hysteresis as above, and a weaker injector (W 0.42 um, L 15 um).
   * - The redesigned start-up's first clamp, a diode-connected copy of the
       VP stage on the error node, held the core at 0.75 to 0.9 of its
       current with the decision half on (iout bench, tt, DC solve).
     - A clamp that sinks pulls the error node down as well as up, and with
       the decision in its linear region it settles where the PTAT drop sits
       just under the threshold.
     - The error node gets a floor instead: an NMOS follower whose gate is
       a replica (follower diode on a VP-stage copy) fed with about 0.9 of
       the VP stage's current. It only sources, so it never holds the core
       below its operating point.
   * - A precharge current into the NMOS pair's gate line (Y) alone gave a
       DC state 31% low with the start-up half on.
     - Current into Y is extra right-branch current, an offset of the loop.
     - Replaced by a follower floor on Y, a threshold below the error-node
       floor.
   * - The error node jumped 1.3 V at PD release at ss_cold before the
       start-up acted, and the core overshot by 250% (wake, ss_cold).
     - The far plate of the compensation (zc) floated in power-down and its
       zero device pulled it to VDD at release.
     - A PMOS holds zc at VDD in power-down; it draws no current.
   * - Removing the power-down kick capacitor on the error node made the
       loop bench fail at tt: its sweep, which starts at 10 Hz, no longer
       reached below the loop's first pole.
     - The kick device's leakage is the largest conductance on the error
       node at tt. Without it the negative loop's DC gain rises far above
       the 103 measured with it.
     - The kick capacitor stays. The loop bench should start its sweep lower.
   * - DC solves of the whole macro failed at ss_cold (gmin and source
       stepping) and fell back to a transient solve with the outputs off,
       and the accuracy sweep found a PTAT drop of 344 to 353 V.
     - The start-up's comparator and hysteresis make the solve harder, and
       the res_xhigh_po body has a false solution at hundreds of volts.
     - itl1=1000 in the sign-off configuration, a drain junction on B (to
       the VDD well) and on E8 (to the substrate), DC solves in the command
       benches seeded at the operating point, and every bench refuses a
       PTAT drop above 0.2 V.
   * - Two devices of the start-up had the same instance name, xmfy.
     - A copy and edit slip.
     - Renamed; ngspice does not stop on it.
   * - On 1 of 10 samples at ss_cold the 100 us ramp never started the
       core (ramp_slow_mc, 15 us).
     - The transient's first solve, at 0 V of supply, landed on the
       resistor's false point with 2.3 kV across R_PTAT, and the transient
       stayed there.
     - Both ramp benches start their transients from every node at 0 V
       (uic), which is exact at 0 V of supply.

Temperature weighting
---------------------

The weighting is centred on the kit's original res_xhigh_po card, tc1 =
-1.47e-3 - 5e-7 (Rs - 2000 ohm/sq) and tc2 = 2.7e-6 at 25 C. The first cut was
centred on the combined card's -2470 ppm/C and read 14.1% at 125 C and 1142
ppm/C at tt once the original card's TC was restored (accuracy bench, tt). R_PTAT is now w 2.85 um,
l 65 um (46 kohm, VT ln 8 over 1.17 uA, 22% of the branch current at 27 C), and
each R_VBE is w 5.73 um, l 502 um (177 kohm). At typical alone the two ends of
the range level at R_VBE l 515 um. The ratio was then tilted towards the PTAT
side until the cold end at ss_cold and the hot end at ff_hot deviate equally
from their 27 C values (-3.35% and -3.48% at 5.0 V and code 32), which is what
the trimmed rows judge. The sinks and the reference diode are now W 10 um, L
14 um (140 um^2) for 0.25% sigma per output.

.. list-table:: Branch-imbalance budget at ss_cold (kit mismatch constants)
   :header-rows: 1

   * - Term
     - Device
     - Share of branch current, sigma
   * - PMOS pair
     - W 31.5 um, L 16 + 4 um, gm/I 3.55 /V
     - 0.24%
   * - NMOS pair offset
     - W 20 um, L 16 um, 0.65 mV, 3.2% of the PNP current at -40 C, PTAT
       share 15%
     - 0.48%
   * - R_VBE pair
     - w 5.73 um, l 502 um, 85% of the branch current
     - 0.10%
   * - Total (root sum of squares)
     -
     - 0.55%, over the 0.4% budget

With the PTAT share near 15% at -40 C instead of 5.6%, the NMOS pair's offset
now costs 0.48% of the branch current, and the budget is missed. An NMOS pair
of W 60 um, L 16 um (0.37 mV, 0.28%, total 0.39%) was tried and taken out
again: its gate capacitance on Y and its source capacitance on A and B slowed
the loop, so that ramp_fast at ss_cold never settled (the start-up still
injected at the end of the record) and wake at ss_cold ended 8.6% off. The
larger pair needs the faster loop of the wake-up redesign first.

.. list-table:: Accuracy budget against measured figures (schematic, accuracy bench, 2026-12-25)
   :header-rows: 1

   * - Item
     - Budget, %
     - Measured, %
   * - Bow and res-corner TC shift at the worst end (code 32, 5.0 V,
       temperature sweep of the whole macro)
     - 2.2 + 1.65
     - 3.35 at ss_cold, 3.48 at ff_hot
   * - Trimmed worst over -40 to 125 C and 4.5 to 5.5 V, nominal netlist
     - 4.6 (with trim, supply and VBE lines)
     - 2.38 at tt, 3.77 at ss_cold, 3.79 at ff_hot
   * - Output mismatch, sigma per output
     - 0.25
     - 0.252 (mismatch row, 30 samples, tt)
   * - Trimmed worst, 10 mismatch samples (iout_trimmed_rtc_mc)
     - 6.55 before the fix, 5.75 after
     - 4.26 at ss_cold, 4.83 at ff_hot (run before the start-up redesign)

The circuit wins 0.8% of the budget: about 0.45% from tilting between the
corner ends and 0.4% from the larger sinks. The budget's linear sum is
pessimistic, since the trim error and the mismatch of the other outputs do not
reach their worst together on one sample.

.. list-table:: Accuracy bench in its three views (schematic, 2026-12-25)
   :header-rows: 1

   * - View
     - tt
     - ss_cold
     - ff_hot
   * - Plain, as ngspice reads the combined card (err_pct)
     - 13.80%
     - 13.64%
     - 14.05%
   * - Original card restored (err_rtc_pct)
     - 2.38%
     - 3.77%
     - 3.79%
   * - Combined card restored as written (err_combined_pct, printed only)
     - 10.63%
     - 13.23%
     - 9.01%
   * - Drift, original card restored (drift_rtc_ppm_c)
     - 163 ppm/C
     - 258 ppm/C
     - 213 ppm/C
   * - Drift, plain view (drift_ppm_c)
     - 1367 ppm/C
     - 1365 ppm/C
     - 1372 ppm/C

Only the tt drift is a row. The drift at the corners is printed.

Trim and sinks
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Trim units on VP gave code 32 about 38% high, with a ratio that moved
       19% from -40 to 125 C (trim_block).
     - In the kit's models a 0.5 um PMOS carries 1.38 times its width share
       of a 31.5 um one at the same length.
     - The units mirror a local diode of 63 identical units, fed by a copy of
       the branch current through a cascoded NMOS relay.
   * - Short section cascodes pulled the span to 49.86% at tt.
     - Impact-ionisation current in short, narrow PMOS cascodes.
     - Section cascodes at L 4 um, W 3.2 um or more.

Netlists and the simulator
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A net named pd inside the top level was missing from the vectors, and
       the macro's PD line did nothing.
     - ngspice expands subcircuit nets by token, and pd is also a MOS
       instance parameter.
     - The power-down nets are pdown and pdown_b, and the blocks' ports are
       PWRDN and PWRDN_B.
   * - A device at L 60 um had no model.
     - The 5 V MOS bins stop at L 20 um.
     - Long devices are stacks of L 20 um devices.

Wake-up attempts on the first cut
---------------------------------

These attempts tuned the first cut's start-up and missed the wake-up row (PD
release to every output within 1% of its DC operating point, 5 us). Each was
run with the wake bench at the three corners on the schematic; ramp_fast was
checked with it, since a change on the error node moves both.

.. list-table::
   :header-rows: 1
   :widths: 8 44 16 16 16

   * - Attempt
     - Change
     - tt
     - ss_cold
     - ff_hot
   * - 1
     - Start-up injecting into the error node through a W 0.42 um, L 15 um
       device, with hysteresis on the PTAT pair
     - 6.57 us
     - 8.99 us
     - 7.35 us (run before the last change of R_PTAT)
   * - 2
     - As 1, zero resistor in series with the compensation raised two and
       three times
     - not settled
     - not settled
     - 6.4 to 7.2 us
   * - 3
     - As 1, with a gate capacitor from the PWRDN_B line to the error node,
       so that PD release lifts the error node before the start-up has to.
       At 0.5 pF: 5.06, 7.98 and 6.7 us, but ramp_fast at ff_hot rose to
       5.17 us. At 0.25 pF, kept:
     - 6.67 us
     - 7.40 us
     - 7.11 us

The time splits into three parts of similar size. The error node must first
climb from 0 V to about 2 V before the VP stage conducts, the core then
overshoots by a factor of three to six in PTAT current and rings, and the
trim's unit gate line follows about 0.5 us behind the core. At ss_cold an
undershoot takes the core close to its second state, with both PNPs nearly
off, where the loop's restoring drive is small, and the last percent is slow.
A positive-loop gain of 0.1 instead of 0.2 gave 5.4, 8.9 and 7.2 us, no better
at the corners that set the figure. A compensation capacitor of 1 pF instead
of 2 pF raised the loop's unity gain to 390 kHz but left 19 to 33 degrees of
phase margin, and the core limit-cycled.

Start-up and wake-up redesign
-----------------------------

The start-up decides on the drop across R_PTAT against the delta-VBE of its own
1:6 PNP pair, fed with equal currents, so the threshold is VT ln 6, 0.86 of the
final drop at every corner and temperature. Two PMOS pairs in weak inversion,
on tails matched at W L 100 um^2 per unit, compare the two differences into one
NMOS mirror; a gain stage and two inverters make the decision S (high while the
start-up acts) and its complement K. Once released, half of the threshold
pair's tail drops out, so the start-up re-arms only below about half the drop.
All of it runs from a trickle of 1.2 to 1.5 uA that is off in power-down, and
PD release kicks its bias line to its level.

While S is high, the start-up puts a floor under two nodes instead of injecting
a current:

- The error node cannot fall below the level at which the VP stage sinks about
  0.9 of its operating current. An NMOS follower from VDD sets this floor; its
  gate comes from a replica (a follower diode on a copy of the VP-stage device
  and its degeneration) fed with six times the trickle. The follower only
  sources, so the loop still lifts the error node and the floor never holds the
  core below its operating point.
- The NMOS pair's gate line Y cannot fall below the replica's middle node less a
  threshold, through a weak follower. Without it the right branch charges that
  line for most of a microsecond with the left branch off, and the error node
  winds up meanwhile.

The benches read the start-up through gb_core-level nets only, which the layout
labels with these names.

.. list-table::
   :header-rows: 1

   * - Net
     - Meaning
     - Read by
   * - B, E8
     - R_PTAT ends
     - every bench (core current, PTAT check)
   * - A
     - Q1 emitter
     - nodesets of the command benches
   * - startup_decision
     - S, high while the start-up acts
     - wake and ramp benches (release time, drop after release)
   * - startup_gate
     - gate of the follower into the error node
     - wake and ramp benches (injection bound)
   * - startup_floor
     - gate of the follower into Y
     - wake and ramp benches (injection bound)

The core current is taken from the R_PTAT and R_VBE drops, with each resistor's
value read from a replica of the same size in the bench at the same corner and
temperature. The start-up's last injection is bounded by replicas of its two
followers at their own gate voltages with the source at VSS, the worst case;
each replica gate is fed through 1 Mohm, because an ideally driven gate gave the
integrator's ringing of plus and minus 2 uA in the replica's current.

Part times are measured from the start of the record (PD released at 1.02 us),
with a transient of the wake bench's deck that saves the inner nodes (schematic,
2026-12-25). The wake figure is the wake bench's t_settle_us, counted from
release.

.. list-table:: Part times of the redesign (schematic, 2026-12-25)
   :header-rows: 1
   :widths: 10 10 14 16 12 14 12 12

   * - Attempt
     - Corner
     - VP within 50 mV
     - Unit gate line within 50 mV
     - NB within 20 mV
     - IOUT0 within 1%
     - Wake bench
     - Core overshoot
   * - 1
     - tt
     - 2.43 us
     - 2.72 us
     - 3.22 us
     - 4.51 us
     - 3.49 us
     - 69%
   * - 1
     - ss_cold
     - 3.13 us
     - 3.07 us
     - 3.37 us
     - 4.51 us
     - 3.44 us
     - 55%
   * - 1
     - ff_hot
     - 2.77 us
     - 2.48 us
     - 4.84 us
     - 7.00 us
     - 5.98 us
     - 64%
   * - 2
     - tt
     - 2.65 us
     - 3.35 us
     - 3.86 us
     - 4.23 us
     - 3.21 us
     - 17%
   * - 2
     - ss_cold
     - 3.45 us
     - 3.60 us
     - 4.23 us
     - 4.61 us
     - 3.58 us
     - 34%
   * - 2
     - ff_hot
     - 2.45 us
     - 3.17 us
     - 3.78 us
     - 4.67 us
     - 3.64 us
     - 4%
   * - 3
     - tt
     - 2.54 us
     - 2.62 us
     - 3.13 us
     - 4.26 us
     - 3.23 us
     - 31%
   * - 3
     - ss_cold
     - 2.74 us
     - 2.83 us
     - 3.69 us
     - 4.20 us
     - 3.18 us
     - 53%
   * - 3
     - ff_hot
     - 1.87 us
     - 2.56 us
     - 3.10 us
     - 3.37 us
     - 2.35 us
     - 8%

.. list-table:: Attempts of the redesign
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - Start-up
     - Other rows
   * - 1
     - 1:7 PNP threshold with hysteresis; a current injector of 16 bias
       units into the error node with a clamp of two VP-stage copies; a
       balanced precharge current into Y and the error node
     - ramp_fast 3.25 to 5.62 us (ff_hot missed); iq 59.5 uA
   * - 2
     - Trickle mirrored 1:3 to cut iq, a kick on the bias line, the clamp
       replaced by the follower floor on the error node, a follower floor on
       Y, the compensation's far plate held at VDD in power-down
     - wake_mc 3.50 to 14.98 us (one sample stuck); ramp_fast 5.65 us at
       ff_hot; DC solves fell on false points
   * - 3
     - 1:6 threshold on 200 um^2 pairs and 100 um^2 tail units, the decision
       buffered by two inverters, the floor fed from a light line of its own
       (six times the trickle), junction clamps on B and E8
     - wake_mc 3.06 to 3.71 us; ramp_fast 5.61 us at ff_hot; iq 53.5 uA


Attempt 1 met 5 us at tt and ss_cold but overshot by 55% to 69%, and at ss_cold
the PTAT drop fell to 8 mV after release, below the re-arm level. A current
injector into the error node with a clamp made of two VP-stage copies wound the
error node up above its operating level while the NMOS pair's gate line was
still charging, and the trim's extra start-up bias took iq to 59.5 uA.

Attempt 2 met 5 us at all three corners on the nominal netlist but not on
mismatch samples: with a 1:7 threshold (2.7 mV below the final drop at -40 C)
and a comparator offset near 3 mV sigma (two 80 um^2 pairs and 32 um^2 tails),
one ss_cold sample never released. Its DC solves also fell on false points (the
mismatch bench read 0.85% sigma and the accuracy bench 99.999%).

Attempt 3 (in the cells) meets the wake-up row at every corner and on 10
mismatch samples at ss_cold, and keeps ramp_slow, loop, iq, ipd and the accuracy
rows. It still misses:

- ramp_fast at ff_hot, 5.61 us against 5 us. On the 1 us supply ramp the core
  overshoots by 110% to 135% at every corner, as it did in the first cut, and
  at ff_hot the last approach of the negative loop is slow (a time constant
  near 1.3 us, read from the transient) and takes the rest.
- The overshoot rule: 53% on the wake bench at ss_cold (48% to 58% on the 10
  samples) and 110% to 135% on ramp_fast, against 50%.
- The re-arm rule: after release at ss_cold the drop dips to 13.9 mV (9.9 to
  18.3 mV on the 10 samples), under the re-arm level near 18 mV, although the
  start-up does not fire again in these runs.
- The stretch row, 2 us: 2.35 to 3.23 us.
- The loop budget of 400 kHz with 60 degrees and 10 dB was not worked on. The
  loop is unchanged (phase margin 70 to 80 degrees at the three corners); a
  degeneration halved to raise the unity gain left 8.7 degrees at tt.

In attempt 3 the trim's unit gate line settles 0.1 to 0.7 us after VP and NB
0.6 to 1.2 us after it, against their 0.5 us line. No precharge of the trim was
tried, so the trim takes no new signal from the core.

Run times
---------

.. list-table::
   :header-rows: 1

   * - Item
     - Time
   * - One DC solve of the whole macro (iout bench, tt)
     - about 1 s
   * - One transient of 16 us (wake bench, tt)
     - about 5 s
   * - The 115 us supply-ramp transient (ramp_slow, tt)
     - about 17 s
   * - ``signoff run signoff/grove_bias.toml``, whole, 8 cores
     - 4.5 to 6.2 minutes, 33 to 46 CPU-minutes
   * - ``.ci/run`` on a clean clone with an empty HOME, 8 cores
     - 4.5 minutes, 30 CPU-minutes

The trim bench dominates the CPU time: 64 DC solves in one ngspice run per
sample, 33 runs in all.
