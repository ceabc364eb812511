Sizing
======

``python3 -m kelcap.sizing`` (``kelcap size``, ``make size``) looks for the integrator of least
area that meets every binding row at every corner, and writes it to
``data/design/integrator.toml``. The CCII that ``make`` netlists and draws takes its sizes from
that file. The sizer works from the device and switch tables and the CCII's small-signal
network, so it needs no simulation while it searches.

The design point
----------------

The sizer moves seven continuous variables of a design point, and a family of CCII sizes
around them.

.. list-table:: Variables of a design point
   :header-rows: 1

   * - Variable
     - Range
     - What it sets
   * - Cin
     - 0.3 to 8 pF
     - the input capacitor of each half, and through the coefficient Cint = α0·Cin/c1
   * - α0
     - 0.25 to 1
     - the Z copy ratio MNZ/MN = MPZ/MP
   * - T_Z
     - 5 to 19.5 ns
     - the Z window φ1z from the start of φ1
   * - output scale
     - 0.25 to 5
     - the fingers of MN, MP and their Z copies, 8 at a scale of 1, so the output current
   * - path switch
     - 2 to 64 fingers
     - the NMOS fingers of the sampling, DAC and X switches (2 µm fingers, PMOS twice the NMOS)
   * - buffer current
     - 2 to 100 µA
     - the buffer's bias, for its pole
   * - unit side
     - 2.6 to 12 µm
     - the cap_cmim unit of the array

The CCII family holds the bias diode's finger count MB (so the current density of the NMOS
mirror), the tail MT of 4, 6 or 8 times MB (40, 60 or 80 µA), and the lengths of the NMOS mirror
and of the output PMOS (M5, MP and MPZ). M5 takes the eighth of half the tail that M4 leaves,
and its finger count is chosen so that it runs at MN's current density. Scaling the output
devices at a fixed density then keeps every VGS of the cell, because X carries no DC current
and MP carries the current of MN. So one operating point per family and corner serves every
output current and α0, and only the small-signal values scale.

The models
----------

Noise per sample
~~~~~~~~~~~~~~~~

Each half samples kT/Cin on its input capacitor in φ2. In φ1 the CCII adds its own noise, and
the sizer counts it in two ways. Both come from the CCII's nodal network at its operating point,
built from the device tables (``kelcap.sizing.circuit``). Every device's white and flicker drain
noise (STH and SFL of the tables) is injected across its channel, and the thermal noise of the
switches in series with Cin across their resistance, with Cin and the switches loading X and
with Y and Z held. The spectra are solved on 161 log-spaced points from 1 kHz to 5 GHz and
integrated on a fine grid. ``kelcap.persample`` does the counting for the sizer and for the
``ccii_noise`` bench alike.

The windowed count integrates the whole Z current over the window T_Z, which weights its
spectrum with |T_Z·sinc(π·f·T_Z)|², and refers the charge to the input through α0·Cin::

    v² = 2·(kT/Cin + q_Z²/(α0·Cin)²),   q_Z² = ∫ S_Z(f)·|T_Z·sinc(π·f·T_Z)|² df

This counts the X path at both ends of the window. But Cin's starting charge is fixed in φ2, so
the X loop's voltage noise and the switches' noise only matter through the voltage across Cin
at the window's end. The once-counted figure takes them that way, and the sizer sizes against
it:

.. list-table:: Parts of the once-counted noise, one half
   :header-rows: 1

   * - Part
     - Counted as
   * - φ1 path
     - the switches' share of the variance across Cin
   * - X loop
     - the rest of that variance, times (α_cin/α0)², because X's own capacitance moves with
       Cin's plate and its charge reaches Z too (α_cin is the Z current over Cin's current in
       band, about 0.82 where α0 is 0.75)
   * - output and Z devices
     - the Z current less α_cin times Cin's current, windowed and referred through α0·Cin
   * - flicker
     - the X loop's 1/f part, inside the X-loop line

