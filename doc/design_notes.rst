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
       the operating point (core_block, tt, schematic).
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
       degrees with 2 pF on the error node (core_loop, tt, schematic).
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
       19% from -40 to 125 C (trim_block, schematic).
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
   * - A window of 15% around VT ln 8 on the core's PTAT drop failed one of
       30 mismatch samples at ss_cold, whose core was at its operating
       point with 0.83 of the drop (mismatch bench).
     - The PTAT part is only about 8% of the branch current, so the branch
       imbalance moves the drop by 4.5% sigma at ss_cold (3% at tt and
       ff_hot).
     - A window of 25% in ``benches/ptat.sp``, which iq, iout, mismatch and
       the command benches share. A core that never started reads about
       1e-12 V there (startup_cut patch, iq and mismatch at the three
       corners), and a core short of its current by a tenth reads near half
       the drop or less. Without the check, iq read 2.2 uA with the core off
       and met its row. The patch is not listed as a fault on iq, because
       signoff's fault check counts only a row that is measured and missed,
       and the check stops the run instead.

Layout
------

The drawn core is written by ``layout/gb_core.py`` (``make layout``), which
reads every size from the schematic, has Magic's kit generators draw each MOS
finger and each resistor, and places them in rows with one metal-3 track
per net above each row and a metal-4 spine joining a net's tracks. Figures
below come from ``signoff run signoff/gb_core.toml`` or ``signoff sim`` on the
extracted core unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - 40 KLayout difftap.3 and 660 Magic diff/tap.3 errors in the PNP
       array.
     - The kit's PNP cell has its collector tap at its edge, so units
       abutted at 6.7 um left the taps 0.26 um apart.
     - Units on a 7.0 um pitch, collector rings joined across the gaps on
       li.
   * - 40 psdm.1 errors in the PNP array after that.
     - The units' p+ implant rings stood 0.3 um apart.
     - p+ implant drawn across every gap between units.
   * - via.1a_b, m2.5 and off-grid errors on the straps.
     - Vias were centred on pad centres that lie on a 2.5 nm grid, and the
       via edges rounded to 1 nm.
     - Every via and strap centre snapped to 10 nm.
   * - 55 ct.4 errors (mcon not covered by li) at guard-ring corners.
     - The snapped contact slid off the 0.17 um li ring.
     - An li pad under every ring contact.
   * - VSS shorted to VP in a test netlist with a 0.69 um resistor.
     - The end pads of a narrow resistor are too narrow for two straps side
       by side, so both ends' straps met on metal 2.
     - The bottom strap of a narrow resistor steps out beside its pad on
       metal 1.
   * - core_wake 9.2 and 8.4 us at ss_cold and ff_hot, against 7.47 and
       7.14 us on the schematic.
     - Wiring on the error node and on the start-up decision node, whose
       tracks ran to a spine column at the right edge. With the extracted
       capacitance of either node alone removed from the run deck, ff_hot
       settled 0.46 and 0.55 us sooner (ngspice by hand).
     - Each spine sits in the middle of its net's terminals, and tracks are
       0.36 um wide on a 0.9 um pitch: 6.73, 8.99 and 7.79 us. The row
       stays open, since the schematic misses it too.
   * - 2 KLayout m2.2 and 12 Magic met2.2 errors with the start-up
       redesign's netlist (83 devices), at the left end of two MOS rows.
     - The junction clamps on the R_PTAT ends (W 0.42 um, L 0.5 um) have
       drain, gate and body on one rail. Each terminal's strap landed on
       that net's track with its own via-2 pad, and pads of neighbouring
       terminals 0.4 um apart stood 0.12 um apart. Any short device with
       neighbouring terminals on one net does this, wherever it sits.
     - Pads of one net on one track that stand closer than 0.42 um are
       joined by a metal-2 bar. DRC and LVS pass on that netlist, on a
       form of it with two more devices, and on the netlist in ``cells/``.
   * - 1 KLayout via2.2 and 1 Magic via2.2 error with the loop rework's
       netlist (89 devices), on the VDD track above the clamp on B.
     - The clamp's gate and drain pads, both on VDD, stood 0.39 um apart.
       The bar joined their pads, but each pad kept its own via 2, 0.19 um
       from the other.
     - A pad closer than 0.4 um to the last via 2 on its track gets no via
       of its own. DRC and LVS pass.
   * - The start-up's threshold pair (one unit and six) sat in the second
       ring of the core's 7 x 7 PNP array, all seven to one side of the
       centre.
     - The script drew every PNP in one array, the core's Q1 in the centre
       and the rest in schematic order around it.
     - Each subcircuit's PNPs get their own 5 x 5 array (below).
   * - On the extracted core, ngspice printed "out of range for ^" in
       R_VBE and R_PTAT segments and voided runs: wake, ramp_fast and
       ramp_slow at ss_cold, and 7 of 10 accuracy samples at ss_cold. The
       schematic solved every one of them.
     - Series segments of res_xhigh_po leave joints that only the
       resistors' behavioural bodies reach. During gmin stepping a joint
       can be thrown to 1e180 V, and the body expression overflows or the
       solve lands on the model's false point, hundreds of volts across a
       segment. Segments of 130 um instead of 45 um still failed 7 of 10
       samples.
     - Each resistor is one straight body, as in the schematic. The whole
       sign-off then solves every nominal run and 18 of 20 accuracy samples,
       but the 675 um tall cell's long spines slow the wake-up to 5.10 us
       and ramp_fast to 6.39 us at ss_cold (listed in signoff/pending).
       Segments of at most 130 um met those two at ss_cold (3.84 and
       4.24 us), but in the whole sign-off they voided the nominal accuracy
       run at tt, 2 of 30 trim and mismatch samples and 15 of 20 accuracy
       samples, so they were not kept.
   * - After the solver change, R_VBE drawn in two segments of 251 um each
       and interleaved (A B B A) passed DRC and LVS and shrank the cell to
       167.6 um x 437.1 um (73,270 um^2), but the accuracy bench at ss_cold
       gave no value for 5 of 10 samples: "out of range for ^" in a
       segment's body during the plain sweep (``signoff sim`` of
       2026-12-25, extracted core).
     - The same joints as above. The solver's retries do not reach a
       solve that overflows inside the body expression.
     - Not kept. R_VBE stays two straight bodies side by side, each
       resistor one body.

Matching is built in as follows. The PNPs of each subcircuit form their own
common-centroid array inside a substrate tap ring, 2 um from the next. The
unit alone on its emitter net (Q1 in gb_core, the threshold pair's single
unit in gb_startup) is placed in the centre, and the other units are placed
around it in pairs mirrored through the centre, edge slots before corners.
The core's eight Q8 units fill the first ring. The start-up's six units are
placed left, right, above, below and at two opposite corners, with dummies at
the other two. A ring of sixteen dummies, emitter, base and collector on VSS,
closes each 5 x 5 array. The resistors and the placement of the arrays are
described under Compact core layout below.
The PMOS and NMOS pairs and their cascodes are each split into fingers in a
common-centroid line with a dummy at each end, all in one orientation.
Devices that the script does not know by name are placed in schematic order
in rows of their own type.

.. list-table::
   :header-rows: 1

   * - Netlist
     - PNP arrays
     - Size
     - Area
   * - ``cells/`` (47 devices)
     - one, 5 x 5
     - 249.2 um x 150.1 um
     - 37,407 um^2
   * - start-up redesign (83 devices)
     - two, 5 x 5 each
     - 305.7 um x 183.3 um
     - 56,030 um^2
   * - start-up redesign, one 7 x 7 array as before
     - one, 7 x 7
     - 283.1 um x 188.8 um
     - 53,440 um^2
   * - final netlist, each resistor one body
     - two, 5 x 5 each
     - 177.0 um x 674.6 um
     - 119,404 um^2
   * - loop rework (89 devices), each resistor one body (kept)
     - two, 5 x 5 each
     - 167.6 um x 688.1 um
     - 115,345 um^2
   * - final netlist, resistor segments of at most 130 um (not kept)
     - two, 5 x 5 each
     - 177.4 um x 299.0 um
     - 53,043 um^2

The second array costs about 5% of area, because the resistor row that it
leads sets the cell's width.

The core_wake bench reads the branch current from node voltages, as the
whole-macro benches do, so that it survives extraction. The R_PTAT end
voltages are divided by replicas of R_PTAT and R_VBE, and replicas of the
start-up's two followers at their own gate voltages bound the injection at
the end. The replicas are in ``benches/core_probe.sp``, which names no net
path. Each bench includes a second small file that taps the start-up's gate
nets at the core's place in that bench (``benches/core_probe_core.sp`` for
the core alone at ``xcore``). With the redesign's netlist (83 devices), the
extracted core settles in 3.91, 3.62 and 4.33 us at tt, ss_cold and ff_hot,
with the start-up's bound under 0.04% of the core current at the end
(``signoff run signoff/gb_core.toml``, 2026-12-25). The netlist in ``cells/``
has no startup_floor net, so the bench cannot run on it.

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

Crossings
---------

``make crossings`` runs each block's short benches once at the crossings of
the corners, outside CI. The corners are in ``benches/crossings/crossings.toml``
and the target calls ``signoff sim`` once for each corner, two simulations at
a time. Every deck bench whose figure depends on the resistor also runs in the
restored-TC view through ``benches/restored.py``, which builds the same deck on
a copy of the cells with the kit card's tc1 and tc2 restored. The plain view
through that script gives exactly the deck bench's figures (loop, iq and iout
at ss_cold, checked once).

On the cells before the whole-range redesign (``make crossings`` of 2026-12-26,
extracted core, 6 minutes, two simulations at a time) every loop, ramp_slow and loop_rtc figure is met at
every crossing, and so is every row at ss_cold and ff_hot. These miss:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Figure
     - Reading
   * - ff, 125 C, 4.5 V (ff_hot_4v5)
     - wake-up, plain and restored-TC view; ramp_fast, plain and restored
     - 7.19 us, 8.28 us; 5.57 us, 6.63 us
   * - ss, 125 C, 4.5 V (ss_hot_4v5)
     - wake-up, plain and restored; ramp_fast, restored
     - 6.41 us, 8.38 us; 6.20 us
   * - ff, -40 C, 5.5 V (ff_cold_5v5); ss with res low (ss_res_low)
     - iq, which the specification states at tt and 27 C only
     - 71.7 uA; 65.8 uA

The record of 2026-12-25 (5.58 us at ff, 125 C, 4.5 V) called its figures
extracted, but the crossing configuration had no layout key then, so they were
the schematic's. The configuration now lists the core's layout.

iout_typical misses at every crossing but tt, as it must: it is the
untrimmed output against 10 uA, and the specification states it at tt.

On the final cells (whole-range redesign, compact drawing; ``make crossings``
of 2026-12-26, extracted core, 6 minutes) every loop and loop_rtc figure is met
at every crossing, and so is every row at ss_cold and ff_hot. These miss:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Figure
     - Reading
   * - ff, 125 C, 4.5 V (ff_hot_4v5)
     - wake-up, plain and restored-TC view; ramp_fast, restored
     - 5.17 us, 6.11 us; 5.13 us
   * - ss, 125 C, 4.5 V (ss_hot_4v5)
     - wake-up, restored
     - 5.70 us
   * - ss, -40 C, 4.5 V, res low (ss_res_low)
     - ramp_slow, plain view (restored 2.99 us)
     - 10.63 us: the decision falls 11.3 us after the ramp's end, 1.75 us
       after the drop crosses its threshold
   * - ff, -40 C, 5.5 V (ff_cold_5v5); ss with res low (ss_res_low)
     - iq, which the specification states at tt and 27 C only
     - 71.8 uA; 65.8 uA

The first four are the project rows wakeup_hot_low, wakeup_hot_low_rtc and
ramp_fast_hot_low_rtc and are listed in the pending file with them. The slow
ramp at ss with res low is new with the redesign (the record above met it) and
is listed under crossings; no attempt was made on it.

Start-up and wake-up redesign
-----------------------------

The start-up decides on the drop across R_PTAT against the delta-VBE of its own
1:6 PNP pair, fed with equal currents, so the threshold is VT ln 6, 0.86 of the
final drop at every corner and temperature. Two PMOS pairs in weak inversion,
on tails matched at W L 100 um^2 per unit, compare the two differences into one
NMOS mirror; a gain stage and two inverters make the decision S (high while the
start-up acts) and its complement K. Once released, half of the threshold
pair's tail drops out, so the start-up re-arms only below about half the drop.
All of it runs from a trickle that is off in power-down, 0.77 to 2.38 uA over
the corners and crossings (schematic operating points, whole-range redesign
below), and PD release kicks its bias line down from VDD to 33 to 180 mV above
its level.

While S is high, the start-up puts a floor under two nodes instead of injecting
a current:

- The error node cannot fall below the level at which the VP stage sinks the
  replica's current. Six times the trickle is 0.64 to 1.38 of the VP stage's
  operating current over the corners and crossings (schematic operating
  points, whole-range redesign below). An NMOS follower from VDD sets this floor; its
  gate comes from a replica (a follower diode on a copy of the VP-stage device
  and its degeneration) fed with six times the trickle. The follower only
  sources, so the loop still lifts the error node.
- The NMOS pair's gate line Y cannot fall below the replica's middle node less a
  threshold, through a weak follower. Without it the right branch charges that
  line for most of a microsecond with the left branch off, and the error node
  winds up meanwhile.

The benches read the start-up through gb_core-level nets only, which the layout
labels with these names.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Res and cap
   * - ss_cold
     - ss
     - 4.5 V
     - -40 C
     - high
   * - ff_hot_4v5
     - ff
     - 4.5 V
     - 125 C
     - low
   * - ss_hot_4v5
     - ss
     - 4.5 V
     - 125 C
     - high
   * - ff_cold_5v5
     - ff
     - 5.5 V
     - -40 C
     - low
   * - ss_res_low
     - ss
     - 4.5 V
     - -40 C
     - low
   * - ff_res_high
     - ff
     - 5.5 V
     - 125 C
     - high
   * - ff_hot
     - ff
     - 5.5 V
     - 125 C
     - low

The passive crossings take the transistor corner's own temperature and supply.
Slow MOS with low resistors runs the most current through the weakest devices,
so it is taken cold at 4.5 V, where headroom is least. Fast MOS with high
resistors runs the least current against the most leakage, so it is taken hot
at 5.5 V. ff_hot is there for the restored view of wake, ramps and loop, and
its plain view repeats the sign-off corner.

