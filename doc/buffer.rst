The output buffer
=================

The buffer carries INT, the top plate of Cint, to the next stage while φ2 is high. Its input is
a gate on INT and nothing else, because any switch or capacitor on INT would take charge from
Cint every cycle and show up as a leak in the gain row. Its output drives the sizer's load of
1 pF (``LOAD`` in ``kelcap/sizing/model.py``) and must follow INT over 0.4 to 0.8 V.

Why complementary pairs
-----------------------

An NMOS pair cannot take 0.4 V at its gates. Its tail needs vdsat and 50 mV, and the pair
device its VGS above that, 0.48 V at tt and 0.54 V at ss and −40 °C. A PMOS pair fails the same
way at 0.8 V. The headroom table (``doc/headroom.rst``) showed this for every buffer tried so far
(push-pull amplifier with an NMOS input, capacitor-held follower, translinear follower). Two
other ideas were ruled out before any sizing. A level shift held on a capacitor must sit in
series with INT, and every refresh of it moves charge on Cint. A source follower in front of a
PMOS pair shifts 0.4 V down to about 0.1 V, below what its own current source needs.

With both pairs in parallel, the NMOS pair covers the top of the range and the PMOS pair the
bottom. In the headroom table (candidate "buffer, complementary pairs") their windows overlap by
85 mV at ss and −40 °C and by 94 mV at tt and 1.08 V, the two tightest cases.

The circuit
-----------

.. list-table:: Ports
   :header-rows: 1

   * - Pin
     - Direction
     - Meaning
   * - IN
     - in
     - the Cint top plate (INTP or INTN)
   * - OUT
     - out
     - buffered output
   * - P1
     - in
     - φ1; while high the output stage's battery is refreshed
   * - IBIAS
     - in
     - 5 µA into the cell from VDD
   * - VDD, VSS
     - supply
     - 1.2 V and 0 V

Each pair compares IN with OUT. The pair currents have to be summed so that the first stage
output O1 depends only on the difference of the gates, whatever share of the range each pair
is in. We do this with four diodes and two flips, all without cascodes:

* MN2 (gate OUT) and MP1 (gate IN, turned by the NMOS flip MFA) meet on the PMOS diode PA.
* MN1 (gate IN, turned by the PMOS flip MFB) and MP2 (gate OUT) meet on the NMOS diode NA.
* MOA mirrors PA into O1 and MOB mirrors NA out of O1, each at twice the diode's size.

At balance both diodes carry half of each tail, so O1 sits still when the input moves the tail
currents from one pair to the other. A difference between IN and OUT moves the four currents in
the same sense at O1.

The output stage is a push-pull pair. O1 drives the PMOS MOP directly and the NMOS MON through
the capacitor CB. While P1 is high, MSW holds MON's gate GN at the level of the replica diode MQ,
and the loop sets O1 so that MOP carries MON's current, so CB stores the gate offset of the
quiescent point (18 µA at tt). While P1 is low the stage is class AB and both output devices
follow O1. The refresh takes φ1 because the buffer only has to drive the next stage in φ2. A
change of IN during φ1 is stored on CB while OUT is still moving, so in φ2 GN sits away from its
quiescent level (below it after a falling step, which starves MON) and OUT creeps until the next
refresh. At slow_hot and fast_cold OUT then ends φ2 further from its level than after the same step
made at the start of φ2.

The loop is compensated across the output stage by CC (23 × 32 µm of cap_cmim) in series with
MZ, a PMOS held on by its gate at VSS. MZ's resistance puts the Miller zero into the left half
plane. It changes with the corner, and a larger MZ pushes the crossover up where the first stage
poles take the margin away, so MZ is four fingers of 1 µm at 0.3 µm. The PMOS pair's well sits on
its own sources (TP), which keeps the body effect out of its ceiling.

The sizes are in ``cells.BUFFER``. They are chosen by hand on the schematic. The sizer's buffer
model is still the placeholder of earlier releases.

.. list-table:: Quiescent currents at tt, IN at 0.6 V, class-AB state (µA)
   :header-rows: 1

   * - Branch
     - Devices
     - Current
   * - bias
     - IBIAS into MB, MBP into MPB, MPQ into MQ
     - 5.0 + 6.8 + 3.5
   * - tails
     - MTN, MTP
     - 5.1 + 6.6
   * - diodes and flips from VDD
     - MLA, MLB, MFB
     - 7.0 + 2.4 + 2.5
   * - summing node
     - MOA and MOB
     - 13.9
   * - output
     - MOP and MON
     - 18.3
   * - all, from VDD
     -
     - 66.1

Loop gain
---------

``python3 -m kelcap.bufferloop`` breaks the loop at the pair gates (1 TH from OUT, 1 TF from the
drive) with the 1 pF load on OUT and reads the open-loop gain of the netlisted cell. In the
class-AB state a 1 GΩ resistor from GN to the replica stands in for the charge on CB, because no
operating point can find a floating gate.