Every part keeps only what is faster than the record of 200 cycles, 1 − sinc²(f·N·T), so the
flicker is judged over the record the noise row is judged over. On the noise design the X
path counted once is 2.3 and 2.8 times smaller in power than windowed at tt and slow_hot, and
1.3 times at fast_cold (schematic ``ccii_noise``, with the output devices' part taken out of the
windowed figure), where review finding 23 found 2.05 to 2.67. The noise bench of
the integrator will decide between the two, and until then the design tables print both.

The X loop's flicker and offset reach the transfer uncancelled. In φ2 X is reset to VCM and
Cin's plate sits on VCM, so no phase samples them, and every transfer carries them. On the
noise design the flicker referred to Y is 1.7e-10 V²/f at tt and 2.9e-10 V²/f at slow_hot
(``ccii_noise``, schematic), and the offset of 3.9 to 6.2 mV at tt and slow_hot stays as
an input offset of each half (``open:test:ccii_x_offset``).

On the noise design at tt the model and ``benches/ccii_noise.sp`` agree within 3.2 % on every
part, and within 2.5 % on a copy with α0 near 0.5 (``tests/test_sizing_noise.py``, which holds
them within 15 %).

Settling
~~~~~~~~

The transfer is the two-pole network of the switches' series resistance R_s, Cin, and X with
its resistance RX and capacitance CX to ground (``kelcap.sizing.settling``). R_s is the worst
resistance of the DAC switch over 0.4 to 0.8 V plus that of the X switch over the X range, from
the switch table at the corner. CX is the CCII's X capacitance plus the switches on X. The charge
moves from 1 ns after the start of φ1 (a slewing allowance, not yet measured), stops at the end
of the window, and is read at 19.5 ns through the buffer's pole, so charge still outside Cint
when the window closes counts as error. The sampling phase adds exp(−19.5 ns/(R·Cin)) for its
two switches. Settling is held at tt, slow_hot, fast_cold and ss at −40 °C.

Gain
~~~~

Cint leaks through RZ while the window is open, and it shares its charge with the Z node when Z
reconnects after its autozero, so 1 − p = T_Z/(RZ·Cint) + CZ/(Cint + CZ), with the switches'
capacitance on Z in CZ. The gain is c1/(1 − p) uncompensated. Memory compensation through Ccomp
is not modelled, and the design holds no Ccomp yet.

Supply current
~~~~~~~~~~~~~~

Each half draws the CCII's bias diode, tail, output and Z branches, the buffer's bias and the
gate charge of its switches. The gate charge per cycle is that of each switch's PMOS gate and its
clock inverter's output, from the switch table (``kelcap.sizing.supply``). The NMOS gates hang on
the clock pins. The block adds the 10 µA reference and four small CMFB switches.

Area
~~~~

The array holds both halves' Cin and Cint, one slot for each fractional part and four CMFB
units, in a near-square grid with a whole ring of dummies, at the pitch that the kit's MIM,
Metal5, TopMetal1 and TopVia2 rules allow with the plates wired over and under the units
(``kelcap/layout/array.py``). Each half adds a CCII at the outline of the compact placer's own
plan (``kelcap.layout.place``, so the model and the drawn GDS agree exactly), a buffer counted
as a CCII, and its switches, each group as the placer draws it alone in a ring. The transistor
part gets 25 % for wiring between the cells. While the optimiser works the array is a square of a
continuous slot count, and the rounded design takes the tiler's own grid.

Headroom and copy error
~~~~~~~~~~~~~~~~~~~~~~~

A family must fit every stack of the chosen CCII candidate at the three corners and five
crossings. The stacks are judged by the headroom table's own evaluation (``kelcap.stacks``)
on operating points read from the tables, which follow the simulated table within a few
millivolts (``tests/test_sizing.py``). The coefficient row takes the change of α0 when Z moves
from VCM to 0.4 or 0.8 V, a small-signal figure that reads lower than the charge-gain spread
of ``benches/ccii_copy.sp``.