The benches are iout (sinks), iq and ipd (input buffers), loop, wake,
ramp_fast and ramp_slow (core and start-up), and trim (trim mirror, nominal
part only). The accuracy bench sweeps its own temperatures and supplies and
the mismatch bench needs samples, so neither is in the run. iout_typical and
iq hold only at tt, and their figures elsewhere are printed for reference.

Trial run of 2026-12-25
~~~~~~~~~~~~~~~~~~~~~~~

This run is of the schematic before the core's redesign. It must be repeated
on the final design. It was made on a copy of the branch in which the wake and
ramp decks read their probes one level down (``xdut.xopen.xcore``), where the
split top level puts them. The whole target took 7.8 minutes on two cores (14
CPU-minutes). Figures are from the schematic. The restored-TC view is marked
rtc. Wake and ramp times are in us, and "none" means that an output was still
outside its 1% band at the end of the record.

.. list-table::
   :header-rows: 1

   * - Corner
     - wake
     - wake rtc
     - ramp_fast
     - ramp_fast rtc
     - ramp_slow
     - ramp_slow rtc
   * - ss_cold
     - 7.38
     - 12.79
     - 4.16
     - 5.74
     - 0.76
     - 0.75
   * - ff_hot_4v5
     - 8.50
     - 13.63
     - 5.62
     - 4.26
     - 3.61
     - 3.26
   * - ss_hot_4v5
     - 10.75
     - 14.91
     - 6.04
     - 6.09
     - 3.95
     - 4.21
   * - ff_cold_5v5
     - none
     - none
     - none
     - none
     - 0.58
     - 0.58
   * - ss_res_low
     - 5.49
     - 6.67
     - 2.88
     - 3.39
     - 0.83
     - 0.79
   * - ff_res_high
     - 5.86
     - 7.05
     - 4.47
     - 4.05
     - 2.38
     - 2.62
   * - ff_hot
     - 7.10
     - 4.50
     - 4.59
     - 5.42
     - 2.69
     - 2.93

.. list-table::
   :header-rows: 1

   * - Corner
     - loop pm_deg (rtc)
     - loop gm_db (rtc)
     - loop net_dc_gain (rtc)
     - iq uA (rtc)
     - ipd uA
     - iout mean uA (rtc)
     - trim span %, err %
   * - ss_cold
     - 65.8 (59.8)
     - 7.31 (6.39)
     - 0.205 (0.207)
     - 49.8 (42.3)
     - 0.0008
     - 10.06 (8.49)
     - 50.21, 0.26
   * - ff_hot_4v5
     - 80.8 (84.0)
     - 12.12 (13.92)
     - 0.212 (0.210)
     - 43.4 (54.6)
     - 0.027
     - 8.80 (11.16)
     - 50.21, 0.26
   * - ss_hot_4v5
     - 78.6 (82.8)
     - 11.39 (13.54)
     - 0.208 (0.205)
     - 32.3 (42.3)
     - 0.0066
     - 6.53 (8.64)
     - 50.21, 0.26
   * - ff_cold_5v5
     - 63.7 (58.5)
     - 6.69 (5.98)
     - 0.213 (0.215)
     - 67.9 (58.7)
     - 0.0011
     - 13.55 (11.62)
     - 50.21, 0.26
   * - ss_res_low
     - 75.2 (71.1)
     - 9.31 (8.26)
     - 0.203 (0.204)
     - 66.3 (57.3)
     - 0.0008
     - 13.58 (11.65)
     - 50.21, 0.24
   * - ff_res_high
     - 70.3 (75.5)
     - 8.91 (10.15)
     - 0.220 (0.217)
     - 33.2 (43.4)
     - 0.060
     - 6.52 (8.65)
     - 50.21, 0.29
   * - ff_hot
     - 76.2 (79.9)
     - 10.33 (11.58)
     - 0.216 (0.214)
     - 44.0 (55.4)
     - 0.060
     - 8.79 (11.20)
     - 50.21, 0.26

On the same copy, signoff's faults check first ran the whole specification at
its three corners on two cores. Every figure equalled that of the sign-off run
in the README (for example mismatch 0.353%, loop_pm 65.8 degrees, iq 49.3 uA),
so splitting the top level moved nothing. The faults copy_tripled (loop_gain
0.62 to 0.65) and startup_cut (ramp_slow not settled) were caught.

In the crossings, every run completed, and the core was at its operating point
(PTAT drop within 4% of VT ln 8) at the end of every iq run and in every iout
solve. The trim
bench found no reversal at any corner. What failed:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - At ff_cold_5v5 the core does not settle after PD release or the 1 us
       ramp, in either view. The core current swings between 4.6 and
       10.0 uA and the start-up's injector fires again about every 0.9 us
       to the end of the record (outputs 9% off in the plain view, 31% in
       the restored one). The 100 us ramp settles in 0.58 us.
     - A relaxation oscillation between the core and its start-up: the
       injector re-arms on the core's undershoot. The small-signal loop is
       stable there (63.7 degrees, 6.7 dB).
     - Open, for the core's redesign. The case is kept as a crossing corner.
   * - The wake-up misses 5 us at every crossing in both views, up to
       14.9 us (ss_hot_4v5, rtc). The restored view is slower than the plain
       one except at ff_hot.
     - As for the wakeup row: the error node's climb, the VP slew and the
       ringing.
     - Open, for the core's redesign.
   * - ramp_fast misses 5 us at ff_hot_4v5 (5.62 us) and ss_hot_4v5
       (6.04 us) in the plain view, and at ss_cold (5.74 us), ss_hot_4v5
       (6.09 us) and ff_hot (5.42 us) in the restored view.
     - The same wake-up path, started by the supply ramp.
     - Open, for the core's redesign.
   * - The wake and ramp benches' start-up check reads the injector with the
       wrong sign. A firing injector reads negative (down to -4.7 uA at
       ff_cold_5v5), so the 0.1% limit on the injection at the end of the
       record can never trip. At ff_cold_5v5 only the settling band failed
       the run.
     - The injector current is taken as minus the PMOS drain current, while
       the core current is taken as the PMOS drain current itself.
     - Open. The wake and ramp benches must read the injection with the
       core current's sign.
   * - iq reads 67.9 uA at ff_cold_5v5 and 66.3 uA at ss_res_low in the
       plain view, over the 60 uA of the iq row, which holds at tt only.
       The restored view reads 58.7 and 57.3 uA.
     - The plain view's flat resistor runs the outputs about 35% above
       10 uA at code 32 at those corners (13.6 uA).
     - None needed for the row. Noted for the power budget.
   * - ipd printed "not measured" at ss_cold and ss_res_low (0.0008 uA).
     - The figure is under a nanoampere, which signoff takes for a missing
       unit prefix.
     - The crossings configuration lists idd_ua in the ipd bench's
       as_printed. Rerun at those two corners, the row is met.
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

Supply-ramp attempts
--------------------

On the 1 us supply ramp with PD low (ramp_fast), the core overshoots its final
current by 110% to 130% at every corner, and at ff_hot the negative loop then
takes until 5.73 us to bring the outputs into their 1% band. The cause is the
compensation, not the start-up. Its far plate (zc) is held at VDD, so the 2 pF
gate capacitor couples the supply ramp into the error node, whose operating
level is referred to VSS. In a transient of the ramp_fast deck that saves the
inner nodes (extracted core, ff_hot), the error node follows the supply to
4.6 V by the end of the ramp and 5.4 V at 1.2 us, against its operating level of
2.55 V, before the start-up's decision rises at 1.0 us. The VP stage then pulls
VP 1.3 V below VDD while the NMOS pair's gate line (Y) is still at 0.4 V, so the
left branch's PMOS current winds the error node up further. The core peaks at
2.05 times its final current at 1.6 us, and the loop then discharges the error
node from 2.9 V with a time constant near 1.2 us (5.26 uA at 5.0 us against
5.11 uA final).

The attempts below were run with ``signoff sim`` at each corner with
``--samples 0`` on the extracted core (``make layout`` before each run),
2026-12-25. Times are in us, and "DC" means that the bench's DC solve failed, so
no figure was made.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 10 10 10 10 10

   * - Attempt
     - Change
     - ramp_fast tt
     - ramp_fast ss_cold
     - ramp_fast ff_hot
     - wake tt
     - wake ss_cold
     - wake ff_hot
   * - 0
     - None (the cells as merged)
     - 3.54
     - DC
     - 5.73
     - 4.10
     - DC
     - 4.60
   * - 1
     - Compensation referred to VSS: NMOS gate capacitors, an NMOS triode
       zero device (W 0.42 um, L 16 um) gated by PWRDN_B, and the plate held
       at VSS in power-down
     - 3.17
     - 7.24
     - 3.43
     - 3.21
     - 5.31
     - 3.19
   * - 2
     - Compensation split, 1 pF to VDD and 1 pF to VSS, each half with its
       own zero device at twice the resistance, so that the ramp divides the
       error node up to about 0.46 VDD
     - 3.48
     - 5.24
     - 5.08
     - 4.19
     - 4.47
     - 4.34
   * - 3
     - As 1, with three bias units instead of one as the load of the
       start-up's gain stage (Sa), to raise the decision sooner
     - DC
     - 7.85
     - 2.54
     - DC
     - 7.21
     - 3.01

With ``--schematic`` the cells as merged read 3.57 us on ramp_fast and 3.33 us
on wake at ss_cold. None of the attempts is kept, because each breaks the
wake-up row or ramp_fast at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ramp_fast misses 5 us at ff_hot (5.73 us); the core overshoots by
       110% to 130% on the 1 us ramp at every corner.
     - The compensation's far plate is held at VDD, so the supply ramp drags
       the error node to near VDD before the start-up acts, as above.
     - Open. Referring the capacitor to VSS (attempt 1) cuts the overshoot
       to 5.8% and meets ff_hot (3.43 us), but see the next entry.
   * - With the compensation referred to VSS, ramp_fast at ss_cold rose to
       7.24 us and wake at ss_cold to 5.31 us.
     - The error node no longer rises with the ramp, so the core waits for
       the start-up. Its decision S rises only 1 us after the ramp and
       after PD release, because the gain stage's output Sa starts below
       VSS and is pulled up by one bias unit. The floor then holds the error
       node at 1.6 to 1.75 V, the core overshoots by 60%, and after release
       the PTAT drop dips to 9 mV, under the re-arm level, so the start-up
       fires a second time on the ramp (5.0 to 7.5 us).
     - Open. The decision must be up at release and during the ramp
       without a stronger static load on Sa (attempt 3), for example a
       kick on Sa from the power-down line.
   * - Three bias units on Sa (attempt 3) made the DC solves of ramp_fast
       and wake land at tt with the outputs off (final deviation 1.5e7%)
       and slowed ss_cold to 7.2 to 7.9 us.
     - Not analysed. The stronger load moves the gain stage's trip point,
       and the whole macro's DC solve is fragile near the start-up's
       decision.
     - Taken out.
   * - With the cells as merged, the wake, ramp_fast and ramp_slow runs at
       ss_cold on the extracted core print an ngspice error in their first
       DC solve ("out of range for ^", in the body of an R_PTAT segment next
       to E8), and signoff takes each run as not measured. The schematic
       runs. On 10 mismatch samples at ss_cold the extracted core solves
       (wakeup_mc 3.41 to 4.18 us, ramp_slow_mc 0.76 to 0.91 us).
     - The drawn R_PTAT is split into segments, and the joints between them
       have no junction clamp, so a Newton step can put hundreds of volts on
       a segment, where the res_xhigh_po body overflows. The solve goes on
       and lands on the operating point (ramp_slow's DC outputs read 9.48 uA,
       the transient's final value), but the error line stays in the log.
       The attempts above print no such error at ss_cold.
     - Open.

Wake-up and supply ramps on the drawn core
------------------------------------------

On the extracted core the wake-up at ss_cold read 5.10 us against 3.33 us on the
schematic. A probe of the start-up's nets in the wake deck (ss_cold) showed why:
the decision S rose 0.63 us after release instead of 0.16 us, because the
gain stage's output Sa is pulled up by one bias unit that runs at 40 to 200 nA in
weak inversion while the bias line settles, and the PNP arrays and resistors
stood at the bottom of a row 500 um tall, so every emitter and resistor end
reached the routing channel through a strap as long as R_VBE. The entries below
were run with ``signoff sim`` on the extracted core, 2026-12-25, one corner at a
time with ``--samples 0`` unless samples are named. Times are in us.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Step
     - Change
     - Result
   * - 1
     - Arrays and resistors hang from the top of their row, and a grounded
       resistor's VSS end points down (kept)
     - Wiring capacitance on E8 298 to 80 fF, on the start-up's Y6 242 to
       71 fF, on X 134 to 62 fF, on B 168 to 93 fF. wake ss_cold 4.86;
       wakeup_mc 4.49 to 5.75 (3 of 10 over). ramp_fast 6.36 at ss_cold and
       5.71 at ff_hot, unchanged.
   * - 2
     - Bias-line kick xmbk W 10 to 16 um (not kept)
     - wake ss_cold 4.62, but wakeup_mc 4.02 to 8.00: sample 1 re-fires
       after its undershoot.
   * - 3
     - A 36 fF gate capacitor from PWRDN_B onto Sa (xmks), so that release
       and a supply ramp lift the decision at once (kept)
     - wake ss_cold 4.05, ramp_fast ss_cold 5.83; wakeup_mc 3.80 to 14.98,
       with 2 samples whose start-up never released. At -40 C the 1:6
       threshold is 36.0 mV against a 41.3 mV drop, and that 5.3 mV margin
       is about two sigma of the pairs' and tails' mismatch.
   * - 4
     - Threshold pair 1:5, VT ln 5 (kept)
     - wakeup_mc 3.77 to 4.29 at ss_cold; wake 4.40 tt, 4.10 ss_cold,
       4.96 ff_hot; ramp_fast 3.56 tt, 5.08 ss_cold, 5.74 ff_hot
   * - 5
     - Ramp cancellation: a 0.3 pF gate capacitor on VDD into a diode,
       mirrored 7:1 out of the error node (not kept)
     - Overshoot on ramp_fast 122% to 58% at ss_cold and 110% to 18% at
       ff_hot, but the outputs were still 0.33% and 0.69% off at the end of
       the record: the diode's node decays in weak inversion, so its current
       falls only as 1/t and the mirror unbalances the error node for
       microseconds.
   * - 6
     - As 5, the diode's node grounded by the start-up's released state (not
       kept)
     - Nothing cancelled (ramp_fast 5.95 ss_cold, 5.81 ff_hot): the
       released state is high at the start of a ramp, before the kick of
       step 3 lifts the decision.
   * - 7
     - As 5 with a triode leg (W 0.42 um, L 20 um, gate on VDD) from the
       diode's node to VSS, and 0.6, 0.9, then 1.2 pF (kept at 1.2 pF)
     - ramp_fast ss_cold 4.05, 3.54, 4.07 and ff_hot 5.37, 5.15, 4.99
       (tt 3.71 at 1.2 pF)

With steps 1, 3, 4 and 7 in the cells, one run of every transient bench and the
loop (``signoff sim`` of wake, ramp_fast, ramp_slow, loop, iq, ipd, iout and
mismatch at the three corners, ``-j 3``, 7.7 minutes, 2026-12-25, extracted
core) reads:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - wake, us
     - 4.41
     - 4.67
     - 4.91
   * - ramp_fast, us
     - 3.71
     - 4.07
     - 4.99
   * - ramp_slow, us
     - 1.31
     - 0.82
     - 2.61
   * - wakeup_mc on 10 samples, us
     - 4.34 to 4.46
     - 4.27 to 4.98
     - 3.37 to 5.34, 3 over 5
   * - core overshoot on wake, %
     - 36
     - 58
     - 11
   * - core overshoot on ramp_fast, %
     - 42
     - 59
     - 27
   * - PTAT drop's low point after release on wake, mV
     - 52.8
     - 10.5
     - 71.1
   * - loop phase margin, deg
     - 73.9
     - 68.0
     - 78.7
   * - loop gain margin, dB
     - 9.3
     - 7.8
     - 11.4
   * - iq, uA
     - 53.6
     - 50.2
     - 55.2

At ff_hot the last part of every settling is the negative loop's own approach
from about 7% above the final current, with a time constant near 1.1 us, which
is the loop's unity gain near 150 to 200 kHz. That is the loop-bandwidth item
of the pending list, and it is why the ff_hot samples of wakeup_mc sit near
5 us. The overshoot rule (under 50%) and the re-arm rule (the PTAT drop never
below about half the threshold after release) are still missed at ss_cold.

Loop bandwidth attempts
-----------------------

The negative loop runs from the error node through the VP stage to VP and back
through the PMOS pair. The left half of the pair drives the error node
directly. The right half's current reaches it only through Y and the NMOS
pair, with the opposite sign and a larger size. Above the Y node's pole,
near 1 MHz, the direct path wins, so the cells as merged had a right-half-plane
zero paired with that pole. AC runs of a working copy of the loop deck that also
drives a current into the error node (extracted core, tt, 2026-12-25) read the
drive of the error node from the VP stage's input as 2.4 to 2.6 uS from 10 kHz
to 1 MHz, while its phase fell to -61 degrees at 400 kHz and -128 degrees at
1 MHz. That lag, more than the VP pole, put the loop's -180 degrees near
0.8 MHz, and it is why a stronger VP stage (attempt 1), or a smaller capacitor
in the first cut, left no margin.

The left half's gates now take VP through a PMOS triode (xmrl, W 1.5 um,
L 12 um, gate on VSS), 135 to 147 kohm over the corners. With the left half's
1.4 pF it makes a pole near 0.85 MHz, so both paths reach the error node
together. The triode carries no DC current, so no operating point moves.
A triode of L 10 um alone (attempt 2) raised the phase margin to 86 to 89 degrees and the gain
margin to 18 to 22 dB at an unchanged unity gain. That room then took one
0.45 pF gate capacitor instead of two of 1 pF, with its zero device at 330 to
400 kohm (zero near 1 MHz).