.. list-table:: Loop gain of the schematic (python3 -m kelcap.bufferloop with every corner and crossing)
   :header-rows: 1

   * - Corner
     - State
     - A0 (dB)
     - Crossover (MHz)
     - Phase margin (deg)
   * - tt
     - class AB / refresh
     - 61.2 / 59.2
     - 37.7 / 27.3
     - 60.9 / 61.6
   * - slow_hot
     - class AB / refresh
     - 59.4 / 56.8
     - 26.3 / 19.3
     - 64.4 / 63.5
   * - fast_cold
     - class AB / refresh
     - 62.4 / 61.2
     - 51.9 / 37.9
     - 50.4 / 54.4
   * - ss_cold
     - class AB / refresh
     - 63.1 / 61.3
     - 53.0 / 34.4
     - 74.5 / 79.5
   * - ff_hot_low
     - class AB / refresh
     - 56.4 / 55.2
     - 30.1 / 22.5
     - 56.5 / 56.7
   * - ss_hot_capbcs
     - class AB / refresh
     - 58.9 / 56.8
     - 30.8 / 22.6
     - 57.1 / 57.9
   * - ff_cold_capwcs
     - class AB / refresh
     - 63.1 / 61.2
     - 44.5 / 32.5
     - 58.6 / 60.6
   * - tt_low
     - class AB / refresh
     - 60.4 / 58.3
     - 38.6 / 26.7
     - 72.8 / 73.6

Settling
--------

The step bench asks for 0.1 % of a 0.2 V step in 19.5 ns. The drawn buffer does not reach it,
and the designs tried on the way show why at this current. They were measured with probe decks
on the schematic (the same four steps as ``buffer_step``), which are not kept in the repository.

.. list-table:: Recorded attempts, schematic, 0.2 V steps into 1 pF, worst of four steps at 19.5 ns
   :header-rows: 1

   * - Attempt
     - Supply
     - Worst error
     - What limits it
   * - Miller compensation without a zero, 0.3 to 0.6 pF, tails of 5 to 7.5 µA
     - 66 to 130 µA
     - 0.3 to 17 % at slow_hot
     - the right half plane zero and the first stage's mirror poles leave 25 to 45 degrees, so
       the step rings; more output current raises the crossover as fast as the second pole
   * - a current-mode loop like the CCII's X loop (pairs into one PMOS diode, MP mirrored at 4
       to 8 times, MN from a battery), OUT as the only high-impedance node
     - 60 to 62 µA
     - 18 to 36 % at tt
     - 29 to 40 dB of DC gain, because the diode current that keeps the diode's pole above the
       crossover also sets the output conductance
   * - the drawn cell with its PMOS zero resistor
     - 66 µA
     - see the step bench below
     - Miller slewing of the 23 µA first stage into CC, then a crossover of 26 MHz at slow_hot

A 0.2 V step first slews at the first stage's full current into CC (about 1.1 pF, so about
20 V/µs), then settles with the closed loop's time constant. By a two-pole estimate, meeting 0.1 %
needs a crossover near 60 MHz with 60 degrees at slow_hot, which takes roughly twice the first
stage's current and a second pole (the load over the output stage's gm) near 150 MHz, about 1 mS
of output gm. That is a
buffer of over 100 µA, three times the plan's share of about 30 µA a buffer. Both the step and
the supply figure stand open (``signoff/pending``) until the sizer's second pass weighs them
against the block's settling row. The block's own case, a step of IN during φ1 read at the end of
φ2, fails by more than the step bench's figures (see "Results") at slow_hot and fast_cold, and
``buffer_step`` does not make it.

The benches
-----------

Two benches judge the buffer on its own, both in the class-AB state in which it drives the
next stage. Every copy of the cell in them gets 5 µA from VDD into IBIAS and the sizer's load
of 1 pF on OUT, and the phase time of 19.5 ns comes from the same place. The sizer writes both
into the benches' design parameters as ``cload`` and ``tphase``, so a change of load or clock
in the sizer reaches the benches without an edit.

The ``buffer_dc`` bench measures the span over which the buffer's local gain dOUT/dIN stays
within 1 % of its value at VCM (0.6 V). We can't use a ``.dc`` sweep for this, because in a DC
solution GN sits wherever the off MSW's leakage puts it, not at the level the refresh left on
CB. So each copy is refreshed for one phase with IN at VCM and P1 high, P1 falls, and the copy
rests for 200 ns. The offset (OUT less IN) and the supply current of one copy, its bias
included, are averaged over the last 50 ns of that rest. Then IN walks slowly in a transient,
one copy from 0.62 V down to 0.3 V and the other from 0.58 V up to 0.9 V, both at 0.025 V/µs.
The walks start 20 mV beyond VCM so that OUT's lag behind the ramp has settled by the time IN
passes VCM.

The post script fits a straight line to OUT against IN over a 10 mV window, every 1 mV from
VCM outwards, and takes the slope as the local gain. Each walk is judged against its own gain
at VCM. The first level at which the gain leaves that value by more than 1 % ends the span on
that side, interpolated between the two grid points around it. If a walk stays within 1 % to
its end, the span stops at the last level that a whole window fits in (0.305 V or 0.895 V), so
the span never reads wider than the walk. ``span_vpp`` is four times the narrower side, the
differential peak-to-peak that two such buffers carry, so 0.4 to 0.8 V gives 0.8 Vpp.

