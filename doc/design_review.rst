Design review
=============

The integrator plan went through two reviews before the first cell was drawn. The first was
done by three reviewers who showed each fault with numbers from the kit's models, the second
by reading the plan and the specification. This table keeps every finding with the fix we
took and the test or run that covers it. "Covered" stands only where that test exists and
runs in CI. Where it does not exist yet, the row names the part that will carry it, and the
part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The thesis's translinear buffer stacks an NMOS VGS and a PMOS VSG across 1.2 V. It keeps
       its gain within 1 % over 0.24 Vpp at tt and 0.11 Vpp at ss and -40 °C, against 0.8 Vpp.
       The CCII's Y input has the same limit against the X excursion at the start of φ1.
     - blocker
     - Topologies are chosen from a headroom table of ngspice operating points at the drawn
       finger widths, at every corner and crossing. The CCII drawn first holds X with an
       amplifier and a common-source pair, so no two gate drops are stacked (``doc/ccii.rst``).
       The buffer takes complementary input pairs summed on one node and a push-pull output
       (``doc/buffer.rst``).
     - Covered for the CCII: ``make headroom`` regenerates the table in CI and the committed copy
       must match; ``tests/test_headroom.py`` checks a stack sum against a hand sum of measured
       drops. The complementary buffer's stacks are in the same table, and the same test file
       holds each of them against the drawn cell's own operating point at tt; its NMOS pair's
       drain stack fails at ff_hot_low (``open:buffer:headroom``). The ``buffer_dc`` bench reads
       the span of 1 % local gain after extraction at the three corners (0.863 to 1.125 Vpp) and
       at the five crossings on the schematic, where ss_cold and tt_low fall short
       (``open:buffer:span_crossings``). The swing bench is pending.
   * - 2
     - Z-port current noise integrated on Cint for all of φ1 gives about 376 µV referred to the
       input, thirty times kT/Cin.
     - blocker
     - The noise model carries S_Z·T_Z/(2·α0²·Cin²); Z is connected only in the window φ1z;
       α0 and the mirror inversion level are sizing variables; the sizer prints the noise and
       area trade-off.
     - Partly: ``benches/ccii_noise.sp`` integrates the Z-port ``.noise`` over the Z window in
       CI, and ``tests/test_benches.py`` checks it against the hand formulas on a stand-in of
       known noise. ``tests/test_sizing_noise.py`` holds the sizer's windowed and once-counted
       figures against that bench on the built cell and on a copy with α0 near 0.5, at tt,
       within 15 %, and fails a doubled density and a dropped α0. Pending: the noise bench with
       and without the Z source (``unbuilt:bench:noise``).
   * - 3
     - A 0.4 % trim step forces 26 fF units; 841 units with the dummy ring fill 25,900 µm²
       before any transistor.
     - blocker
     - No trim arrays. Cint and Ccomp are fixed, with one fractional capacitor each, and the
       sizer picks the unit so the array stays under about 200 units.
     - Partly: ``tests/test_sizing_area.py`` holds the sizer's cell area against the bounding
       box that the layout generator draws, for the CCII and three other cells, within 5 %.
       ``tests/test_caparray.py`` holds the drawn array's outline equal to the sizer's array
       model for its 170 slots, and the design file's array of 174 slots (with the CMFB's four
       units) within 5 % of it (2.6 % above). The area row waits for the integrator.
   * - 4
     - The CI budget came to 66 to 69 minutes before any fault, and trnoise does not repeat
       under sign-off.
     - blocker
     - Sampled kT/C sources and a coarse Z-current source keep a noise cycle cheap; at least
       200 cycles; short forms lose cycles, never rows; the budget is filled from measured
       times.
     - Partly: the CCII's DRC, LVS, extraction and port bench are timed in CI by
       ``signoff run``. The integrator benches are pending.
   * - 5
     - Switch resistance was left out of the settling budget: 410 Ω per switch at tt gives
       0.20 % at 19 ns, and the best τ at slow_hot is 2.07 ns.
     - major
     - Switch on-resistance from a table at the real node voltage and corner, the buffer pole
       and a slewing reserve in the settling model; switch widths are sizing variables.
     - Partly: ``make tables`` writes the transmission-gate tables (on-conductance and
       capacitances per finger against node voltage, at every corner and crossing), and
       ``tests/test_switches.py`` checks the resistance at 0.3 V and 0.9 V against an operating
       point with 1 µA forced through the gate. ``tests/test_sizing_settling.py`` holds the
       sizer's two-pole transfer against ngspice on the same RC network, and its time constant
       against a bench of kit transmission gates and 1 pF within 15 %. Pending: the predicted
       error against the schematic step bench (``unbuilt:bench:step``).
   * - 6
     - Switch and inverter gate charge, about 65 µA, was left out of the supply budget.
     - major
     - C·V·f of every switch and inverter in the current model.
     - Partly: ``tests/test_sizing_supply.py`` holds the gate charge of one transmission gate
       and its clock inverter against a hand calculation and against a 25 MHz transient at
       tt, slow_hot and fast_cold within 10 %. Pending: the supply bench and the test of the
       whole current model against it within 5 % (``unbuilt:bench:supply``).
   * - 7
     - The kit's models do not scale with finger width, and LVS merges fingers, so a netlist
       written with other fingers than the layout matches while simulating 40 to 200 mV off.
     - major
     - One finger width per device group. The netlister writes ``ng`` and the drawn total
       width from the same description as the layout.
     - Covered for the drawn cells: ``tests/test_fingers.py`` compares the finger census of the
       netlist with the gates drawn in the GDS and fails on a case netlisted with other fingers.
       ``tests/test_gmid.py`` compares every table look-up of the drawn CCII's devices with a
       direct operating point within 2 % (one listed miss, ``open:test:gmid_mr_cdd``), and shows
       that a device netlisted with other fingers at the same total width misses the drawn table
       (M1 as two 8 µm fingers: ID 45 % low).
   * - 8
     - The noise bench took the increment at INT but the coefficient at OUT, overstating input
       noise by 1/κ0.
     - major
     - Increment and coefficient are both taken at INT; the buffer's own noise stays out of the
       row.
     - Pending: a bench with one white source of known rms at the input, which must read it
       within 5 %.
   * - 9
     - The swing bench counted the leak (1 − p)·v as coefficient error and would report about
       32 mVpp for an exact integrator.
     - major
     - p is estimated in the same run from hold segments, and b(v) = (Δv[n] + (1 − p)·v[n−1])/u.
     - Pending: the post script on a behavioural integrator with b = 0.25 and p = 0.9975, and a
       case with 1.1 % curvature that must fail.
   * - 10
     - Calibration by comparisons with VCM was steered by offsets, and the gain figure used
       abs(1 − p).
     - major
     - No calibration in the first design. p keeps its sign, and p ≥ 1 fails.
     - Pending: the gain bench with an injected output offset of ±1 mV, and the 40-sample
       mismatch run.
   * - 11
     - A centroid check with half a pitch of tolerance lets a Cin unit move from the centre to
       the edge unseen, and LVS sees the same nets.
     - blocker
     - Exact layout check: unit counts, 180° self-symmetry for even counts, assigned centre slots
       for odd and fractional parts.
     - ``tests/test_caparray.py``: on a drawn array of 18 inner slots every one of the 117
       swaps of two units of different capacitors fails ``kelcap.layout.check``, and every such
       swap inside a band also fails when drawn and read back from the GDS (a swap across bands
       cannot be wired, and the tiler refuses it). The ``tiler_swap`` fault of ``signoff run``
       fails the ``layout_check_caparray`` row.
   * - 12
     - The clock phases added up to 39 ns, and a 128-sample FFT at OSR 64 had one in-band bin.
     - minor
     - φ1 and φ2 are high for 19.5 ns with 0.5 ns gaps; the short FFT runs at OSR 8.
     - Pending: the clock source checked in the bench tests.