The loop alone left the wake-up at ff_hot near 4 us (attempt 6), because the
start-up's decision S rose 0.9 to 1.7 us after release. A probe of the start-up
in the wake deck showed that the kick on Sa was lost. PWRDN_B rises a gate
delay before PWRDN falls, and xmgpd, still on, drained the kick and left 0.2 V
on Sa at ff_hot, so one bias unit had to charge Sa to the inverter's threshold.
The kick now comes from a local inverter of PWRDN whose weak pull-up lets its
output rise only once PWRDN is low. Sa then reaches 1.7 to 2.2 V within 30 ns
of release, and S rises 0.1 to 0.4 us after release at every corner. The kick
alone (attempt 7) misses ramp_fast at ff_hot, where the loop's last approach
is still slow.

Every attempt was run with ``signoff sim signoff/grove_bias.toml loop wake
ramp_fast --corner tt,ss_cold,ff_hot --samples 0`` on the extracted core
(``make layout`` before each run), 2026-12-25. Attempts 1 and 2 ran the loop
bench only. Each figure reads tt / ss_cold / ff_hot, and "-" means not run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 12 12 12 12

   * - Attempt
     - Change
     - Unity gain, kHz
     - Phase margin, deg
     - Gain margin, dB
     - wake, us
     - ramp_fast, us
   * - 0
     - None (the cells as merged)
     - 173 / 253 / 102
     - 73.9 / 68.0 / 78.7
     - 9.3 / 7.8 / 11.4
     - 4.41 / 4.67 / 4.91
     - 3.71 / 4.07 / 4.99
   * - 1
     - VP-stage degeneration halved (xmr3 W 1.4 um)
     - 374 / 615 / 195
     - 52.5 / 31.6 / 67.3
     - 4.1 / 2.3 / 6.5
     - -
     - -
   * - 2
     - Left half's gates through a triode, W 1.5 um, L 10 um
     - 167 / 242 / 99
     - 87.4 / 86.1 / 88.7
     - 19.7 / 18.0 / 22.4
     - -
     - -
   * - 3
     - 2 with the degeneration halved (xmr3 and its start-up replica xmcr
       W 1.4 um)
     - 330 / 519 / 182
     - 81.7 / 75.0 / 86.1
     - 14.5 / 12.3 / 17.5
     - 4.15 / 3.97 / 5.47
     - 3.23 / 3.00 / 4.33
   * - 4
     - 3 with one 1 pF capacitor (xcc2 out) and the positive loop at 0.1
       (xmp4 W 1.26 um)
     - 445 / 661 / 260
     - 68.3 / 60.5 / 75.6
     - 13.5 / 11.5 / 16.5
     - 3.30 / 3.36 / 4.46
     - 2.67 / 3.36 / 2.70
   * - 5
     - 2 with the degeneration as merged, 0.36 pF (xcc1 W 8 um, xcc2 out),
       zero device W 0.42 um, L 20 um, positive loop at 0.1
     - 402 / 574 / 242
     - 69.3 / 63.3 / 75.8
     - 13.9 / 12.0 / 16.6
     - 3.37 / 4.05 / 4.36
     - 2.67 / 3.89 / 2.10
   * - 6
     - 5 with 0.45 pF (xcc1 W 10 um), zero device W 0.5 um, L 20 um
     - 367 / 528 / 220
     - 72.7 / 67.3 / 78.5
     - 14.5 / 12.7 / 17.2
     - 2.91 / 3.87 / 4.05
     - 2.42 / 3.79 / 2.13
   * - 7
     - Start-up kick from a local inverter of PWRDN, the loop as merged
     - 173 / 253 / 102
     - 73.9 / 68.0 / 78.7
     - 9.3 / 7.8 / 11.4
     - 3.81 / 3.89 / 2.98
     - 3.50 / 2.62 / 5.27
   * - 8
     - 6 and 7, the positive loop at 0.2 as merged
     - 415 / 595 / 249
     - 68.3 / 61.7 / 75.5
     - 13.4 / 11.5 / 16.2
     - 2.88 / 2.96 / 3.05
     - 2.32 / 2.27 / 2.26
   * - 9
     - 8 with the triode at L 12 um (kept)
     - 435 / 644 / 254
     - 72.5 / 63.6 / 79.9
     - 13.1 / 11.0 / 16.1
     - 2.55 / 2.90 / 2.82
     - 2.06 / 2.23 / 2.03
   * - 10
     - 9 with the ramp copy at 0.6 pF (xch W 20 um), then 0.3 pF
       (W 10 um)
     - -
     - -
     - -
     - 2.96 / 3.23 / 3.01, then 2.92 / 3.87 / 3.98
     - 2.35 / 3.12 / 2.26, then 1.86 / 3.68 / 1.87

Attempt 4 met every settling row, with wakeup_mc at 3.09 to 3.66 us at ss_cold
and 4.23 to 4.51 us at ff_hot. It was not kept for two reasons. The halved
degeneration lowers the error node's operating level by about 0.5 V, which
raised the PTAT drop by 1.0% to 1.3% (iout at code 32 read 10.085 uA against
10.051 uA at tt), so the temperature weighting and the trim rows would need
running again. Three copies of a 0.1 positive loop, the planted fault
copy_tripled, would give about 0.35 (three times the 0.115 measured), under the
loop_gain limit, so that fault would no longer be caught. The kept cells leave
the degeneration and the positive loop as merged, and iout reads exactly what
it read before (0.51%, 5.07% and 2.05% at tt, ss_cold and ff_hot).

With the other sizes of attempt 8, triodes of L 8, 10, 12 and 15 um gave phase
margins of 62.9 / 57.0 / 70.6, 68.3 / 61.7 / 75.5, 72.5 / 63.6 / 79.9 and
75.4 / 62.1 / 85.4 degrees and gain margins of 12.8 / 11.5 / 14.9,
13.4 / 11.5 / 16.2, 13.1 / 11.0 / 16.0 and 12.3 / 10.2 / 15.2 dB. A longer
triode delays the left half more than Y delays the right, which adds phase
lead but lowers the gain margin at ss_cold. L 12 um has the most phase margin
at ss_cold.

The supply-ramp copy (xch) was sized when the plate carried 2 pF, and it now
exceeds the coupled current. A probe of the ramp_fast deck showed that it holds
the error node near VSS from about 0.4 us into the ramp until the start-up's
floor lifts it. Smaller copies (attempt 10) settled later at ss_cold, so the
copy is left as it was.

The unity gain at ff_hot is 254 kHz, under the wake-up budget's 400 kHz. The
loop's gain varies by 2.5 times from ff_hot to ss_cold, mostly in the pair's
transconductances, so 400 kHz at ff_hot would put ss_cold near 1 MHz, where the
VP pole and the pole of the two branches leave no 60 degrees. Attempt 4 with
a smaller capacitor (xcc1 W 14 um, zero device W 0.84 um, L 16 um) reached
327 kHz at ff_hot, but 825 kHz at ss_cold with 51 degrees. The phase margin
(60 degrees) and the gain margin (10 dB) of the budget are met at every corner.

The kept cells were run once more at the end, 2026-12-25, on the extracted
core: ``signoff sim signoff/grove_bias.toml wake ramp_fast ramp_slow loop iq
ipd --corner tt,ss_cold,ff_hot -j 3 --samples 0`` (51 s), ``signoff sim
signoff/grove_bias.toml wake --corner ss_cold,ff_hot -j 3`` (10 samples each,
62 s), ``signoff sim signoff/grove_bias.toml ramp_slow --corner ss_cold -j 3``
(10 samples, 85 s) and ``signoff run signoff/gb_core.toml`` (SIGNOFF PASS,
22 s). The figures before come from the run in the previous section, for
unity gain and ipd from the same benches on the cells as merged, and for
core_wake and ramp_slow_mc from the CI sign-off run of 2026-12-25. Each cell
reads before / now.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - wake, us
     - 4.41 / 2.55
     - 4.67 / 2.90
     - 4.91 / 2.82
   * - wakeup_mc on 10 samples, us
     - -
     - 4.27 to 4.98 / 2.85 to 3.08
     - 3.37 to 5.34 / 2.70 to 3.30
   * - ramp_fast, us
     - 3.71 / 2.06
     - 4.07 / 2.23
     - 4.99 / 2.03
   * - ramp_slow, us
     - 1.31 / 0.47
     - 0.82 / 0.24
     - 2.61 / 0.92
   * - ramp_slow_mc on 10 samples, us
     - -
     - 0.87 worst / 0.18 to 0.32
     - -
   * - core_wake (``signoff/gb_core.toml``), us
     - 3.71 / 2.79
     - 4.76 / 3.03
     - 2.82 / 2.46
   * - core overshoot on wake, %
     - 36 / 31
     - 58 / 50 (46 to 52 on the samples)
     - 11 / 2
   * - core overshoot on ramp_fast, %
     - 42 / 37
     - 59 / 55
     - 27 / 7
   * - PTAT drop's low point after release on wake, mV
     - 52.8 / 51.5
     - 10.5 / 24.8 (24.3 to 42.8 on the samples)
     - 71.1 / 70.7
   * - loop unity gain, kHz
     - 173 / 435
     - 253 / 644
     - 102 / 254
   * - loop phase margin, deg
     - 73.9 / 72.5
     - 68.0 / 63.6
     - 78.7 / 79.9
   * - loop gain margin, dB
     - 9.3 / 13.1
     - 7.8 / 11.0
     - 11.4 / 16.1
   * - positive loop gain
     - 0.209 / 0.209
     - 0.206 / 0.206
     - 0.215 / 0.215
   * - iq, uA
     - 53.6 / 53.6
     - 50.2 / 50.2
     - 55.2 / 55.2
   * - ipd, uA
     - 0.0015 / 0.0016
     - 0.0009 / 0.0009
     - 0.063 / 0.063

The start-up's injection at the end of every run above is under 0.09% of the
core current. The overshoot rule (under 50%) is met on wake at tt and ff_hot
but missed on some ss_cold samples (up to 52%) and on ramp_fast at ss_cold
(55%). The re-arm rule (the PTAT drop never below about 18 mV after release)
is met on wake at every corner and on the 10 ss_cold samples. The faults
startup_cut and copy_tripled were applied by hand to the kept cells: ramp_slow
then read 15 us (not settled) at all three corners, and loop_gain 0.62 to
0.64, so both are still caught. signoff's own faults check was not run.

Branch-imbalance attempts
-------------------------

