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
mirror), the tail MT = 2·MB, and the lengths of the NMOS mirror and the PMOS mirror. Scaling the
output devices at a fixed density keeps every VGS of the cell, because X carries no DC current
and MP carries the current of MN. So one operating point per family and corner serves every
output current and α0, and only the small-signal values scale.

The models
----------

Noise per sample
~~~~~~~~~~~~~~~~

Each half samples kT/Cin on its input capacitor in φ2. In φ1 the Z current noise is integrated
on Cint for the window T_Z, which weights the Z spectrum with |T_Z·sinc(π·f·T_Z)|². The charge
is referred to the input through α0·Cin, and the two halves add in power::

    v² = 2·(kT/Cin + q_Z²/(α0·Cin)²),   q_Z² = ∫ S_Z(f)·|T_Z·sinc(π·f·T_Z)|² df

S_Z comes from the CCII's nodal network at its operating point, built from the device tables
(``kelcap.sizing.circuit``). Every device's white and flicker drain noise (STH and SFL of the
tables) is injected across its channel, and the thermal noise of the switches in series with
Cin across their resistance, with Cin and the switches loading X and with Y and Z held. The Z
current of each source comes out of the same solve, so the copy through α0, the X loop's
peaking and the X-port and switch noise are each counted once. The spectrum is solved on 161
log-spaced points from 1 kHz to 5 GHz and integrated against the window on a fine grid.

On the first cut at tt with the bench's 1 pF and 400 Ω on X and a 19.5 ns window, the model
gives 1028 µV and ``benches/ccii_noise.sp`` 1037 µV (``tests/test_sizing_noise.py``). The white
floor at 10 MHz alone gives about half that power, as review finding 13 found.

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
still fits, and the other rows at their limits. For a family, a first pass minimises the
squared shortfall of the rows with L-BFGS-B, and SLSQP then minimises area with the rows as
constraints at every corner. The families are searched one step at a time from the first cut,
over MB of 4, 8, 12 and 16 fingers and the two lengths of each mirror, for at most three moves.
Among equal areas the lower supply current wins.

The best point is then rounded: even fingers for the output devices, their copies and the path
switches, a whole number of Cin units (at least four) and Cint as whole units plus one
fractional part, T_Z to 0.1 ns, the buffer to 1 µA, and the unit side to the 50 nm step that
gives the least array. The rounded cell is characterised again at its own fingers, and small
steps of Cin, switch, buffer and window restore any row that rounding lost.

If the rounded design misses any row, the sizer says so and writes two designs. The noise
design is the one of least noise that holds the settling and supply rows with any area. The
area design is the one of least noise that holds the area, settling and supply rows. The gain
and coefficient rows rest on the CCII's RZ, CZ and copy error, which the targets give. The cells
build the design named by ``status.built``, the noise design when no design meets every row.

What the first cut allows
-------------------------

With the first cut's CCII no design meets every row. The tables below are those that
``make size`` wrote at the commit that holds this text (also ``doc/sizing/tables.rst``). A run
took 302 s on this machine pinned to two cores with two workers (``README.md``).

The noise row is out of reach by a wide margin. Holding settling and supply, the least noise
is about 500 µV at slow_hot, with Cin near 2.5 pF, α0 of 0.75 and 5 to 7 µA in the output
devices. The Z current noise is 6.9 pA/√Hz white-equivalent where the row allows 1.5, so more
Cin buys little: the X loop's noise peak grows with the capacitor on X, and the switches that
keep the transfer settled at a larger Cin cost supply current that the buffer also needs. The
trade-off table shows no design at 400 µV or below that holds settling and supply.

The gain row is out of reach too. RZ is 0.2 to 0.3 MΩ, and the Z node with its switches holds
about 16 fF, which alone takes most of the 0.25 % leak that 40 dB allows at Cint = 7.6 pF. The
coefficient row misses by the copy error of the shared-gate Z mirrors (up to 2.7 % over the Z
range at the noise design's lengths).

The area row now costs little noise. With the compact placement a CCII takes 650.7 µm²
instead of 4148.6, and the transistor part of the block (two CCIIs, two buffers counted as
CCIIs and the switches of both halves, with the wiring allowance) falls from about 28,200 µm²
to 7,000 µm² at the noise design's switches. The noise design keeps its sizes and falls from
52,640 to 31,510 µm², and the area design, the least noise within 23,810 µm², moves from
4.7 mV at Cin = 0.2 pF to 550 µV at slow_hot with Cin = 2.2 pF and α0 of 0.5. So the noise and
gain rows, which the CCII's second cut must win, are what keeps the block from its
specification, and the area row no longer is.

The trade-off table is the continuous optimum of the noise design's family, started from that
family's least-noise point. Its 600 µV and 800 µV targets stop at that point (31,412 µm² and
502 µV, before 36,439 µm² and 600 µV), although the area search holds 522 µV in 23,810 µm² in
the same family before rounding. SLSQP does not leave the least-noise point when the noise
target is slack, so the table overstates the area of the slack targets.

The drawn cell at the noise design's sizes shows what the models leave out. After extraction
``signoff run`` reads a transfer error of 7 to 24 % at 19.5 ns on ``ccii_transfer`` and 55 to
88 % overshoot on ``ccii_loop``, where the schematic reads 0.24 % at tt. The settling model is
a small-signal two-pole one and knows nothing of the X loop's margin or of slewing, so at the
sizer's lower output currents it is far too hopeful (``signoff/pending``). The compact cell
settles better, 3.2 to 8.3 %, but the margin is still missing (``doc/ccii.rst``, "Layout").
The cell's area, on the other hand, is 650.7 µm² both in the model and as ``ccii.area_um2``.

The targets are what the CCII's second cut must reach at the noise design's point: a Z-noise
density near a quarter of today's, RZ above 6 MΩ or much less capacitance on Z, and a copy
error under 1 %, with RX no higher than now. ``python3 -m kelcap.sizing`` prints them at every
run.

.. include:: sizing/tables.rst