Second review
-------------

The three cases below concern benches of the whole integrator, which is not built yet. The
numbers that need no circuit were checked in ``tests/test_review_cases.py``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The step bench and the settling model end at φ1, but φ1z cuts Cint off from Z earlier.
       With τ = 2 ns and φ1z = 10 ns, 0.67 % of the charge is left behind, while the bench
       reads either about 0 % (P1Z not stretched) or 0.006 % (P1Z stretched, read at 19.5 ns).
       Both pass the 0.1 % row.
     - major
     - The settling model runs to the end of φ1z. The step bench stretches P1 and P1Z together
       and reads the error at P1Z's normal closing time.
     - The arithmetic holds (``test_window_cut_leaves_charge_behind``). The bench and model
       rule is written into the pending step bench (``unbuilt:bench:step``).
   * - 2
     - Over 32 held cycles a fit with a free offset cannot tell a leak from an offset. A true
       pole of 0.996 (35.9 dB) is fitted within 23 µV rms by p = 0.9975 (40 dB), an amplitude
       of 0.156 V and an offset of −0.056 V.
     - major
     - The decay is run after a positive and a negative pulse of equal size, and p is fitted to
       half their difference with no offset term.
     - The ambiguity and the fix are shown numerically (``test_free_offset_fit_takes_a_36_db_decay_for_40_db``,
       ``test_symmetric_pulses_cancel_the_offset``). The rule is written into the pending gain
       bench (``unbuilt:bench:gain``).
   * - 3
     - No bench with a limit measures the coefficient at the charges the modulator moves.
       A Z mirror that loses 3 % at 0.4 V transfers and 0.2 % at 10 mV passes swing, step and
       gain, and no limited bench selects VREFP or VREFN.
     - major
     - The swing bench also measures the coefficient with ±0.4 V transfers made by the input
       and by both DAC codes, and reports the worst error of all.
     - Not shown yet, because it needs the integrator. The rule is written into the pending
       swing bench (``unbuilt:bench:swing``).