The NMOS pair's offset adds to delta-VBE, so at -40 C, where the PTAT share is
near 15% of the branch current, it moves the PNP currents apart by the offset
over VT times that share. With 8.2 mV um for the 5 V NMOS and the area of the
L 16 um halves, the budget at ss_cold reads as follows. The PMOS pair (0.24%)
and the R_VBE pair (0.13%) are the terms of the design review's budget.

.. list-table::
   :header-rows: 1

   * - NMOS pair and cascodes, W
     - W L of one half
     - Pair offset sigma
     - Offset over VT at -40 C
     - NMOS term
     - Total (root sum of squares)
   * - 20 um (the cells)
     - 320 um^2
     - 0.65 mV
     - 3.23%
     - 0.48%
     - 0.55%
   * - 40 um
     - 640 um^2
     - 0.46 mV
     - 2.28%
     - 0.34%
     - 0.44%
   * - 60 um
     - 960 um^2
     - 0.37 mV
     - 1.86%
     - 0.28%
     - 0.39%

The 0.4% budget needs at least W 56 um (0.398%). A wider pair triples the gate
capacitance on Y, so the Y node's pole falls by about the same factor, and the
triode xmrl that holds the left half back to Y's timing must be retuned. The
kit's 5 V PMOS has no model bin beyond L 20 um (ngspice found no model for
xmrl at L 24 and 36 um), so a slower triode is made narrower at L 20 um.

Every attempt was run with ``signoff sim signoff/grove_bias.toml loop wake
ramp_fast ramp_slow iq iout --corner tt,ss_cold,ff_hot --samples 0 -j 2`` on
the extracted core (``make layout`` before each run), 2026-12-25, and attempt 3
also with ``signoff sim signoff/grove_bias.toml wake --corner ss_cold,ff_hot
-j 2`` (10 samples each). The xmrl sizes were chosen with the loop bench alone
(``signoff sim`` of loop, same corners). Unity gain was read off each loop
run's return-ratio data with the bench's own functions. Each figure reads
tt / ss_cold / ff_hot. Row 0 is the final run of the loop bandwidth attempts. The positive loop gain (0.209 / 0.206 / 0.215) and
iq (53.6 / 50.1 / 55.2 uA) did not move in any attempt, and iout read 0.42% to
0.44% at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 28 11 11 11 11 11 11

   * - Attempt
     - Change
     - Unity gain, kHz
     - Phase margin, deg
     - Gain margin, dB
     - wake, us
     - ramp_fast, us
     - ramp_slow, us
   * - 0
     - None (W 20 um, xmrl W 1.5 um, L 12 um)
     - 435 / 644 / 254
     - 72.5 / 63.6 / 79.9
     - 13.1 / 11.0 / 16.1
     - 2.55 / 2.90 / 2.82
     - 2.06 / 2.23 / 2.03
     - 0.47 / 0.24 / 0.92
   * - 1
     - W 60 um, xmrl as it is
     - -
     - 29.9 / 26.4 / 39.4
     - 5.7 / 5.8 / 6.8
     - 14.90 / 14.98 / 7.76
     - 15.0 / 15.0 / 7.25
     - 0.23 / 0 / 0.58
   * - 2
     - W 60 um, xmrl W 1.3 um, L 20 um
     - 439 / 578 / 288
     - 49.6 / 41.2 / 60.5
     - 9.7 / 8.3 / 11.9
     - 3.94 / 4.57 / 3.93
     - 3.65 / 3.93 / 3.15
     - 0.40 / 0.24 / 0.72
   * - 3
     - W 40 um, xmrl W 1.5 um, L 16 um
     - 435 / 590 / 277
     - 55.8 / 48.2 / 65.2
     - 10.9 / 9.4 / 13.3
     - 3.32 / 4.10 / 3.11
     - 2.67 / 3.16 / 2.20
     - 0.38 / 0.15 / 0.73

In attempt 1 the core did not settle on wake or ramp_fast at tt and ss_cold
(11.7% and 13.1% off at the end of the record at ss_cold). For the W 60 um pair,
triodes of 10, 13, 15, 18, 24 and 33 squares (W 2, 1.5, 1.3, 1.1, 0.84 and
0.6 um at L 20 um) gave phase margins at ss_cold of 35.1, 40.7, 41.2, 40.1, 36.4
and 31.8 degrees, so no triode reaches 45 degrees there. With the Y pole below
the loop's unity gain, the two paths reach the error node together only by
slowing both. For the W 40 um pair, L 12, 16 and 20 um at W 1.5 um gave 42.9,
48.2 and 48.1 degrees at ss_cold (at L 12 um the ff_hot sweep started above the
loop's first pole and gave no figure). L 16 um kept the better gain margin.

Attempt 3 met every nominal row, but not wakeup_mc. At ff_hot the 10 samples
read 3.03 to 3.23 us. At ss_cold 9 samples read 3.44 to 4.11 us, and sample 8
did not settle (43.5% off at the end of the record, overshoot 150%, the PTAT
drop down to 15.6 mV after release, which is near the re-arm level). The core
overshoot on wake also grew with the pair, to 61 / 74 / 22% in attempt 3 and
65 / 67 / 26% in attempt 2, against the 50% of the wake-up rules.

No attempt meets both the rows and the budget, so the cells keep the W 20 um
pair and the budget stays at 0.55%. The wider pair needs a loop whose unity
gain at ss_cold sits well under the Y node's pole of a W 60 um pair, which the
loop-bandwidth item (400 kHz at ff_hot with the 2.5 times spread over the
corners) does not leave.

Model
-----

The model bench (``benches/model.py``) fits ``model/grove_bias.va`` at each
corner from block solves of the macro in the restored-TC view, compiles it
with OpenVAF and runs it against the transistors over the temperature and
supply sweep. The figures below are from ``signoff sim
signoff/grove_bias.toml model`` at each corner, 2026-12-25, on the extracted
core (capacitance only) with the trim, sinks and buffers from their
schematics. Model figures come from the compiled model in ngspice, the others
from the transistors.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - After the 100 us supply ramp the model settled at once (0 us against
       1.29 us at tt), so ramp_diff_us read 1.29 us.
     - While the supply rises the transistors' outputs run 3.5% above their
       DC point (tt) and fall back within about 1 us once it stops. The
       model had no term for the supply's rate.
     - A supply-rate term in the model: the output gains ksupply times VDD
       less VDD through a lag of tsupply. It is fitted to the top of the ramp
       record, with tsupply tied so that the term decays into the 1% band
       when the record does. ramp_diff_us is now 0.003 us or less.
   * - A free least-squares fit of the wake-up chain rang and settled in
       10.7 us against the transistors' 3.2 us (tt).
     - The transistors wait about 2 us after release and then rise within
       0.4 us. A chain of lags and a second-order stage has no dead time, so
       the best fit to the whole waveform trades the wait against a long
       ring.
     - The chain's time scale is tied so that it enters the 1% band when the
       record does, and only its shape is fitted.
   * - With the chain tied to enter a 0.9% band instead, the model settled
       2.7 us early at ss_cold, and at ff_hot a fitted ring peaked at
       1.0098, a hair inside the band.
     - A tail that runs along the band's edge, or a ring that peaks at it,
       moves the settling time by a whole tail or period for a change of a
       few parts in 10^4.
     - A shape is taken only if its entry moves by at most 5% when the band
       is 5% wider or narrower. The fit scans 320 shapes and refines the best
       four that pass by least squares.
   * - At ff_hot the model's outputs were 0.9% low at 4.5 V at every
       temperature, though the core fit matched the core.
     - Where the headroom factor is short of 1, the chain's power-down reset
       still pulls on its second-order stage at (1 - u) / toff, which lowers
       the DC level by 1 + 2 zeta r, r that rate over w0.
     - The core is fitted through the chain's DC level at each supply, and
       the headroom fit is held to a DC level at most 0.1% short of 1 at
       4.5 V, so that it no longer stands in for the core's supply term
       (kv had come out at -4.4%/V).
   * - The headroom fit stopped at von 2.78 V on a ramp made by the model
       with von 2.6 V (Python test).
     - The Jacobian's default steps were below the tolerance of the
       integrated chain, so they read its noise.
     - Steps of 1e-3, from the best of a grid of starts.
   * - One corner took 7.8 minutes, over the 6 minutes allowed.
     - Every DC solve starts afresh, and at ss_cold 31 of 92 solves needed
       dynamic gmin stepping (about 1.9 s a solve on average).
     - The core current is read from the sweep at the trimmed code instead
       of a second sweep at code 32: it does not depend on the code (0.005%
       from code 0 to 63 at ss_cold), because the trim steers its unused
       sections to a dump.
   * - qwake (1.34 to 4.29 nC) and model_charge were the bench's charge,
       not the macro's.
     - The replica followers of ``benches/core_probe.sp`` drew from the
       bench's vdd, and the model bench integrates that source's current
       over the wake record. At the start-up's kick their gates sit volts
       above their grounded sources, so they drew peaks of 559 to 871 uA
       and 1.58 to 2.55 nC a release, against 0.012 to 0.089 nC that the
       macro draws beyond its idle current.
     - The followers draw from vrep, a copy of vdd made by a controlled
       source, so the vdd source carries the macro's current only.
       ``tests/test_supply.py`` holds the wake deck's mean supply current
       over its last microsecond to the iq bench's within 1% at tt. The old
       deck passes that too (53.622 uA both), because the followers draw
       only while the start-up fires, so ``tests/test_probe.py`` also fails
       any bench-side device tied to the bench's vdd.

Two points stand out against their neighbours in the transistor sweeps. In
the plain view at ff_hot, at -40 C and 4.5 V, every output is 1.3% below its
5.0 V value while the core current moves by 0.04%, and the supply current is
4.8 uA lower than at -20 C. The same solve is reached whichever point comes
first, and the retry check does not fire. It sets err_plain_pct at ff_hot
(1.13%). On the planted R_PTAT slip at tt, the outputs at 100 C and 4.5 V are
1.4% low in the same way (err_pct 1.50%). Whether these are a real knee of
the trim or sink headroom at the higher current or a second DC solution was
not established.

The charge figures in the two tables below still include the replica
followers' current. Refitted with the followers on their own supply (``signoff
sim signoff/grove_bias.toml model --corner CORNER -j 1``, 2026-12-26, extracted
core), the charge reads as follows. The datasheet gives those runs' fitted
cards.

.. list-table:: Charge per release, replicas on their own supply
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - qwake (nC)
     - 0.075
     - 0.044
     - 0.133
   * - charge_nc, charge_tr_nc (nC)
     - 0.857, 0.858
     - 0.700, 0.700
     - 1.005, 1.006
   * - charge_diff_pct, row model_charge (%)
     - 0.056
     - 0.064
     - 0.068
   * - wake deck's supply current over its last microsecond, iq bench
       (uA)
     - 53.622, 53.622
     -
     -

You can read every fitted parameter of a run in ``model_params.json`` in its
run folder; the restored view's card is ``model_params.spice``.

.. list-table:: Fitted parameters, restored-TC view
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - i0 (uA)
     - 5.039
     - 4.387
     - 5.918
   * - tc1 (ppm/C)
     - 178.7
     - 335.5
     - 18.7
   * - tc2 (1e-6/C^2)
     - -3.13
     - -2.83
     - -3.40
   * - tc3 (1e-9/C^3)
     - -4.38
     - -4.80
     - -3.89
   * - kv (%/V)
     - 0.124
     - 0.165
     - 0.164
   * - nfix (LSB)
     - 93.99
     - 93.98
     - 93.99
   * - ksink
     - 1.001
     - 1.002
     - 0.9998
   * - gout (nS)
     - 0.52
     - 0.37
     - 0.75
   * - tau1, tau2 (us)
     - 0.540, 0.540
     - 0.796, 0.796
     - 0.701, 0.701
   * - w0 (rad/us), zeta
     - 2.02, 0.60
     - 0.989, 0.61
     - 1.56, 0.80
   * - von (V), vw (V)
     - 2.02, 0.240
     - 2.18, 0.192
     - 2.16, 0.216
   * - ksupply (/V), tsupply (us)
     - 0.735, 1.00
     - 0.835, 0.77
     - 0.629, 1.58
   * - iq (uA), ipd (nA)
     - 53.8, 1.5
     - 45.4, 7.8
     - 61.1, 62.6
   * - qwake (nC)
     - 1.34
     - 4.29
     - 1.81
   * - trim code: transistors, plain view, model
     - 31, 31, 31
     - 49, 50, 49
     - 13, 13, 12

.. list-table:: Model bench figures
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Row
   * - err_pct, worst output, model against transistors (%)
     - 0.22
     - 0.21
     - 0.28
     - model_agreement, at most 1.5
   * - err_plain_pct, the same in the plain view (%)
     - 0.15
     - 0.16
     - 1.13
     - printed
   * - t_wake_us, t_wake_tr_us (us)
     - 3.218, 3.222
     - 8.052, 8.068
     - 5.509, 5.513
     - model_wake, difference at most 0.5
   * - t_ramp_us, t_ramp_tr_us (us)
     - 1.295, 1.294
     - 0.816, 0.813
     - 2.693, 2.693
     - model_ramp, difference at most 0.5
   * - charge_nc, charge_tr_nc (nC)
     - 2.103, 2.115
     - 4.846, 4.932
     - 2.668, 2.681
     - model_charge, difference at most 10%
   * - trimmed_err_pct, the model's own trim (%)
     - 2.56
     - 3.71
     - 4.07
     - model_trimmed, at most 6
   * - drift_ppm_c, the model's own trim, 5.0 V
     - 166
     - 261
     - 211
     - model_drift, at most 200, tt only

Note that the wake-up times at ss_cold and ff_hot are those of the
restored-TC view, which the wake row does not judge. The planted fault
ptat_short (R_PTAT drawn at l 55 um) moves the model's drift at tt to 292
ppm/C, so model_drift fails on it.

Solver
------

The trim and accuracy benches solve the whole macro at DC, one ``op`` for each
code or for each temperature and supply, in one ngspice run per part
(``benches/simulate.py``). A solve is taken only when all of the following hold:

- output 0 carries at least 2 uA,
- the R_PTAT drop is inside the window of ``benches/ptat.sp``,
- the start-up has released: startup_decision, startup_gate and startup_floor
  are each within 1 mV of VSS.