.. list-table:: buffer_dc figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``span_lo_v``, ``span_hi_v``
     - ends of the contiguous span around VCM with the local gain within 1 %
   * - ``span_vpp``
     - 4 · min(span_hi_v − 0.6, 0.6 − span_lo_v)
   * - ``gain_vcm``
     - mean of the two walks' local gain at VCM
   * - ``gain_split_pct``
     - difference of the two walks' gains at VCM, in % of gain_vcm
   * - ``offset_mv``
     - OUT − IN at VCM at rest
   * - ``idd_ua``
     - current from VDD of one copy at rest, its 5 µA bias included

A constant lag shifts OUT along the walk without changing its slope. The lag is not quite
constant, though, because the loop slows near the top of the range, and there the edge moves
with the rate. On the first sizes of the cell the upper edge at slow_hot read 0.7552, 0.7534,
0.7525 and 0.7520 V at 0.1, 0.05, 0.025 and 0.0125 V/µs, so we walk at 0.025 V/µs. A test runs
the bench on the schematic at tt at 0.025 and 0.0125 V/µs and needs the edges within 1 mV and
the gain at VCM within 1e-5. The two walks pass VCM with opposite lags and agree on the gain
there to 0.003 % at the three corners.

The ``buffer_step`` bench measures settling. Four copies are refreshed for one phase at their
starting level. P1 falls, and 0.5 ns later, at the start of phase 2, IN steps by 0.2 V in
0.2 ns. The error is OUT one phase after the step against OUT after a hold of 1 µs, in % of
OUT's own step, so the buffer's offset is not counted as an error. The reading uses 20 ps
time steps, and a run at 5 ps at slow_hot read the same four errors to three digits. At tt and
slow_hot OUT was within 1 µV of its final level 80 ns after the step, well inside the hold.

.. list-table:: buffer_step cases
   :header-rows: 1

   * - Figure
     - Step of IN
   * - ``error_rise_pct``
     - 0.5 to 0.7 V
   * - ``error_fall_pct``
     - 0.7 to 0.5 V
   * - ``error_top_pct``
     - 0.6 to 0.8 V
   * - ``error_bottom_pct``
     - 0.6 to 0.4 V
   * - ``settle_error_pct``
     - the worst of the four

Results
-------

.. list-table:: Buffer benches after extraction and on the schematic (signoff sim signoff/integrator.toml buffer_dc buffer_step, with and without --schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Row
   * - span_hi_v, extracted (schematic)
     - 0.821 (0.821)
     - 0.881 (0.881)
     - 0.816 (0.817)
     -
   * - span_vpp, extracted
     - 0.882
     - 1.125
     - 0.863
     - at least 0.8
   * - offset_mv, extracted
     - 7.39
     - 9.30
     - 6.56
     - within ±5
   * - idd_ua, extracted
     - 66.0
     - 66.0
     - 68.4
     - at most 30
   * - settle_error_pct, extracted (schematic)
     - 10.6 (5.81)
     - 2.54 (2.23)
     - 9.26 (2.06)
     - at most 0.1

The lower end of every span is the end of the walk (0.305 V), so the span is set by the top,
where the NMOS pair works alone and the flips' share of the offset falls away. Extraction moves
the span and the offset by less than 1 mV but roughly doubles the step errors at tt and
fast_cold, where the falling steps ring (OUT undershoots by 20 mV at 19.5 ns on the 0.6 to
0.4 V step at tt).

.. list-table:: The crossings on the schematic (python3 -m kelcap.crossings buffer_dc, and buffer_step)
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_hot_capbcs
     - ff_cold_capwcs
     - tt_low
   * - span_vpp
     - 0.607
     - 1.022
     - 1.123
     - 0.868
     - 0.490
   * - offset_mv
     - 4.67
     - 11.0
     - 9.34
     - 6.58
     - 6.42
   * - idd_ua
     - 57.6
     - 72.3
     - 66.0
     - 68.5
     - 61.8
   * - settle_error_pct
     - 4.75
     - 9.54
     - 10.2
     - 4.18
     - 7.10

At ss and −40 °C and at tt and 1.08 V the span ends at 0.752 and 0.722 V, earlier in the range
than at the three corners. We have not yet traced whether the cause is the same hand-over.

Layout
------

The compact placer draws the cell from the same description as the netlist, with CB and CC over
the rows (1629.4 µm², ``buffer.area_um2`` of ``signoff run``). Each pair sits in a centroid
compartment with a ring of its own. The PMOS pair's ring is on TP, an inner net, which the layout
names with a text on Metal3 and no pin, so the ring check can find it and LVS sees no extra port.
drc, lvs and pex pass in ``signoff run --only drc,lvs,pex``, and the layout check reads 0 errors.