Review of the first CCII
------------------------

The drawn CCII (``doc/ccii.rst``) was reviewed against the plan and the specification from
those, the design note and the netlist alone, and each fault was shown with ngspice runs on the
schematic. Cin = 1 pF and Cint = Cin/c1 = 4 pF are assumed where it matters.
The fixes belong to the sizing of the CCII, which is not built yet, so every row below is open
and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The charge copied to Z depends on the voltage of Z, because MPZ and MNZ sit at another
       VDS than MP and MN. A 1 pF transfer into X, read at Z 19.5 ns later with the leak before
       it removed, gives a charge gain of 0.9859, 0.9984 and 1.0002 at Z = 0.4, 0.6 and 0.8 V
       for 0.05 V per half at tt, and 0.9641, 0.9926 and 1.0089 for 0.2 V. The coefficient
       moves by 1.4 to 2 % over the output range at small signals and 4.5 to 6.7 % at 0.2 V,
       against the 1 % row.
     - blocker
     - Match the drain voltage of the Z devices to that of the X devices: longer output devices,
       or cascoded Z outputs with a gate bias that fits the headroom (30 mV are left at ff,
       125 °C and 1.08 V).
     - ``benches/ccii_copy.sp``, a stretch row of 1 % on the spread, printed in CI.
   * - 2
     - RZ of 67 to 86 kΩ leaks 1 − p = T_Z/(RZ·Cint) = 0.065 a cycle at tt, a gain of 11.7 dB.
       40 dB needs RZ ≥ 1.95 MΩ uncompensated. With Ccomp nulling the leak at tt, the corner
       spread of 1/RZ (1.7 µS, against the 0.51 µS that 40 dB allows) leaves p ≥ 1 at slow_hot.
     - blocker
     - The output structure of row 1, which raises RZ as well. A shorter Z window helps only in
       proportion.
     - Stretch row ``ccii_rz_for_gain`` (RZ ≥ 1.95 MΩ) on the port bench, printed in CI.
   * - 3
     - The GN hold rectifies. Clocked at 25 MHz with a −0.2 V transfer every cycle, GN settles
       45 mV above the bias diode at slow_hot (38 mV at tt), MN's current rises from 22 to
       32 µA, the supply from 72 to 92 µA, RZ falls from 85.7 to 63.7 kΩ and the charge gain of
       the half moves by 0.9 %. After power-up GN starts 110 to 170 mV high and is still 11 mV
       off after 3 µs.
     - major
     - A symmetric hold: a switched refresh of GN to the bias diode in φ2, when X is autozeroed
       anyway, or a complementary pair in place of MR.
     - ``benches/ccii_hold.sp``, a stretch row of 1 mV on the GN shift, printed in CI.
   * - 4
     - The X loop has little phase margin with capacitive loads: 44.6° at tt and 34.0° at
       fast_cold with 1 pF directly on X, 37.1° and 27.0° with 2 pF, 18.3° with X open at tt and
       1.08 V, and about 10° less with 50 fF added on X, GA and D2 as the extraction adds. With
       400 Ω in series the margin is 47 to 62°, so the transfer bench flatters the cell.
     - major
     - Compensate for an X load of 0 to 2 pF with no series resistance, and check it on the
       extracted cell.
     - ``benches/ccii_loop.sp``, a stretch row of 10 % overshoot, printed in CI.
   * - 5
     - Z-port current noise of 5.1 pA/√Hz white and 225 pA/√Hz at 1 kHz gives 716 µV per
       sample differential from the white floor alone, 1.04 mV with the whole spectrum, against
       the 150 µV row. In band the flicker noise of MPZ, MP, MNZ and MN dominates (453 µV
       against 62 µV for the white floor). The Z devices run at gm/ID of about 12.
     - major
     - Z devices of their own with a larger area at a low gm/ID, which the shared-gate copies
       do not allow; the sizer must count in-band 1/f noise too.
     - ``benches/ccii_noise.sp``, a stretch row of 150 µV on the per-sample figure, printed in
       CI.
   * - 6
     - The cell draws 73 µA at rest and 92 to 98 µA under one-sided traffic, so two CCIIs take
       146 to 196 µA of the 260 µA budget before buffers, CMFB and clock drive.
     - minor
     - Part of the sizing; the supply row will hold it.
     - Pending: the supply bench (``unbuilt:bench:supply``).
   * - 7
     - The design note claimed GN within 1 mV of the bias diode and a hold time constant without
       saying that both hold at rest only, placed the Z mirrors in strong inversion, and gave an
       X range that a 0.2 V transfer exceeds (0.42 to 0.79 V).
     - minor
     - The note now says so.
     - ``doc/ccii.rst``.