Released at a DC point, those three nets sit within microvolts of VSS, which
leaves both floor followers about 2 V below their sources. Each solve starts by
gmin stepping from zero (``option noopiter``), and the direct Newton solve is one
of the retries (see CI time). Any other solve is repeated along the other
solver paths listed in ``RETRIES``, then once from a
reset circuit solved at 27 C and stepped to its own temperature. A solve that no
path brings to a released operating point stops the run, so the part gives no
value and the row reads it as not measured. ngspice's transient fallback, which
takes the end of a short transient as the operating point when Newton, gmin and
source stepping all fail, is cut to 10 ns, where the core has not started, so
that such a solve is always refused.

Note that ngspice starts each ``op`` from the nodeset and, for every node
outside it, from the last solution. Repeating a solve with the same options
therefore returns the same point unless a reset or another solve came between.

Figures below are from the extracted core (``make layout``), run with ``signoff
sim signoff/grove_bias.toml BENCH --corner CORNER --samples 10 -j 2`` on
2026-12-25, or with single points of the same decks on a copy of a sample's run
folder.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - trim_monotonic: one reversal at tt sample 9, code 5 to 6, -1.2 LSB.
     - At code 5 Newton, gmin and source stepping all failed, and ngspice took
       the end of its default 10 us transient as the operating point. That
       state was part-settled: the decision at 22 mV instead of 9 nV, the
       follower gate at 8.8 mV, K 1.4 mV above VDD and every output 3.3% high
       (7.881 uA against 7.708 uA). The checks of the time (output 0, PTAT
       drop under 0.2 V, PTAT window) passed it. Code 5 solved alone gives
       the same state.
     - The start-up release check, and the transient fallback cut to 10 ns.
       The first retry (finer gmin steps) reaches 7.708 uA. Sample 6 had the
       same fault at code 2 (decision at -24 mV, output 0 0.56 LSB high, no
       reversal), so the check takes the magnitude.
   * - iout_trimmed_rtc_mc: ss_cold sample 6 gave no value. In the combined
       view at -40 C and 5.0 V the solve read 343.5 V across R_PTAT (B at
       263 V, E8 at -80 V) through every retry.
     - The direct Newton solve from the nodeset converges onto the
       res_xhigh_po body's false point, and every retry began with the same
       direct solve. Because that solve converges, gmin stepping never ran.
       The junction clamps on B and E8 do not hold them, because the kit's
       MOS body resistance sits between each junction and its rail and
       carries the loop's current (the clamps' internal body nodes read
       14.8 V and -9.9 V).
     - A retry that starts in gmin stepping (``option noopiter``) reaches
       9.077 uA at that point.
   * - A first set of four retries without resets solved sample 6 but left 3
       of 10 samples at ss_cold without a value, and sample 2 read 100.003%
       in the combined view.
     - The old retries had taken the 10 us transient fallback's state, which
       is up to 0.8% off (sample 10, -40 C, 4.5 V: 9.0087 uA against
       9.0805 uA at the DC point). Cut to 10 ns it is refused, so more
       solves need another path. A reset and the 27 C step are distinct
       paths after all, because of the last-solution start noted above. The
       final check did not look at the outputs, so a solve with the sinks off
       and the drop inside its window was taken.
     - Nine retries in all (finer dynamic gmin steps, noopiter with finer
       gmin steps, the old resets and the 27 C step among them), and the
       final check refuses output 0 under 2 uA.
   * - iout_trimmed_rtc_mc: ss_cold sample 7 gives no value. In the restored
       view at 75 C and 4.5 V every path ends with the start-up on (decision
       4.5 V, gate 3.05 V) and the core at its point (10.049 uA, drop
       62.1 mV).
     - The circuit. A PD-release transient in the same deck, so with the same
       part, fires the start-up, overshoots, releases, undershoots to 5.6 mV,
       fires again and then never releases: the decision is still at 4.5 V
       after 30 us at -40, 75 and 125 C and 4.5 V. It releases at 27 C and
       4.5 V, at 75 C and 5.5 V, and in the plain view at 75 C and 4.5 V. Held
       at the operating point, the drop exceeds the threshold pair's delta-VBE
       by 5.5 mV at -40 C and 6.7 mV at 75 C, so the comparator's offset in
       its injecting state is larger than the margin between VT ln 8 and
       VT ln 6. The first firing ends only because of the overshoot.
     - Open (circuit). The comparator needs more release margin or less
       offset, for example a 1:5 threshold pair while injecting (VT ln 5,
       9.4 mV of margin at -40 C) and a larger NMOS mirror (xml and xmo are
       W 2 um, L 8 um, 16 um^2, the smallest area in the comparator). Not
       changed here.

The attempts at the two faults, in order:

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Attempt
     - Result
   * - Start-up release check only, with the injection read from replica
       followers as in the wake bench (``benches/core_probe.sp``), bounded
       at 0.1% of the core current
     - Not kept. The replicas' own mismatch draws moved the part: the same
       solve at ss_cold sample 6 (combined view, -40 C, 4.5 V) read
       9.0825 uA instead of 9.0701 uA, and 9.2785 uA with the replicas
       placed first in the deck. The check now reads the three start-up nets.
   * - A ``dc temp`` sweep from 27 C to -40 C at 5.0 V, for continuation
     - Reached 9.077 uA at -40 C for ss_cold sample 6, but 48 of 68 steps of
       1 C fell back to a full solve with gmin stepping from zero, so the
       sweep is no continuation. In steps of 0.1 C from 27 C to 20 C, 47 of
       71 steps fell back, the run took 2.6 minutes and ended with the
       start-up on and 11 mV across R_PTAT. Not used.
   * - Release check on the three nets (above 1 mV refused), the window in
       the retry condition, and four retries without resets (finer gmin
       steps, noopiter, both, source stepping alone)
     - trim at tt: 0 reversals on 10 samples, but sample 6's code 2, with
       the decision at -24 mV, was still taken.
   * - The same, the check on the magnitude, and the fallback cut to 10 ns
     - accuracy at ss_cold: 3 of 10 samples without a value, and sample 2 at
       100.003% (entry above).
   * - Nine retries and the output check (in the bench)
     - The results below.

With the bench as it stands, the rows read as follows. The figures before come
from the sign-off run of 2026-12-25 listed in the pending file, and those after
from ``signoff sim`` of 2026-12-25, both on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 22 14 32 32

   * - Row
     - Corner
     - Before
     - After
   * - trim_monotonic
     - tt, 10 samples
     - 1 reversal (sample 9)
     - 0 reversals
   * - trim_monotonic
     - ss_cold, 10 samples
     - 0 reversals
     - 0 reversals
   * - trim_monotonic
     - ff_hot, 10 samples
     - 0 reversals
     - 0 reversals
   * - iout_trimmed_rtc_mc
     - ss_cold, 10 samples
     - no value for sample 6
     - 5.08% worst (sample 8) over 9 samples, and no value for sample 7
       (held start-up, entry above)
   * - iout_trimmed_rtc_mc
     - ff_hot, 10 samples
     - no value for one sample
     - 4.75% worst (sample 10) over 9 samples, and no value for sample 7,
       held at 125 C and 4.5 V in the restored view as at ss_cold

The same transient at ff_hot for sample 7 (restored view, 125 C, 4.5 V) rises
to the operating point without overshoot and holds the decision at 4.5 V to
30 us, and at 27 C and 5.0 V it releases. Both parts without a value are the
same draw, sample 7.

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
   * - ``signoff run signoff/grove_bias.toml``, whole, 8 cores, first cut
     - 4.5 to 6.2 minutes, 33 to 46 CPU-minutes
   * - The same on the redesigned, extracted core with iout_trimmed_rtc_mc
     - 14 to 16 minutes, about 110 CPU-minutes; the accuracy bench's 23
       runs take most of it
   * - ``signoff sim ... trim --samples 10 -j 2``, extracted core (nominal
       part and 10 samples)
     - at tt 11.2 minutes with the old retries and 10.0 minutes now, at
       ss_cold 11.5 minutes and at ff_hot 7.4 minutes now
   * - ``signoff sim ... accuracy --samples 10 -j 2``, extracted core, now
     - 12.7 minutes at ss_cold, 10.0 minutes at ff_hot
   * - ``make layout``
     - about 2 s
   * - ``signoff run signoff/gb_core.toml``, whole (drawn checks, core_wake
       at three corners, the layout fault)
     - 11 to 19 s
   * - ``.ci/run`` on a clean clone with an empty HOME, 8 cores, first cut
     - 4.5 minutes, 30 CPU-minutes
   * - ``.ci/run`` on a clean clone with an empty HOME, 8 cores, drawn core
       (run of 2026-12-25)
     - 17.5 minutes, 123 CPU-minutes
   * - ``.ci/run`` on a clean clone with an empty HOME, 8 cores, with the
       model bench, the loop rework and the solver change (run of
       2026-12-25)
     - 23.3 minutes; the whole sign-off alone 21.8 minutes and 131
       CPU-minutes (local run of the same tree)
   * - ``signoff sim ... model``, one corner on one core
     - 2.4 minutes at tt, 5.3 minutes at ss_cold, 3.5 minutes at ff_hot
   * - ``make duty``, 1,000 cycles at each of three corners on the model
     - about 80 s
   * - ``signoff sim`` of wake, ramp_fast, ramp_slow, loop, iq and ipd at the
       three corners, ``-j 3``, extracted core (loop rework)
     - 51 s, 2.3 CPU-minutes
   * - ``signoff sim`` of wake on 10 samples at ss_cold and ff_hot, ``-j 3``
     - 62 s, 2.7 CPU-minutes

In the first cut the trim bench dominated the CPU time (64 DC solves in one
ngspice run per sample, 33 runs in all). Now the accuracy bench does: three
views of 25 solves each, for 3 nominal parts and 20 samples.

Compact core layout
-------------------

Each R_VBE is drawn as one bent body by Magic's generator (snake geometry),
eight legs of 67.19 um at w 5.73 um, which Magic extracts at l 501.97 um
against 502 um in the schematic. The two bodies are folded side by side and
mirrored about the line between them: R_VBE1 has A on its outer leg, R_VBE2
has B on its outer leg, and both VSS ends sit on the inner legs. A dummy leg
of the same width and length, both ends on VSS, stands outside each body at
the generator's own leg spacing of 0.48 um. R_PTAT (one straight body of
65 um) stands beside them in the same orientation, with a dummy leg outside
it. The resistor cells are drawn without guard rings, their implants (urpm,
psdm and npc) are drawn across the gaps between them, and one substrate tap
ring on VSS surrounds the group. Each bent body is flipped so that both of its
ends are at the top, next to the channel.

The script takes the number of legs from a 70 um cap on the leg length,
rounded up to an even number so that both ends lie on one side. Magic
extracts a bent body shorter than the sum of its legs by a fixed amount for
each bend (4.05 um for the first and 5.25 um for each further bend at
w 5.73 um), so the script draws one probe with plain legs, reads the loss
from its extraction, and sets the leg length from it. The final body is
extracted again, and the script stops if its length is more than 0.1% from
the schematic's.

The two PNP arrays stand in one column left of the resistors, the
start-up's array under the core's with a channel of its own between them.
The script also works out the arrays side by side and takes whichever
resistor row is smaller. MOS devices without a matched pair first fill the
rest of the pair row of their kind, and a row is closed before a device would
overrun the row width.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The probe of a bent body extracted no resistor at all.
     - Magic extracts no device from a cell once its GDS has been written.
     - Each resistor cell is extracted before its GDS is written.
   * - R_VBE1 extracted at l 502.95 um with legs of 67.195 um.
     - A leg length on an odd 5 nm step extracts about 0.9 um long (67.19 um
       gave 501.97 um and 67.2 um gave 502.05 um).
     - Legs on a 10 nm grid.
   * - 52,010 um^2 with the arrays side by side (attempt 1), against
       50,000 um^2.
     - The arrays led the resistor row and set the cell's width at
       202.8 um, 38 um of the row under them stayed empty, and the misc MOS
       rows ended with two short rows.
     - The arrays stacked in one column beside the resistors, and the misc
       devices fill the pair rows first (attempt 3).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Outline
     - Area
     - Aspect
     - DRC
     - LVS
   * - 1: eight legs of 67.19 um, arrays side by side
     - 202.8 um x 256.4 um
     - 52,010 um^2
     - 1.26
     - clean in both decks
     - matched
   * - 2: leg cap from 35 to 130 um, misc devices filling the pair rows,
       arrays side by side (``make layout`` only)
     - 301.6 um x 160.6 um at 35 um, 198.9 um x 256.5 um at 65 to 80 um
     - 48,437 and 51,017 um^2
     - 1.88 and 1.29
     - not run
     - not run
   * - 3: eight legs of 67.19 um, arrays stacked (kept)
     - 160.2 um x 258.9 um
     - 41,469 um^2
     - 1.62
     - clean in both decks
     - matched

Attempts 1 and 3 are ``signoff run signoff/gb_core.toml`` of 2026-12-25,
both SIGNOFF PASS. On attempt 3 core_wake reads 2.94, 3.12 and 2.45 us at tt,
ss_cold and ff_hot (2.79, 3.03 and 2.46 us on the previous drawing), the
dummy_joined fault fails LVS, and the extraction holds 2,303 fF of wiring
(2,269 fF on the previous drawing, ``signoff run signoff/gb_core.toml --only
lvs,pex`` on the previous script).

The script was also run on two made-up forms of the netlist, which were not
kept. Both have R_VBE at 600 um and R_PTAT at 90 um (ten legs each and two
legs), two devices dropped and one MOS added. The first adds a resistor of
w 1.41 um, the second one of w 0.69 um and one of w 0.35 um in its place.
``signoff run signoff/gb_core.toml --only drc,lvs`` passed on both (48,608 and
49,232 um^2).