The search
----------

The rows are those of ``signoff/integrator.limits.toml``, held at the budgets of the plan: noise
130 µV, supply 260 µA, area 25000/1.05 µm² so that the model's 5 % against the drawn layout
still fits, and the other rows at their limits. Two rows of the design stand beside them. The X
loop's phase margin must be 60° or more with the design's Cin on X through the phase 1 path,
from the CCII's nodal network with the loop broken at M2's gate (``kelcap.sizing.circuit``).
The settling model is a two-pole one from RX and CX, which cannot see that margin. One CCII
with its bias may draw 100 µA. For a family, a first pass minimises the
squared shortfall of the rows with L-BFGS-B, and SLSQP then minimises area with the rows as
constraints at every corner. The families are searched one step at a time from the second cut,
over MB of 4, 8, 12 and 16 fingers, the three tails and the two lengths of each mirror, for at
most three moves. Among equal areas, or equal noise, the lower supply current wins.

The best point is then rounded: even fingers for the output devices, their copies and the path
switches, a whole number of Cin units (at least four) and Cint as whole units plus one
fractional part, T_Z to 0.1 ns, the buffer to 1 µA, and the unit side to the 50 nm step that
gives the least array. The rounded cell is characterised again at its own fingers, and small
steps of Cin, switch, buffer and window restore any row that rounding lost.

If the rounded design misses any row, the sizer says so and writes two designs. The noise
design is the one of least noise that holds the settling, loop margin and CCII supply rows with
any area. The area design is the one of least noise that holds the area row besides. The
integrator's supply row is not held there. With the buffer's placeholder of up to 100 µA a
half, no X loop that settles in the window with its margin fits under it, so the row stands
open until the buffer is drawn (``doc/ccii.rst``, "The second cut's X loop"). The gain
and coefficient rows rest on the CCII's RZ, CZ and copy error, which the targets give. The cells
build the design named by ``status.built``, the noise design when no design meets every row.

What the second cut allows
--------------------------

With the second cut's CCII no design meets every row. The tables below are those that
``make size`` wrote at the commit that holds this text (also ``doc/sizing/tables.rst``). A run
took 386 s on this machine with two workers, pinned to four cores.

The noise design (MB 16, tail 80 µA, L 0.5/0.3 µm) reads 345 µV at slow_hot counted once, with
Cin of 1.78 pF, α0 of 1 and 6.25 µA in the output and Z devices. The split by part shows the
output and Z devices at 281 µV and the X loop's white noise at 178 µV, against lines of 80 µV
and 60 µV. The first cut's noise design read about the same, 350 µV at 2.41 pF, but only
because its settling model could not see the X loop's ringing: that cell's transfer error was
3.2 to 10.1 % after extraction. The second cut's loop has one dominant pole at Cin, so the
two-pole settling model now describes it, and the margin row keeps the sizer away from the
light loads where it rings.

The integrator's supply row is far off in both designs, 470 µA in the noise design, because
each CCII draws about 100 µA and the placeholder buffers take their 100 µA bound. Holding that
row, the sizer's earlier runs found no design that also settles with 60° of margin. The gain
and coefficient rows miss as before, by RZ and by the copy error, which the Z-port cut must
win.

The area design, the least noise within 23,810 µm², reads 421 µV at slow_hot with Cin of 1.34 pF
and α0 of 0.67, and it meets the margin and CCII supply rows. The noise design misses both after
rounding, by 1.1° at fast_cold and 2.5 µA. The trade-off table is again the continuous optimum
of one family only.

The targets are what the Z-port cut must reach at the noise design's point: CCII noise of at
most 104 µV counted once where it has 336 µV, CZ under 17.7 fF, and a copy error under 1 %,
with RX no higher than now. ``python3 -m kelcap.sizing`` prints them at every run.

.. include:: sizing/tables.rst