The review also found an X offset of −0.6 mV, which the autozero in φ2 turns into about 1.6 fC
a cycle at Z. Both halves see it in the same direction, so it is common mode (about 0.4 mV a
cycle on 4 pF) for the CMFB to absorb, and mismatch between the halves turns part of it into a
differential offset. Checked and found sound: the operating point at all eight corners and
crossings (X offset −0.5 to −0.9 mV, every device saturated, MT the tightest with 73 mV over
VDSAT at ss and −40 °C), the DC loop gain of 47 to 53 dB, the schematic settling with 400 Ω in
series (0.13 % or less at 19.5 ns), the pair's input range with Y at VCM, and the area.

Noise-area probe
----------------

After the first CCII was drawn, one more reviewer worked the noise and area rows together on
it, with ngspice runs of its Z-noise bench and of a Z output pair at 2 to 10 µA, and the kit's
MIM rules. Rows 13 and 14 shaped the sizer. What the sizer found on the first cut is in
``doc/sizing.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - Fed with the white floor at 10 MHz (5.13 pA/√Hz on the schematic at tt), the Z term
       gives 716 µV at Cin = 1 pF. The spectrum weighted by the window gives 1037 µV, because
       flicker noise and the X loop's peak (14.8 pA/√Hz near 110 MHz) carry half the power. At
       Cin = 3 pF the peak alone is worth about 330 µV.
     - blocker
     - The sizer solves the CCII's small-signal network from the device tables, with the white
       and flicker density of every device and the thermal noise of the switch resistance as
       sources and Cin on X, and integrates the Z current over the window. The X-port and switch
       noise are counted there once.
     - ``tests/test_sizing_noise.py``: the windowed and once-counted figures and each part
       within 15 % of ``ccii_noise`` at tt (at most 3.2 % apart on the two cells), and the white
       floor alone between 40 and 60 % of the whole on the first cut.
   * - 14
     - With α0 = 1 the array holds ten times Cin. A noiseless Z still needs 1.95 pF at 125 °C,
       and the best Z pair that keeps its headroom (about 1.1 pA/√Hz at 2 µA a device) needs
       2.5 pF, about 31,700 µm² of array with its ring.
     - blocker
     - α0, the quiescent current of the output devices and T_Z are continuous variables of
       the sizer, moved together with Cin, the switch size and the unit capacitor.
     - ``python3 -m kelcap.sizing`` prints the trade-off table at every run, and CI regenerates
       the design file. On the first cut's CCII no design meets every row (``doc/sizing.rst``).
   * - 15
     - Top-plate wiring in TopMetal1 channels between columns adds 6.56 µm to every column
       pitch and raises the array's area 1.5 to 2 times.
     - major
     - Plates are wired over and under the units. The unit pitch is the tightest that MIM.b,
       MIM.c, Mn.b, Mn.e, Mn.f, TM1.a, TM1.b and the TopVia2 pad allow
       (``kelcap/layout/array.py``).
     - ``tests/test_sizing_area.py`` holds the pitch against hand sums of the rules.
       ``tests/test_caparray.py`` holds the drawn array's outline equal to the model, and the
       array passes the kit's deck in ``signoff run`` at that pitch (``doc/caparray.rst``).
   * - 16
     - Cascodes on the Z outputs leave 37 to 142 mV too little headroom at 1.08 V, at ss and
       −40 °C and at ff and 125 °C with Z at 0.4 and 0.8 V. Source degeneration of about 80 mV,
       or long devices at 2 µA, keep 3 to 5 mV and give RZ of 1.2 to 2.2 MΩ.
     - major
     - The second cut takes RZ from length and degeneration. The sizer holds every stack of the
       chosen CCII at the three corners and five crossings, read from the device tables by the
       headroom table's own evaluation.
     - ``tests/test_sizing.py`` holds the sizer's headroom against the simulated table; the
       stretch row ``ccii_rz_for_gain``. The second cut's stacks wait for it.