The whole macro was run on the new extraction with ``signoff sim
signoff/grove_bias.toml BENCH --corner C --samples 0 -j 1`` (2026-12-25 and
2026-12-26). Every bench gave its values. Because the segmented layouts had
failed on the accuracy bench's samples at ss_cold, that bench was also run
there with ``--samples 10 -j 2``: every sample gave a value, iout_trimmed_rtc_mc
reads 3.17% to 4.61% (3.12% to 4.24% on the previous drawing), and none of the
66 ngspice logs of that run printed "out of range". The previous figures are
the README's, from the CI run on the previous drawing.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - tt
     - ss_cold
     - ff_hot
     - Previous drawing
   * - wake
     - wake-up time
     - 2.59 us
     - 3.16 us
     - 2.93 us
     - 2.55, 2.90 and 2.82 us
   * - wake
     - core overshoot
     - 31.8%
     - 50.0%
     - 1.7%
     - up to 51.9% at ss_cold
   * - accuracy
     - iout_trimmed (plain view)
     - 13.97%
     - 13.58%
     - not run
     - 14.0% and 13.6%
   * - accuracy
     - iout_trimmed_rtc
     - 2.43%
     - 3.62%
     - not run
     - 2.49% and 3.68%
   * - accuracy
     - drift_rtc
     - 162 ppm/C
     - 255 ppm/C (no row)
     - not run
     - 163 ppm/C at tt
   * - trim
     - error after trim
     - 0.22%
     - 0.165%
     - not run
     - 10 samples, up to 0.322% and 0.348%
   * - trim
     - span and mean step
     - 50.2%, 0.797%
     - 50.2%, 0.797%
     - not run
     - 50.2%, 0.797%

ngspice run per sample, 33 runs in all). Then the accuracy bench did: three
views of 25 solves each, for 3 nominal parts and 20 samples. The section CI
time gives the figures since the combined view left CI and the solver
changes.

CI time
-------

The whole CI script (``.ci/run`` on a clean clone) must stay within 100
core-minutes and 22 minutes on 8 cores, so that a machine with 2 cores still
lands it within 120 minutes once the curvature setting and the 3.3 V variant
add their rows. Every row stays in CI, and every trim code and sweep point is
still solved. The last whole run took 131 core-minutes, most of it in the trim
bench (64 DC solves a part, 33 parts) and the accuracy bench (three views of 25
solves, 23 parts).

ngspice's own counters (``rusage all``) on the trim bench at ss_cold showed
where a run went. Of 52.7 s for 64 codes, 10.2 s were analysis: ngspice keeps
the plot of every ``op``, and the pile slowed every later command. The
analysis itself spent 2.7 ms an iteration in SPARSE against 1.2 ms in KLU on
the macro's 2,785 equations. On a mismatch sample the direct Newton solve ran
its 1,000 iterations and failed on 15 of 16 codes before dynamic gmin stepping
reached the point, so each code took 1,600 iterations.

.. list-table:: Attempts, trim and accuracy decks, extracted core
   :header-rows: 1
   :widths: 40 60

   * - Attempt
     - Result
   * - A ``dc`` sweep over the code (the trim pins driven by behavioural
       sources from one swept source), so that each code starts from the last
     - ss_cold, 64 codes: 53,808 iterations and 99 s of analysis, against
       14,400 iterations for 64 separate solves; with itl2 at 500, 80,911.
       ngspice's sweep tries one predicted Newton solve and falls back to a
       full solve from junction initialisation when that fails, which it did
       at nearly every code. Not used.
   * - A ``dc temp`` sweep from 27 to 37 C in steps of 1 C
     - 1,460 iterations a step, the fallback again (the earlier attempt fell
       back on 48 of 68 steps). Not used.
   * - KLU (``.option klu``) in the command benches' decks
     - 10 codes at ss_cold: 2.7 s of analysis against 7.2 s, the same outputs
       to six digits. Kept.
   * - Each solve starts with ``destroy all``, which drops the earlier
       solves' plots once their values are echoed
     - 64 codes at ss_cold: 15.3 s against 52.7 s, the same outputs. Kept.
   * - Gmin stepping from zero (``option noopiter``) as the first path, the
       direct solve among the retries
     - ss_cold sample 1, 16 codes: 9,605 iterations and 6.9 s against 25,621
       and 19.4 s, the same outputs. Kept.

With the three kept, a solve still starts from the junctions' initial state,
as every ngspice ``op`` does, but from the last solution's node voltages. On
the runs below, the trim bench repeated 7 of its 704 solves (nominal part and
10 samples) at tt, 1 at ss_cold and 1 at ff_hot, the accuracy bench 6 of 550 at
ss_cold, and every sample gave a value. The release checks are unchanged: output
0 above 2 uA, the R_PTAT drop in its window, the start-up released.

The figures before and after, from ``signoff sim signoff/grove_bias.toml BENCH
--corner CORNER`` on the extracted core (before: the tree as it was; after:
KLU, the plots dropped and gmin stepping first; samples, 10 at each corner
where the rows have them). They agree within the solver's tolerance (ngspice's
reltol of 1e-3): the largest shift of an output current is 0.04%, on ss_cold
sample 6, which moves its trim error from 0.036% to 0.0037%. The box drift is
a difference of such currents, so shifts of that size move drift_rtc at
ss_cold from 256.19 to 258.88 ppm/C; at tt, where the row applies, it is
unchanged.

.. list-table::
   :header-rows: 1
   :widths: 30 14 28 28

   * - Figure
     - Corner
     - Before
     - After
   * - trim code, untrimmed error, trim error (%)
     - tt
     - 31, 0.516, 0.2713
     - 31, 0.514, 0.2736
   * - trim code, untrimmed error, trim error (%)
     - ss_cold
     - 50, 12.403, 0.114
     - 50, 12.408, 0.109
   * - trim_error on 10 samples (%)
     - tt, ss_cold, ff_hot
     - 0.0093 to 0.322, 0.036 to 0.348, 0.031 to 0.528 (CI run of
       2026-12-25)
     - 0.0093 to 0.322, 0.0037 to 0.34, 0.031 to 0.526
   * - trim_monotonic on 10 samples
     - tt, ss_cold, ff_hot
     - 0, 0, 0
     - 0, 0, 0
   * - accuracy: code, err_pct, drift_ppm_c, code_rtc, err_rtc_pct,
       drift_rtc_ppm_c
     - tt
     - 31, 13.997, 1361.8, 31, 2.4932, 163.31
     - 31, 13.996, 1361.6, 31, 2.4932, 163.31
   * - the same
     - ss_cold
     - 50, 13.609, 1358.3, 49, 3.6798, 256.19
     - 50, 13.61, 1358.2, 49, 3.6798, 258.88
   * - iout_trimmed_rtc_mc on 10 samples (%)
     - ss_cold, ff_hot
     - 3.12 to 4.24, 3.75 to 4.60 (CI run of 2026-12-25)
     - 3.1166 to 4.2373, 3.7453 to 4.6044

CPU time of each bench, in seconds (user and system, ``/usr/bin/time`` around
``signoff sim``), for the runs that a whole sign-off makes. Before comes from
the single-bench runs above and the run times of the tree as it was; after
comes from single-bench runs of 2026-12-26 on this tree with ``-j 1`` to ``-j
3``, not from a whole CI run, which is timed under Final run below. The runs of the
range rows (about 10 to 15 core-minutes) are not in it.

.. list-table:: Core-minutes per bench, grove_bias sign-off
   :header-rows: 1
   :widths: 22 26 17 17 18

   * - Bench
     - Runs in a whole sign-off
     - CPU a run before (s)
     - CPU a run after (s)
     - Core-minutes after
   * - trim
     - 33: nominal at 3 corners, 10 samples at each
     - 48 and 87 nominal (tt, ss_cold); 81 to 125 with samples
     - 28.5 to 42.9
     - 18.5
   * - accuracy
     - 23: nominal at 3 corners, 10 samples at ss_cold and ff_hot
     - 84 and 103 nominal (tt, ss_cold, three views); 109 to 139 with samples
     - 27.4 to 38.7
     - 12.7
   * - model
     - 3
     - 224 to 402
     - 82 to 127
     - 5.1
   * - mismatch
     - 30 samples at tt
     - deck unchanged
     - 1.9
     - 0.95
   * - wake
     - 23: nominal at 3 corners, 10 samples at ss_cold and ff_hot
     - deck unchanged
     - 5.7 to 11.2
     - 2.3
   * - ramp_fast
     - 3
     - deck unchanged
     - 7.2
     - 0.36
   * - ramp_slow
     - 13: nominal at 3 corners, 10 samples at ss_cold
     - deck unchanged
     - 14.2 to 15.8
     - 3.1
   * - loop
     - 3
     - deck unchanged
     - 3.7
     - 0.19
   * - iout, iq, ipd
     - 1 each
     - deck unchanged
     - 7.1 to 7.3
     - 0.36
   * - faults startup_cut, copy_tripled, ptat_short
     - ramp_slow at 3 corners, loop at 3, model at tt
     -
     - as those benches
     - 3.1
   * - signoff/gb_core.toml, whole (``-j 1``)
     - 1
     -
     - 36
     - 0.60
   * - Python tests (``make test``)
     - 1
     -
     - 89
     - 1.5
   * - ``make``, every bench once at tt
     - 1
     -
     - 251 and 281 (two fresh clones, venv and layout included)
     - 4.7

Summed, these come to about 54 core-minutes for a whole ``.ci/run``, against
131 in the last whole run; the range rows' 10 to 15 core-minutes would bring it
to about 69, inside the 100 allowed. The whole run came to 68.2 core-minutes
(Final run, below). ``make`` on a fresh clone of this tree with an empty
HOME (``git clone ... && HOME=$(mktemp -d) make JOBS=3``, 2026-12-26) took 2.9
minutes and ended with exit status 0; its benches took 164 s of it. The model
bench, 2.1 minutes at tt, is the longest, so ``make`` now starts it first; the
same test on the final tree took 3.3 minutes (188 s of benches, on a machine
shared with other runs) and ended with exit status 0.

Final run
~~~~~~~~~

The clean-clone CI run of 2026-12-26 (``.ci/run`` with CI set and an empty
HOME, on 8 cores and an otherwise idle machine, with the range rows, the
redesigned core and the compact drawing) took 12.2 minutes of wall time and
68.2 core-minutes (``/usr/bin/time -v``: 4,024 s user and 70 s system). An
earlier run of the same tree, before the solver fixes below and with other
simulations running beside it, took 13.4 minutes and 74 core-minutes and lost
one accuracy sample.

The table gives each bench's share, estimated from its run folders (the time
from a run's first file to its last, summed over its runs; each run is one
ngspice thread). The figures add up to 60 core-minutes for the sign-off's own
benches, against the 68.2 measured for the whole script.

.. list-table:: Core-minutes per bench, final CI run
   :header-rows: 1
   :widths: 30 40 30

   * - Bench or step
     - Runs
     - Core-minutes
   * - trim
     - 33: nominal at 3 corners, 10 samples at each
     - 26.0
   * - accuracy (plain and restored views)
     - 23: nominal at 3 corners, 10 samples at ss_cold and ff_hot
     - 15.7
   * - model
     - 3
     - 6.4
   * - ramp_slow
     - 13, with ramp_slow_mc
     - 4.6
   * - wake
     - 27, with wakeup_mc and the four crossing runs
     - 4.1
   * - mismatch
     - 30 samples at tt
     - 1.2
   * - step
     - 3
     - 0.8
   * - ramp_fast
     - 5, with the two crossing runs
     - 0.6
   * - hot_low_rtc
     - 2
     - 0.4
   * - loop, iq, ipd, iout
     - 6
     - 0.3
   * - faults (startup_cut, copy_tripled, ptat_short)
     - ramp_slow at 3 corners, loop at 3, model at tt
     - 2.7
   * - ``make``, every bench once at tt
     - 13
     - 3.5
   * - Python tests, signoff/gb_core.toml, venv and layout
     - 1 each
     - about 8 (the rest of the measured total)


Whole-range redesign
--------------------

The third review found the macro outside the range at three places between the
corners: the wake-up hot at 4.5 V, supply steps inside the range, and overshoot
cold at 5.5 V. The core now has no capacitor from VDD into the error node. The
compensation is an NMOS gate capacitor of about 0.45 pF whose channel and body
are on VSS, reached from the error node through a 350 kohm poly resistor for
the zero, so it is inverted whenever the core runs (error node 1.95 to 2.98 V).
The supply-ramp cancellation mirror, which patched the old plate's coupling,
and the power-down kick from PWRDN_B are gone. The start-up's decision is
forced to its injecting state while PD is high, so injection starts at
release, and the kick line that lifted the decision there is gone; PD now also
grounds the two follower gates, which the released decision no longer holds
down in power-down. Elsewhere the comparator is unchanged: it follows the
R_PTAT drop with hysteresis on every ramp and after every release, and PD only
forces it.

The range rows (project rows, ``signoff/grove_bias.toml``) run on the
extracted core. The crossings are the locked corners with ``at``. The
restored-TC crossings come from the command bench ``benches/hot_low_rtc.py``,
which builds the wake and ramp_fast decks through ``benches/restored.py`` at
125 C and the corner's vmin. Every wake and ramp bench prints the output
overshoot and three part times: release to the start-up's decision (its last
fall, t_decide_us), VP within 50 mV of its DC point (t_vp_us) and every output
within 1% (t_settle_us). It also prints the decision's lag behind the drop's
rise through VT ln 5 over VT ln 8 of its final value (decision_lag_ns). The
step bench (``benches/step.sp``) wakes the part, lets it settle for 9 us, then
steps VDD by 0.3 V in 100 ns and back 5 us later, up from vmin, down from vmax
and both between. It seeds its solves at the operating point, as every deck
that includes ``benches/dut.sp`` now does, because an unseeded solve of one
variant landed on the res_xhigh_po body's false point with every output off.

Attempts
~~~~~~~~

Every figure below comes from ``signoff sim signoff/grove_bias.toml BENCH
--corner C --samples 0 -j 1``, with ``--at vdd=V --at temp=T`` for a crossing,
2026-12-25 and 2026-12-26. "Schematic" runs used a scratch copy of the
configuration without gb_core's layout key; "extracted" runs used the layout
drawn by ``make layout`` from the same cells. Step figures read tt / ss_cold /
ff_hot, and "hot, 4.5 V" reads ff / ss at 125 C.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 55

   * - Attempt
     - Change
     - Netlist
     - Result
   * - 0
     - None (the cells before the redesign)
     - extracted
     - Wake hot, 4.5 V 7.19 / 6.41 us, ramp_fast 5.57 / 4.13 us, restored
       view 8.28 / 8.38 and 6.63 / 6.20 us. Step peak 12.2 / 15.4 / 10.5%,
       back within 1% in 2.23 / 2.19 / 2.76 us. Outputs 22.6% over at ss,
       -40 C, 5.5 V. Loop unity gain 435 / 644 / 254 kHz, 195 / 183 kHz hot
       at 4.5 V.
   * - a
     - Compensation to VSS through a poly zero resistor; ramp mirror and
       PWRDN_B kick removed
     - schematic
     - Step peak 1.6 / 1.5 / 2.3%, back in 0.85 / 0.32 / 1.25 us. Wake hot,
       4.5 V 4.40 / 3.70 us. Outputs 6.2% over at ss, -40 C, 5.5 V. Unity
       gain 982 / 1773 / 463 kHz, 348 / 341 kHz hot at 4.5 V; ss_cold at 50
       degrees and 6.8 dB.
   * - a
     - The same
     - extracted
     - Step peak 2.86 / 2.68 / 3.33%. Wake hot, 4.5 V 5.75 / 7.19 us: the
       start-up began injecting 1.2 and 2.0 us after release, because the
       kick on its decision no longer reached the inverter's threshold.
       Locked rows met, accuracy at tt unchanged (2.49%, 163 ppm/C restored).
   * - b
     - a with the VP stage's degeneration a 100 kohm poly resistor (clamped
       by a junction on VDD), and the floor's replica copy likewise
     - schematic
     - Unity gain 757 / 960 / 572 kHz and 751 / 542 kHz hot at 4.5 V, phase
       margin 80 degrees or more and gain margin 10.9 dB or more at all five.
       Wake hot, 4.5 V 3.26 / 3.55 us; steps 1.1 / 1.3 / 1.1%. But ramp_slow
       at ss_cold 4.87 us: through the ramp the core sits with both PNPs off
       and the drop near zero, a state the floor (about 0.6 of the operating
       current) cannot lift it from, and it leaves it only 4 us after the ramp.
       drift_rtc at tt 181 ppm/C. Not kept.
   * - b2
     - b with the replica's triode copy restored
     - schematic
     - ramp_slow never settled at ss_cold and took 5.02 us at ff, -40 C,
       5.5 V. Not kept.
   * - c1
     - b with the floor's replica fed at ten times the trickle
     - schematic
     - The wake bench's solve at ss_cold landed on the false point (outputs
       off). Not kept.
   * - c2
     - b with the decision forced in PD, the kick line removed and the
       comparator's tails doubled
     - extracted
     - Unity gain 689 kHz at ss_cold (87 degrees, 12.5 dB), 575 kHz at ff
       hot, 4.5 V. ramp_slow at ss_cold 5.57 us (locked row missed), wake at
       tt on the false point. Not kept.
   * - a+c2
     - a with c2's start-up
     - extracted
     - Wake at ss, -40 C, 5.5 V never settled: the core overshot 101%, the
       drop fell to -6.9 mV and the core stayed off its point. ramp_fast
       outputs 14.9% over at ss_cold. Not kept.
   * - d
     - a with the decision forced in PD, the kick line removed, the trickle
       through a 2.3 Mohm poly resistor, the floor at 6.5 times the trickle
     - extracted
     - Floor 0.75 to 1.27 of the VP stage's current (0.64 to 1.38 before).
       Wake hot, 4.5 V 4.26 / 4.23 us, ramp_fast 3.74 / 3.62 us; steps
       2.94 / 2.81 / 3.38%. But the accuracy bench at tt stopped on an
       ngspice overflow in a res_xhigh_po body during the plain view's
       sweep, so a locked row gave no value. Not kept.
   * - d2
     - d with the trickle of three long PMOS as before and the floor at six
       times it (kept)
     - extracted
     - See the tables below.
   * - e
     - d2 with the comparator's tails doubled
     - extracted
     - Wake hot, 4.5 V 5.19 / 5.12 us, restored view 6.07 / 6.04 us; the
       drop fell to 3.1 mV after release at ss, -40 C, 5.5 V. Not kept.
   * - f
     - d2 with the threshold pair at 1:4 (VT ln 4)
     - extracted
     - The decision fell 0.8 us earlier at ff, 125 C, 4.5 V (2.41 against
       3.24 us), yet the outputs settled at the same 5.01 us, and VP within
       50 mV at the same 1.86 us. The last 1% there is the loop's own tail.
       Not kept.
   * - g
     - d2 with b's poly degeneration and its replica copy
     - extracted
     - Wake at ff, 125 C, 4.5 V 3.86 us, ss 4.16 us; ramp_fast at ss_cold
       2.24 us. But ramp_slow at ss_cold 6.16 us, the same stuck state as b,
       and drift_rtc at tt 182 ppm/C. Not kept.
   * - d2, again
     - None, on the compact drawing that ``make layout`` now writes
       (163.1 um x 259.1 um)
     - extracted
     - Wake hot, 4.5 V 5.17 / 4.01 us, restored view 6.11 / 5.70 us, its
       ramp_fast 5.13 / 3.94 us. Steps 2.99 / 2.81 / 3.44%. Unity gain
       719 / 1283 / 364 kHz, 268 / 262 kHz hot at 4.5 V; ss_cold at 56.9
       degrees and 7.9 dB. The reference for the rows below.
   * - h
     - d2 with the gate capacitor at l = 11 (about 0.31 pF) and the zero
       resistor at l = 89 (about 510 kohm), so the zero stays near 1 MHz
     - extracted
     - ss_cold at 1577 kHz, 37.9 degrees and 5.4 dB, under loop_pm's 45
       degrees, and the wake at ss_cold never settled in its record. Hot,
       4.5 V at ff 375 kHz, wake 4.89 us, restored view 5.80 us. Step at
       ff_hot 3.24%. Not kept.
   * - i
     - d2 with the VP stage's degeneration split into a 60 kohm
       res_xhigh_po (l = 10.5) above a triode of w = 1.3, l = 20 gated from
       PWRDN_B, a p+ junction clamping the top; the floor's replica copied
       likewise, its triode gated by the decision
     - extracted
     - Unity gain 554 / 789 kHz at tt and ss_cold (80.3 degrees, 11.5 dB
       there), 359 kHz at ff hot, 4.5 V. Steps at ff_hot 1.79%. But wake hot,
       4.5 V 5.46 / 5.43 us and restored view 6.10 us at ff: the outputs
       now approach from below. Not kept.
   * - i2
     - i with the gate capacitor at l = 11 (about 0.31 pF, zero near
       1.5 MHz)
     - extracted
     - Unity gain 638 / 841 / 439 kHz, 454 / 382 kHz hot at 4.5 V, 70
       degrees and 11.3 dB or more at all five. Wake hot, 4.5 V 4.51 / 4.84
       us, ramp_fast 4.09 / 4.42 us, restored view 5.04 / 5.07 us and
       4.54 / 4.66 us. Steps 1.63 / 1.75 / 1.80%, back in 0.45 / 0.36 /
       0.81 us, no firing. Wake 2.91 / 2.98 / 3.36 us, ramp_slow 0 / 2.53 /
       0 us. Not kept: the restored-view wake is missed.
   * - i3
     - i with the gate capacitor at l = 8, and at l = 10
     - extracted
     - At both, the loop bench at ff, 125 C, 4.5 V gave no value: its solve
       found a point with a return ratio of -0.13 at 10 Hz. At l = 8 the
       wake at ss, 125 C, 4.5 V never settled. At l = 10 the restored view
       read 4.81 / 4.95 us on wake and 4.24 / 4.50 us on ramp_fast. Not kept.
   * - i4
     - i with the gate capacitor at l = 10.5 (about 0.3 pF)
     - extracted
     - Unity gain 653 / 855 / 451 kHz (70.3 / 68.9 / 71.8 degrees, 12.4 /
       11.3 / 14.3 dB), 469 / 393 kHz hot at 4.5 V. Wake hot, 4.5 V 4.38 /
       4.78 us, ramp_fast 3.85 / 4.33 us, restored view 4.90 / 4.99 us and
       4.30 / 4.55 us. Steps 1.63 / 1.75 / 1.79%, back in 0.45 / 0.36 / 0.79
       us, no firing. Wake 2.88 / 3.00 / 3.29 us, 2.42 / 1.89 us at -40 C,
       5.5 V (ss / ff); ramp_fast 2.34 / 3.31 / 2.74 us; ramp_slow 0 / 2.31
       / 0 us; every output overshoot under 0.3%. But ramp_slow at ss_cold
       on 10 samples (``--samples 10 -j 3``) read 6.75 and 6.00 us on two
       samples and the record's end (15 us) on a third. Not kept.
   * - i5
     - i4 with the floor at seven times the trickle (xmfs w = 14)
     - extracted
     - ramp_slow at ss_cold on the same 10 samples 0 to 2.23 us on nine. On
       sample 2 the bench's seeded solve, with its three retries, landed on
       a point with every output at 58 uA, VP at 1.55 V and 1.2 V across
       R_PTAT, while the transient itself settled at 9.4 uA per output by
       the end of the ramp; the record's end in i4 had the same signature.
       That point is the res_xhigh_po body's false point on the new poly
       part: 160 V across it, its top at -1.3 V (the sample's own deck,
       solved again). Not kept, and the other benches were not run.
   * - i6
     - i5 with junction clamps on both ends of each new poly part (n+ in
       the substrate on the top, p+ in the VDD well on the bottom)
     - extracted
     - ramp_slow at ss_cold on 10 samples: 0 to 1.35 us on seven, 4.68 and
       6.83 us on two, and on the third the bench's solve found every output
       off (6.5e-11 A) while the transient settled at 9.4 uA by the end of
       the ramp. Not kept, and the other benches were not run.

Attempts b and g met or neared the loop budget, but their slow-ramp state
needs a floor that lands at the operating level. At ss_cold the VBE/R share is
about 85% of the branch current, so the PNPs conduct only above that, and a
floor near 0.87 of the current (six times the trickle there) barely lifts the
core out of it. The trickle that feeds the floor moves with the supply (0.77
to 2.38 uA with the PMOS trickle), so a higher floor overshoots cold at
5.5 V. A
trickle through a poly resistor tracks the core (attempt d), but one more
res_xhigh_po body on the solver's path made the accuracy bench's solves
overflow. The VP stage therefore keeps its triode, and the loop budget stays
open (see below).

Attempts i to i5 split the degeneration instead: the poly part holds the
stage's gm over the range and the triode part still follows the supply. With
the compensation cut to about 0.3 pF this met the loop budget at four of the
five points (393 kHz at ss, 125 C, 4.5 V), step_peak at every corner and the
restored-view rows at 125 C and vmin. It still leaves a slow-ramp state on
some ss_cold samples, which a floor at seven times the trickle shortens but
does not remove, and one more res_xhigh_po body on the solver's path, whose
false point the ramp bench's seeded solve can land on, clamped or not.
Neither was resolved in these attempts, so the cells stay at d2. The figures of d2 in the tables below come from the earlier
drawing; row d2, again, above gives the compact drawing's.

Kept cells
~~~~~~~~~~

The part times of the kept cells (d2) and of the cells before the redesign
(0), extracted core, same commands as above. Each cell reads release to
decision / VP within 50 mV / outputs within 1%, in us, from PD release on
wake and from the end of the ramp on ramp_fast. A dash means the figure was
not printed by the bench at that run.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Bench and point
     - Before (0)
     - Kept (d2)
   * - wake, tt
     - 2.01 / 1.80 / 2.55
     - 1.73 / 1.42 / 2.64
   * - wake, ss_cold
     - 2.35 / 2.04 / 2.90
     - 2.03 / 1.54 / 2.97
   * - wake, ff_hot
     - 2.51 / 1.43 / 2.82
     - 1.76 / 1.03 / 2.50
   * - wake, ff, 125 C, 4.5 V
     - 5.79 / 3.30 / 7.19
     - 3.24 / 1.86 / 5.01
   * - wake, ss, 125 C, 4.5 V
     - 6.23 / 3.42 / 6.41
     - 3.08 / 1.79 / 3.95
   * - wake, ff, -40 C, 5.5 V
     - 0.97 / 1.36 / 2.59
     - 0.93 / 0.93 / 1.42
   * - wake, ss, -40 C, 5.5 V
     - 3.38 / 3.23 / 4.61
     - 1.15 / 1.38 / 1.90
   * - ramp_fast, tt
     - - / - / 2.06
     - 1.50 / 1.00 / 2.32
   * - ramp_fast, ss_cold
     - - / - / 2.23
     - 2.40 / 1.17 / 2.95
   * - ramp_fast, ff_hot
     - - / - / 2.03
     - 1.49 / 0.49 / 2.04
   * - ramp_fast, ff, 125 C, 4.5 V
     - - / - / 5.57
     - 3.47 / 1.18 / 4.09
   * - ramp_fast, ss, 125 C, 4.5 V
     - - / - / 4.13
     - 3.67 / 1.23 / 3.38

Injection now starts under 1 ns after release (0.03 to 1.5 us before). The
decision itself falls in 9 to 21 ns, but it falls 0.23 to 0.88 us after the
drop crosses the threshold on wake and 0.67 to 2.04 us on ramp_fast, against
the 50 ns that the range section of the plan asks for. The comparator runs on
tails of 0.21 to 0.79 uA into pairs of W 40 um, whose drains and the mirror
node carry 65 to 75 fF of wiring each on the extracted core, so it slews for
hundreds of nanoseconds. Doubled tails (attempt e) did not shorten the
wake-up at 125 C and 4.5 V.

The range rows on the kept cells, extracted core, same commands; the
restored-view rows from ``signoff sim signoff/grove_bias.toml hot_low_rtc
--corner C --samples 0 -j 1``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - wakeup_hot_low
     - 5 us
     -
     - 3.95
     - 5.01
     - missed at ff
   * - ramp_fast_hot_low
     - 5 us
     -
     - 3.38
     - 4.09
     - met
   * - wakeup_hot_low_rtc
     - 5 us
     -
     - 5.59
     - 5.88
     - missed
   * - ramp_fast_hot_low_rtc
     - 5 us
     -
     - 5.02
     - 5.08
     - missed
   * - wakeup_cold_high
     - 5 us
     -
     - 1.90
     - 1.42
     - met
   * - wake_overshoot, %
     - 5
     - 1.48
     - 2.91
     - 0.0013
     - met
   * - ramp_fast_overshoot, %
     - 5
     - 1.59
     - 1.67
     - 0.35
     - met
   * - cold_high_overshoot, %
     - 5
     -
     - 0.31
     - 0.86
     - met
   * - hot_low_overshoot, %
     - 5
     -
     - 0
     - 0.00003
     - met
   * - step_peak, %
     - 3
     - 2.84
     - 2.68
     - 3.30
     - missed at ff_hot
   * - step_settle, us
     - 2
     - 1.13
     - 0.87
     - 1.51
     - met
   * - step_refire
     - 0
     - 0
     - 0
     - 0
     - met