Layout density
--------------

After the sizer's noise design was drawn, one more reviewer accounted for the drawn CCII's area
from its GDS and the kit's rules, and a second review of the plan's changed parts read the
compact placement. Both findings below are answered by the compact placer. The other findings
of those reviews (the X loop's noise, the noise bench and its sources) belong to the CCII's
second cut and to the noise bench, and come into this table with them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 20
     - The drawn CCII takes 4148.6 µm² for 98 µm² of device Activ. Rows stand in one column,
       each in its own ring, with empty space beside the shorter rows, a cap column, a Metal3
       trunk channel, Metal2 track bands off the devices, 2 µm row gaps and ring margins. The
       sizer counts four CCII-sized cells with wiring at about 18,000 µm².
     - blocker
     - The compact placer (``kelcap/layout/place.py``): a ladder of tap bars a well, rows
       folded and turned towards the bars, tracks over the rows, one trunk a net, the caps over
       the devices, copy pairs in two-dimensional common centroid. The sizer's area is the
       placer's own outline.
     - ``signoff run``: ``ccii.area_um2`` 650.7 µm², DRC, LVS and extraction passing; the
       extracted rows before and after in ``doc/ccii.rst`` ("Layout"), the GN shift worse and
       listed. ``tests/test_sizing_area.py``: the model equals the drawn outline exactly on four
       cells and every single group, and the CCII is within 1000 µm².
   * - 25
     - One ring per well and bulk, with matched groups keeping their own ring "where their match
       needs one", leaves a layout check either failing the compact CCII or checking nothing,
       and one ring per NWell meets LU.a only for wells under 40 µm across.
     - minor
     - The input pair and the copy pairs have compartments of their own, each a closed hole of
       the tap bars; every other row sits in a hole of its well's ladder, so no P+ Activ is far
       from a tie.
     - ``tests/test_layout.py``: every device in a closed hole of the tap Activ, the three pairs
       each alone in theirs, an opened ring found, every PMOS diffusion within 20 µm of a tie;
       the kit's deck clean on two described cells. ``kelcap.layout.check`` holds the same from
       the GDS alone in ``signoff run`` (row ``layout_check_ccii``), and
       ``tests/test_layout_rings.py`` fails it with one ring opened by 5 nm.

Noise counting
--------------

The second review of the plan's noise budget also ran ``.noise`` on the noise design with
2.54 pF and 400 Ω on X. Three of its findings are about how the noise is counted, and
``ccii_noise`` and the sizer now answer them. Finding 24, on how the integrator's noise bench
must hold its sampled sources, comes in with that bench, and findings 17 to 19 with the CCII's
second cut.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 21
     - In φ2 X is reset to VCM and Cin's plate sits on VCM, so the X loop's flicker and offset
       reach the transfer uncancelled: 1.7e-10 V²/f at tt and 2.9e-10 V²/f at slow_hot referred
       to Y, 64 µV a sample at slow_hot over 200 cycles. The split had no line for it, and the
       pending row on the X offset said the φ2 autozero removes the offset.
     - blocker
     - ``ccii_noise`` fits the cell's noise referred to Y as white plus 1/f and prints the white
       floor, the 1/f coefficient and the flicker a sample over a record of 200 cycles; the
       sizer carries the flicker over the same record. The X-offset row now says that these
       phases keep the offset, with its figure.
     - ``tests/test_persample.py``: the record's 1/f integral against
       K·(ln(2π·f_c·N·T) + γ − 3/2) and the step from 200 to 1000 cycles against K·ln 5.
       ``tests/test_benches.py``: a stand-in with known 1/f noise, just past and just inside
       the 40 µV line. ``signoff run``: ``ccii_noise.flicker_uv`` and
       ``ccii_noise.flicker_1hz_uv`` at three corners.
   * - 22
     - The split had no line for the φ1 path. At 400 Ω the DAC and X switches add 37.5 µV
       differential at tt and slow_hot, where the other lines already summed to 128 µV.
     - major
     - ``benches/ccii_noise.sp`` puts the design's φ1 resistance on X at each corner and
       prints its share of the voltage across Cin; the sizer prints it too.
     - ``tests/test_persample.py``: 4kTR through R and Cin gives kT/Cin.
       ``tests/test_benches.py``: the switch share of the stand-in against
       kT/Cin·R/(R + RX), just past and just inside the 30 µV line.
       ``tests/test_sizing_noise.py``: the sizer's share against the bench.
   * - 23
     - ``ccii_noise`` and the sizer counted the X path with a stationary window, which gives 2.05
       to 2.67 times the once-counted white power. A cut sized to 60 µV by the arithmetic would
       read 85 to 98 µV there.
     - major
     - Both print the windowed figure and the once-counted one, from the voltage across Cin at
       the window's end, and the sizer sizes against the once-counted total until the
       integrator's noise bench decides.
     - ``tests/test_persample.py`` and ``tests/test_benches.py``: on a white stand-in the two
       differ by 2·(1 − e^(−T_Z/τ)) and swapping them fails. ``tests/test_sizing_noise.py``:
       both held against the bench within 15 %.

The CCII's second cut: the X loop
---------------------------------

Findings 17 to 19 of the noise probe come in with the second cut. A fresh reviewer then took the
second cut's netlist (the load-compensated loop with M5, the bounded hold with MRPB and MSN, an
80 µA tail, MN, MP and their copies at 5 µA) with the specification and the architecture, and
simulated it at the three corners and the crossings. The plan's text reached that reviewer
empty, because the extract cut at an earlier mention of its closing heading, so its findings
rest on the netlist alone (finding 26). A second fresh reviewer then read the plan itself
(findings 34 on). Neither ran extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - Two thirds of the windowed Z noise at 2.54 pF was the X loop's voltage noise, over a
       bandwidth set by about 0.9 pF, and the drawn cell had a slow small-signal tail.
     - blocker
     - No capacitor on X. Cin is the loop's dominant pole, GA is held low by the diode M5, and
       the Miller network CM and MZ is gone with its doublet (``doc/ccii.rst``, "The second
       cut's X loop"). The white part is then n·kT/Cin with n set by G_m/gm1, which the 100 µA
       of one CCII cannot bring to the plan's line.
     - ``signoff run``: ``ccii_noise.x_loop_uv`` against 75 µV and ``ccii_transfer`` with a
       0.2 V and a 2 mV transfer from the design's Cin at three corners.
       ``tests/test_ccii_loop.py``: the table model's margin against a schematic run.
   * - 18
     - The output and Z devices left about 213 µV at 2.54 pF.
     - blocker
     - Output devices in deep weak inversion at a few microamps, the class-AB drive through
       CC for MN and the tail for MP. The noise lines and the loop's product rule cannot both
       be met inside 100 µA, and the sizer holds the supply row with it.
     - ``signoff run``: ``ccii_noise.output_uv`` against 80 µV. ``make size``: the noise split
       by part beside the plan's lines.
   * - 19
     - The stationary window counted the X path twice in power.
     - major
     - Settled by the once-counted figures of findings 21 to 23; the integrator's noise bench
       decides between the two counts when it exists.
     - ``ccii_noise.once_uv`` beside ``sample_uv``; ``unbuilt:bench:noise``.
   * - 26
     - The plan handed to the first reviewer was empty.
     - blocker
     - A second fresh reviewer got the plan and the circuit description with the netlist.
     - Findings 34 on.
   * - 27
     - ``.noise`` of the voltage across Cin, the path resistor noiseless: the X loop leaves
       105 to 136 µV differential counted once (tt, fast_cold, slow_hot), and kT/Cin with it
       already fills the 150 µV row.
     - blocker
     - None inside the supply row with this loop. The lever is a fully differential X
       amplifier for both halves, written down in the plan; the row stays open with the
       arithmetic.
     - ``signoff run``: ``ccii_noise.x_loop_uv`` and ``ccii_noise.ccii_uv``;
       ``open:ccii:noise_x_loop`` in ``signoff/pending``.
   * - 28
     - A +0.2 V transfer at slow_hot is 0.333 % short at 19.5 ns and reaches 0.1 % at 21.5 ns.
       MP's peak current is M5's, at most the tail, times MP/M5.
     - blocker
     - More tail or a larger MP/M5 at the price of noise; the sizer now holds the loop's
       margin and the settling row and picks the tail (40, 60 or 80 µA) against supply.
     - ``signoff run``: ``ccii_transfer.error_large_pct`` at three corners;
       ``open:ccii:transfer_settling``.
   * - 29
     - With MRPB and MSN, VRP sits within 3 mV of VSS and the chain passes 1 to 6 nA. From all
       nodes at 0 V and VDD ramped in 1 µs, GN is 0.51 V at 1 µs and reaches the bias diode
       only after about 40 µs.
     - major
     - MRPB and MSN removed, MRP's gate on VSS, MR widened from 2 to 8 fingers. In scratch
       runs on the schematic (80 µA tail, 2.41 pF) GN is within 7 mV of IBIAS after 5 µs at
       the three corners.
     - ``benches/ccii_startup.sp`` (X at 5 µs against 10 µs, ``ccii_startup`` stretch row):
       0.73 to 4.4 mV after extraction on the built cell, against 1 mV; ``open:ccii:startup``.
   * - 30
     - With X open the loop oscillates near 350 MHz (X from 0.25 to 0.77 V); 100 fF on X
       still rings, 200 fF and more or Cin through the path are stable.
     - major
     - Not taken: 200 to 500 fF on X cost 4 to 8 % of the X loop's noise and raise the
       slow_hot transfer error from 0.37 to 0.7 to 1.4 % in scratch runs. The integrator must
       hold X through its reset switch whenever Cin is off X, before the clock too.
     - ``signoff run``: ``ccii_loop.open_pct``; ``open:ccii:loop_margin``. The integrator's
       step bench with the clock held (``unbuilt:bench:step``).
   * - 31
     - The copy gain moves with Z: α 0.962 at Z = 0.4 V and 1.019 at 0.8 V at tt, and a 0.2 V
       transfer compresses it by 0.9 %.
     - major
     - The Z-port cut (cascodes or longer Z devices).
     - ``ccii_copy`` stretch rows; ``open:ccii:copy_spread``.
   * - 32
     - The netlist had α0 = 1 and the copies sized as the X devices, where the architecture
       makes α0 and the copies sizing variables.
     - major
     - α0 and the output scale stay the sizer's variables; the second cut fixes only the X
       loop's sizes and the family axes.
     - ``make size``: the design file's α0 and finger counts.
   * - 33
     - The tail carries 65.7 µA instead of 81 µA at ss_cold (MT at 0.198 V), and X sits 2.4 mV
       (tt) to 6.2 mV (ff_hot_low) above Y.
     - minor
     - The tail is read from the cell's own operating point in the sizer; the X offset is a
       listed miss.
     - ``tests/test_ccii_op.py`` (``open:test:ccii_x_offset``); the headroom table.
   * - 34
     - A clocked bench of 60 cycles of +0.2 V transfers, φ2 reset through 300 Ω: each transfer
       moves GN by 0.7 to 1.1 mV, but GN climbs 28, 56 and 18 mV (tt, slow_hot, fast_cold) and
       the charge gain falls from 0.990 to 0.968, 0.936 and 0.975. After 20 idle cycles GN is
       still 18 to 40 mV high.
     - major
     - The bounded hold limits each transfer only; the plan now says so. A GN level set again
       in every φ2 belongs to the Z-port cut.
     - ``ccii_hold.charge_drop_pct`` (``ccii_charge_drift`` stretch row, 0.1 %) at three
       corners; ``tests/test_ccii_benches.py`` reads a drifting copy's fall within 3 %.
   * - 35
     - The charge gain depends on sign and size: 0.980 to 0.983 for −0.2 V, 0.990 for +0.2 V,
       0.992 to 0.994 for 2 mV at every corner.
     - major
     - The Z-port cut: MNZ at the drain voltage of MN (cascode or longer devices).
     - ``ccii_transfer.charge_gain`` and ``charge_gain_small`` at three corners, ``ccii_copy``.
   * - 36
     - The design misses the noise and settling rows by the plan's own figures, and the plan
       did not say so.
     - major
     - The plan and ``signoff/pending`` name both rows with their figures; the sizer prints
       them as misses.
     - ``make size`` (predicted rows); ``open:sizing:every_row``.
   * - 37
     - The product rule had (1 + k)/2 where 2/(1 + k) follows from p_GA ≥ 1.73 ω_c, and 1.5 mS
       did not follow from it.
     - minor
     - Corrected in the plan; the conclusion now rests on the GA pole and the X-loop line.
     - ``tests/test_ccii_loop.py``: the table model's crossover and margin against a
       schematic run.
   * - 38
     - n reads 3.8 to 3.9 on the schematic, not 2.6, and with MP as large as M5 a larger tail
       leaves n unchanged; 60 µV needs gm1 near 3.2 mS at slow_hot's gm/ID of 16.9.
     - minor
     - Corrected in the plan.
     - ``ccii_noise.x_loop_uv`` at three corners.
   * - 39
     - The admittance at GA is 127 to 162 µS against gm5 of 73 to 105 µS, so A1 is 5 to 6 and
       G_m about 1 mS at tt, not 10 and 1.7 mS.
     - minor
     - The plan's G_m uses g_GA; ``kelcap.ccii`` and the sizer carry every device's output
       conductance at GA.
     - ``tests/test_ccii_loop.py`` (model against the schematic loop).
   * - 40
     - The supply of one cell is 99.8 µA at tt and 115 µA at ff_hot_low with the 80 µA tail,
       and one-sided traffic raises it by about 20 %; the 100 µA was not a row of the
       specification.
     - minor
     - ``ccii_supply`` is a stretch row of the CCII alone, read at rest at the three corners;
       the sizer sets the tail against the integrator's supply row.
     - ``ccii_transfer.idd_ua``; ``unbuilt:bench:supply``.
   * - 41
     - X alone carries about 0.1 pF, not 0.2 to 0.3 pF, and a grounded capacitor on X leaves
       the charge gain unchanged; about 1 pF on X gives 38 to 49°.
     - minor
     - Corrected in the plan.
     - ``ccii_loop.open_pct``.
   * - 42
     - The attempts' small-transfer errors did not reproduce on the reviewer's bench (−0.007 %
       against 0.004 to 0.04 %).
     - minor
     - The figures of the built cell come from ``benches/ccii_transfer.sp`` as committed.
     - ``signoff run``.