The loop on the kept cells (loop bench, extracted core). Its unity gain rose
where the compensation no longer carries the kick's 0.25 pF, but it still
follows the VP stage's triode, so the spread over the five points is 4.8
times and the budget (400 kHz, 60 degrees, 10 dB) is met at tt only.

.. list-table::
   :header-rows: 1

   * - Point
     - Unity gain, kHz
     - Phase margin, deg
     - Gain margin, dB
   * - tt
     - 728
     - 76.9
     - 10.7
   * - ss_cold
     - 1278
     - 56.1
     - 7.8
   * - ff_hot
     - 367
     - 81.7
     - 15.0
   * - ff, 125 C, 4.5 V
     - 270
     - 94.4
     - 17.1
   * - ss, 125 C, 4.5 V
     - 264
     - 90.2
     - 16.1

The device figures in the cells' comments come from operating points of the
schematic cells (an own deck under ``build/``, not committed) at tt, ss_cold,
ff_hot, at 125 C and 4.5 V (tt, ff, ss) and at -40 C and 5.5 V (ff, ss). The
trickle reads 0.77 to 2.38 uA (1.37 uA at tt), the VP stage's triode 53 to 173
kohm (90 kohm at tt) and the VP stage 6.7 to 11.4 uA. Six times the trickle,
which feeds the floor's replica, is 0.64 to 1.38 of the VP stage's operating
current at these points, so the floor lands below the error node's level hot
at 4.5 V and above it cold at 5.5 V. After release the start-up's bias line
stops 33 to 180 mV above its DC level (a transient of the same deck).

The kept cells were confirmed from the worktree itself on the extracted core,
2026-12-26, after the deck benches' solves were seeded at VP and the error
node and given one more retry (gmin stepping from zero in finer steps). Before
that, the wake and ramp decks' solves landed on two false points on 2 of 10
samples at ss_cold: hundreds of volts across R_PTAT, or VP 0.3 V below VSS
with the decision half on, every output off in both, while the transients
themselves settled. Each figure below names its command.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - Figures
   * - ``signoff sim ... wake --corner ss_cold,ff_hot -j 3`` (10 samples
       each)
     - wakeup_mc 2.81 to 3.07 us at ss_cold, 2.42 to 2.56 us at ff_hot;
       outputs 1.84% to 2.89% over at ss_cold
   * - ``signoff sim ... ramp_slow --corner ss_cold -j 3`` (10 samples)
     - ramp_slow_mc 0 to 1.31 us; outputs 0.09% to 0.78% over
   * - ``signoff sim ... step --corner tt,ss_cold,ff_hot --samples 0 -j 3``
     - 2.84 / 2.68 / 3.30%, 1.13 / 0.87 / 1.51 us, no firing
   * - ``signoff sim ... ramp_slow ramp_fast --corner tt,ff_hot --samples 0
       -j 3``
     - ramp_fast 2.35 / 1.88 us, outputs 2.17 / 0.77% over; ramp_slow 0 / 0
       us, outputs 0.34 / 0.60% over
   * - ``signoff sim ... mismatch --corner tt -j 3`` (30 samples)
     - 0.208% sigma
   * - ``signoff sim ... BENCH --corner C --samples 0 -j 1`` for iq, ipd,
       iout, trim and accuracy
     - iq 53.6 uA, ipd 0.063 uA, iout 0.517%; trim error 0.271% at tt and
       0.11% at ss_cold, no reversal, span 50.21%, step 0.797%; accuracy at
       ss_cold 3.68% restored (the accuracy at tt, 2.49% and 163 ppm/C
       restored, comes from a copy of the same cells)
   * - ``signoff run signoff/gb_core.toml``
     - SIGNOFF PASS; core_wake 2.35 to 2.61 us; 182.2 um x 686.7 um,
       125,123 um^2

The planted fault that cut the decision stage's load no longer failed
ramp_slow: with nothing holding the error node at VSS during a ramp, the core
leaves its zero state by itself on the 100 us ramp (0 to 0.08 us at the three
corners with the fault in). The fault now cuts the drains of the start-up's
two followers, so the start-up decides but injects nothing. With it, ramp_slow
and wakeup never settle at any of the three corners (the outputs stay off and
the decision stays high, against a valid DC point of 5.0 uA). copy_tripled
still fails loop_gain (0.58 to 0.64), and ptat_short model_drift (291 ppm/C at
tt). The model bench at tt (``signoff sim ... model --corner tt -j 1``) reads
model_agreement 0.205%, model_wake 0.0033 us, model_charge 0.54%,
model_trimmed 2.59%, model_drift 165 ppm/C and wakeup_rtc 2.64 us. At ss_cold
and ff_hot it reads model_agreement 0.190% and 0.264% and wakeup_rtc 2.91 and
2.98 us (3.21 and 4.15 us before). At ff_hot the accuracy bench reads 3.44%
restored and the trim bench 0.171%, no reversal. iout_trimmed_rtc_mc, the trim
and accuracy benches on samples, and ``make crossings`` were not run.

Solver paths through the zero resistor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first whole sign-off of the redesigned cells on the compact core (``.ci/run``
on a clean clone, 2026-12-26) lost 5 of 33 trim runs and 4 of 23 accuracy runs
(tt samples 1, 7 and 9, ss_cold sample 4 and ff_hot sample 7 of trim; ss_cold
samples 4, 5 and 9 and ff_hot sample 9 of accuracy).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Each lost run stopped on "ngspice failed" although every code or
       sweep point had printed released, in-window values (tt sample 1: code
       9 solved on its sixth path at 8.248 uA, between 8.169 and 8.330 uA).
     - The compensation's zero resistor (``xrz``, extracted as x74) has no
       other DC path at its far end, the gate of the compensation capacitor.
       Gmin and source stepping drove its res_xhigh_po body to 1e304 V on one
       to six retry paths a run, and ngspice printed "out of range" as an
       error and went on to the next path. The command benches failed on any
       error in ngspice's output.
     - A body overflow counts as a refused path (below).
   * - The next whole run lost ff_hot sample 9 of accuracy (restored view,
       0 C and 4.5 V): every path of the first solve failed, the next point
       started from node voltages near 1e109 V, and no retry ran for any
       later point.
     - An op that fails on every path leaves no plot. The retry check then
       could not be evaluated, ngspice skipped the retry block, and the
       failed state became the start of every later solve.
     - Each op is now preceded by ``let refused = 1``, and the check sets
       ``refused`` in one expression, so a check that cannot be evaluated
       leaves the mark and the next path (in the end a reset circuit solved
       at 27 C and stepped) runs. In these retried decks an ngspice error
       marks a refused path, and every point is judged by the values it
       echoes: a point with no number, outside its window, with the start-up
       held or the outputs off stops the bench. A deck without retries still
       fails on any error (``tests/test_solve.py``). The check is written
       with ``lt`` and ``gt``, because a ``let`` reads ``<`` and ``>`` as
       redirections (a first form with them refused every solve and took
       every code through all nine retries).

With both changes, ``signoff sim signoff/grove_bias.toml trim --corner tt -j 4``
(10 samples) gave the same figures as before (trim_error 0.014% to 0.546%, no
reversal), and ``accuracy --corner ff_hot -j 4`` (10 samples) gave every sample
a value, iout_trimmed_rtc_mc 3.70% to 5.11%. On ff_hot sample 9 the solve at
0 C and 4.5 V failed on its first path and left a plot whose values passed the
check, so they were taken: 9.984 uA, between 9.946 uA at -20 C and 9.999 uA at
27 C on the same part. The next point then failed on its first path without a
plot and was solved on a retry.

Scripts around the benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ``make duty`` stopped at tt with "Undefined parameter [vout]".
     - The output holds in ``benches/outputs.sp`` now take the corner's
       ``{vout}``, and the duty deck included that file without setting it.
     - ``scripts/duty.py`` reads vnom and vout from each corner's params in
       the limits file and sets them in its deck; a card whose vnom or vout0
       differs from the corner's is refused.
   * - ``make plots`` on the final CI run found no temperatures at 5.0 V.
     - The accuracy sweep's tags name the supply in millivolts
       (``t67v5000``), so that they stay unique at any supply, and
       ``doc/plots.py`` still read tenths of a volt.
     - The plot script reads millivolts, and its test writes the sweep's
       tags in the same form.
   * - ``make crossings`` and ``make duty`` started at the same time both
       stopped on "File exists: build/venv".
     - Each target rebuilds the project's environment when it is missing,
       and two makes did so at once.
     - Build it once (``make venv``) before starting targets side by side.

Cold, high-supply loop
----------------------

At -40 C and 5.5 V the macro could not come to rest. Two parts of the core
followed the supply: the VP stage's degeneration, a triode gated from
PWRDN_B, whose resistance falls as VDD rises, and the start-up's trickle,
three long PMOS with VSG = VDD, so the error-node floor (six trickle units)
lands at 1.4 to 1.9 times the VP stage's current there. The core runs to twice
its current before the decision falls, undershoots into its second state when
the floor lets go, and the start-up fires again. The project rows at -40 C and
vmax (bench ``cold_high_rtc``), the rest rows (every output within 1% over a
record's last 3 us) and the crossing corner ff_res_high_cold in ``make
crossings`` show it. The cells are unchanged; the misses are in
``signoff/pending``.

Runs: ``signoff sim`` of 2026-12-26 on a scratch configuration without the
layout key (schematic) or on the sign-off configurations (extracted core);
"whole sign-off" is ``make check`` on the worktree. Pairs read ss / ff.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 50

   * - Attempt
     - Change
     - Netlist
     - Result
   * - 0
     - None
     - extracted
     - ff_res_high_cold never settles in either view (outputs up to 38.2%
       and 67.5% off over the last 3 us, ``make crossings``), loop 38.2 and
       29.3 degrees; ss, -40 C, 5.5 V restored 41.0 degrees, outputs 26.8%
       over.
   * - trial
     - Degeneration's gate held at 4.5 V by a bench source
     - schematic
     - ss, -40 C, 5.5 V: 56.5 degrees against 45.5. Located the cause.
   * - A1
     - Degeneration gated from the error node, one long device with the VP
       stage (w 2.5); floor replica likewise
     - schematic
     - Unity gain 1.9 to 2.3 MHz cold, 14.6 to 19.9 degrees. Not kept.
   * - A2
     - A1, compensation about 1 pF (xcc1 w 22), zero resistor l 28
     - extracted
     - Loop 49.2 degrees or more everywhere, but the cold wake still cycled
       (ss restored 35.9% over, no rest): the floor still follows the
       supply. Floors of four and five units, or a replica gated by the
       decision, each lost another row (schematic). Not kept.
   * - B1
     - A2, trickle through a res_xhigh_po of about 2.8 Mohm behind a PMOS
       switch
     - extracted
     - Every range row met, but the command benches took twice as long and
       two solves (trim, accuracy) converged on no path; an ideal resistor
       in the body's place solved them. Not kept.
   * - B2
     - B1 at half the resistor's length, its diode doubled
     - extracted
     - Solves four times as fast. Whole sign-off: wakeup_mc 5.14 us and
       ramp_slow_mc 9.48 us on one ss_cold sample (floor 0.83 of the VP
       current), and one solve took a trim-mirror false point (outputs
       3.3 uA) that the 2 uA output bound let through. Not kept.
   * - B3
     - B2 with 17% more trickle (l 165), output bound 5 uA, VP seeded a
       diode drop below the supply in the wake decks
     - extracted
     - Whole sign-off: every row met (table below). But ``make`` lost
       cold_high_rtc at tt: the restored wake deck's reference solve at
       -40 C, 5.5 V failed on every path, six more tried by hand included.
       Not kept, with its solver changes.

Cause of the lost solves: the poly trickle's body. Its length, not its value,
set how hard the solves were. The one change kept from these attempts is in
the loop bench, whose positive-loop solve landed on the second state or below
VSS on B1 and B3 because its two measurements switched a resistor across the
break's inductor and so solved different DC matrices; they now switch only
capacitor values, and the kept cells read the same loop figures to four
digits. The next attempt needs a supply-flat floor bias that ngspice's DC
solves take, or reference solves that start from a settled transient with PD
low.

B3 against the kept cells (extracted core; kept: the clean-clone CI run of
2026-12-26; B3: whole sign-off of the same day):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Row
     - Kept cells
     - B3
   * - wakeup_hot_low / _rtc, us
     - 4.01 / 5.17, 5.70 / 6.11
     - 3.42 / 3.56, 3.85 / 3.86
   * - ramp_fast_hot_low_rtc, us
     - 3.94 / 5.13
     - 2.91 / 1.97
   * - loop_pm_cold_high_rtc, deg (ss)
     - 41.0
     - 52.5
   * - cold_high_overshoot_rtc, %
     - 26.8 / 0.16
     - 0.96 / 0.57
   * - step_peak, % (tt / ss_cold / ff_hot)
     - 2.99 / 2.81 / 3.44
     - 1.63 / 1.81 / 1.56
   * - wakeup_mc / ramp_slow_mc, us (ss_cold)
     - 3.13 / 3.67 worst
     - 4.46 / 4.66 worst
   * - iq, uA (tt)
     - 53.6
     - 55.8

The clean-clone CI run of the kept cells with these rows (``.ci/run``, empty
HOME, 8 cores, 2026-12-26, exit status 0) took 26.7 minutes and 148
core-minutes (``/usr/bin/time -v``), 231 s of it in ``make``; by run folders
trim 61.2, accuracy 30.5 and model 11.2 core-minutes, about twice what Final
run records for the same benches and cells, for a cause not found. Two
later clean-clone runs of the same cells and benches, after changes to
documents only, took 47.7 minutes and 298 core-minutes (396 s in ``make``),
then 38.4 minutes and 235 core-minutes (288 s in ``make``), with the same
figures. ``make`` alone varied by a factor of 1.7, so the machine's own speed
varied between runs.
``make crossings`` on the kept cells (19 minutes) repeats every earlier
crossing figure and adds ff_res_high_cold, where only its wake, ramp, rest and
loop rows miss.
