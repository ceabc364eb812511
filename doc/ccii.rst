The class-AB CCII
=================

The CCII is the central cell of the integrator. Its X port takes the charge of the input
capacitor during φ1, holds X at the voltage of Y while it does so, and copies the current to Z,
where the integration capacitor collects it. We draw a class-AB CCII whose X is held by a small
amplifier and a common-source push-pull pair, because the thesis's translinear CCII does not
fit in 1.2 V on SG13G2 (see "Why this topology" below).

Circuit
-------

The NMOS pair M1 and M2 compares Y with X. Its PMOS mirror M3 and M4 returns k = 14/16 of M2's
current to GA, and the rest of M1's current flows through M5, a PMOS diode on GA. MP pushes X and
MPZ pushes Z, both mirroring M5. The NMOS output device MN pulls X down. Its gate GN follows GA
through the capacitor CC, so a step on X drives both output devices in opposite directions and
the X current can reach many times the quiescent current (class AB). MNZ shares GN with MN, so
Z receives a copy of the X current (α0 set by the width ratio, 1 here). GA is a low-impedance
node, and the loop's dominant pole is the capacitor on X, in the integrator Cin. The section
"The second cut's X loop" gives the arithmetic.

GN needs a DC level that does not drift. It comes from the bias diode MB through MR and MRP in
series. MR is a long NMOS whose gate sits on the diode MRB, which MS feeds with a fraction of a
microamp. MRP is a long PMOS whose source sits on IBIAS, whose gate is on VSS and whose well is
IBIAS. At rest the chain carries no current and is a few megohms. When GN swings above IBIAS the
current saturates in MR, and when it swings below, in MRP, so a transfer moves GN's level by a
millivolt or so. With a single MR, as in the first cut, the current grew exponentially when GN
dipped, and one 0.2 V transfer pumped GN by 30 mV or more.

MN carries a mirrored copy of IBIAS (5 µA at MB 12 and MN 6 fingers), and the loop sets MP to
the same current because X carries no DC current. MP and M5 have equal finger counts at M5's
share of the tail, so MP's own mirror gives about that current and the pair stays balanced.

.. list-table:: Ports
   :header-rows: 1

   * - Pin
     - Direction
     - Meaning
   * - X
     - in/out
     - low-impedance port, held at the voltage of Y
   * - Y
     - in
     - high-impedance voltage input, held at VCM in the integrator
   * - Z
     - out
     - current output, i_z = α0·i_x with both currents taken into the port
   * - IBIAS
     - in
     - 10 µA reference current into the bias diode MB
   * - VDD, VSS
     - supply
     - 1.2 V and 0 V

``make`` draws the cell at the sizes of the design that ``data/design/integrator.toml`` names
(``doc/sizing.rst``). The sizer starts from the second cut's sizes (``cells.SECOND_CUT``) and
chooses the bias density, the tail (40, 60 or 80 µA), the lengths of the NMOS mirror and of the
output PMOS, and the output and Z devices' finger counts. The built design, the sizer's noise
design, has the sizes below. The figures of the sections "Port figures" to "Before and after"
were measured on the first cut, whose X loop had CM and MZ in place of M5 and a single MR as
its hold.

.. list-table:: Built sizes (``data/design/integrator.toml``), quiescent currents at tt
   :header-rows: 1

   * - Group
     - Devices
     - Finger W / L (µm)
     - Fingers
     - Current
   * - mirror_n (NMOS)
     - MB, MT, MN, MNZ
     - 0.5 / 0.5
     - 16, 128, 10, 10
     - 10, 80, 6.25, 6.25 µA
   * - pair (NMOS)
     - M1, M2
     - 2.0 / 0.5
     - 24, 24
     - 40 µA each
   * - load_p (PMOS)
     - M3, M4
     - 1.0 / 0.5
     - 16, 14
     - 40, 35 µA
   * - mirror_p (PMOS)
     - M5, MP, MPZ
     - 1.0 / 0.3
     - 8, 10, 10
     - 5, 6.25, 6.25 µA
   * - hold (NMOS)
     - MRB
     - 0.3 / 2.0
     - 8
     - a fraction of a microamp
   * - chain (NMOS)
     - MR
     - 0.3 / 2.0
     - 8
     - 0
   * - hold_p (PMOS, well on IBIAS)
     - MRP
     - 0.3 / 2.0
     - 2
     - 0
   * - feed (PMOS)
     - MS
     - 0.3 / 8.0
     - 2
     - a fraction of a microamp

CC is a 12 × 12 µm cap_cmim (about 0.22 pF) with its top plate on GN. Every matched row
carries one dummy finger at each end. M5 has half as many fingers as MB, so it runs at MN's
current density, and MP with as many fingers as MN then balances the pair. The pair runs in
weak inversion, the output and Z devices in moderate inversion (gm/ID 12 to 17).

The second cut's X loop
-----------------------

The first cut holds X with a two-stage amplifier compensated by CM and the triode device MZ from
X to GA. With the design's Cin (2.41 pF through the 131 Ω phase 1 path) on X, that loop crosses
over at 28 to 37 MHz with 25 to 32° of phase margin on the schematic at tt and slow_hot (loop
broken at the gate of M2), so a transfer rings at about 35 MHz. We replace the compensation and
size the loop for noise, margin and settling together. This section is the plan with its
arithmetic, and the figures marked as scratch runs come from hand-edited schematic netlists run
at tt and slow_hot (fast_cold where named) outside the repository, with the transfer read at
19.5 ns against 110 ns and the noise counted by ``benches/ccii_noise.py``.

Why no capacitor on X
~~~~~~~~~~~~~~~~~~~~~

Z copies the whole current of MP and MN, and that includes the current into every capacitor on
X, not only Cin's. The X loop's noise voltage drives a current into each such capacitor C as
well, so its noise reaches Z scaled by about (1 + C/Cin)² in power. A Miller capacitor from X to
GA costs more: when GA must sit at a new level after a transfer, the charge CM·ΔGA flows through
X and is counted at Z as it leaves. On the first cut α_cin is 1.10, and the 2 mV transfer of the
scratch runs reads 1.4 % at tt and 36 % at slow_hot, a tail that follows GA as GN relaxes. So
the second cut puts no compensation capacitor on X, and Cin itself sets the dominant pole (load
compensation).

The loop
~~~~~~~~

The first stage keeps the NMOS pair M1/M2 with a PMOS current mirror M3/M4, but M4 takes only
k = 14/16 of M3's current. The rest of M1's current flows through M5, a PMOS diode on GA. MP and
MPZ mirror M5, so GA is a low-impedance node whose pole gm5/C_GA sits well above the loop's
crossover, and X is the only high-impedance node. GN still follows GA through CC, so MN pulls as
hard as MP pushes.

The loop's transconductance at X is G_m = gm1 · (1 + k)/2 · (gmp + c·gmn)/g_GA, where c is the
share of GA's swing that CC passes to GN (about 0.9 above a few megahertz) and g_GA is gm5 plus
the output conductances of M1 and M4 at GA, together about 1.6 gm5. The first stage's gain
A1 = gm1 (1 + k)/(2 g_GA) is therefore only 5 to 6. The crossover is G_m/C_X with C_X ≈ Cin. For
an error of 0.05 % in 19.5 ns a single pole must sit at ln(2000)/19.5 ns, 62 MHz, and 57 MHz
gives the integrator's 0.1 %, so G_m must reach about 1 mS at 2.5 pF. For 60° of margin the GA
pole g_GA/C_GA must be 1.73 times higher, which with C_GA near 0.11 pF asks
gm1 · gm_out ≥ 1.73 ω_c² C_GA C_X · 2/(1 + k), about 7·10⁻⁸ S², gm_out being gmp + c·gmn.

Noise
~~~~~

With one dominant pole at Cin, one half's X-loop variance counted once is n·kT/Cin with
n = 2γ(1 + gm3/gm1 + …) · G_m/gm1, and G_m/gm1 is the current gain from the pair to X,
(1 + k)/2 · gm_out/g_GA. With MP as large as M5 that gain is fixed by the ratios, so a larger
tail raises G_m with gm1 and leaves n where it is; it reads 3.8 to 3.9 on the schematic. Only a
smaller MP/M5 with a larger gm1 to keep G_m lowers n. For the plan's 60 µV of white noise,
differential at 125 °C and 2.41 pF, n must be below about 0.8, which needs gm1 near 3 mS, some
190 µA per input device at slow_hot's gm/ID of 17. That does not fit in the integrator's supply
row, and a smaller MP/M5 also lowers MP's peak current (below). We spend 40 to 80 µA on the tail,
as the sizer chooses, which leaves 110 to 140 µV differential.

The output and Z devices add, counted over T_Z, σ² = 4kTγ (α0²·gm_out + gm_z) T_Z / (2 α0² Cin²)
per half. For the plan's 80 µV at α0 = 1, T_Z = 19.5 ns and 125 °C, gm_out must stay below about
66 µS, 1.5 µA per device in weak inversion. The GA pole alone then asks g_GA ≥ 1.73 ω_c C_GA,
about 70 µS, which with MP as large as M5 is already the whole of gm_out, and the X-loop line
asks a far larger gm1 besides. So the two noise lines cannot be met with the supply row. The
output devices run at a few microamps in moderate inversion (gm/ID 12 to 17), and at 5 µA they
leave about 150 µV.

The class-AB drive
~~~~~~~~~~~~~~~~~~

A 0.2 V transfer moves 0.48 pC, and MN and MP must carry 60 µA or more for it to slew in under
8 ns. MN gets its drive through CC, since GA can rise close to VDD. MP's peak is M5's peak
(at most the tail current) times MP/M5, so MP and M5 are the same size and the tail sets it. The
output devices are wide at their quiescent current, so a small swing of GA brings a large current
and GN moves less.

The hold of GN
~~~~~~~~~~~~~~

The first stage's DC gain is only A1, 5 to 6, so a shift of GN turns into an X error of about
ΔGN·(gmn/gmp)/A1, and Cin keeps that charge. The first cut's MR conducts exponentially when GN
dips below IBIAS. In the scratch runs a 0.2 V transfer that pulls GA down pumped GN up by 31 to
38 mV and cost 6 to 8 % of the charge. The second cut puts a long PMOS, MRP, in series with MR.
MRP's source and well sit on the IBIAS node and its gate on VSS, so it conducts at the bias
diode's VGS. Current into GN then saturates in MRP and current out of GN in MR, and one transfer
moves GN by about a millivolt, while the small-signal hold is a few megohms as before. A single
0.2 V transfer then keeps a charge gain of 0.990.

That bounds each transfer but does not stop the pumping. Under one-sided traffic the millivolts
add up over tens of cycles, faster than the hold returns them (about 1 µs), and the charge gain
falls cycle by cycle, in the second review's clocked runs to 0.968 at tt and 0.936 at slow_hot
after 60 cycles of +0.2 V. ``ccii_hold`` now prints that fall (``charge_drop_pct``). The cure is
a GN level set again in every φ2 while X is idle, which is the Z-port cut's hold. Because MRP
passes only nanoamps, the cell also takes microseconds to reach its operating point after
power-up, which ``ccii_startup`` reads. MR has 8 fingers, four times the first cut's, to pull
GN down from its power-up level faster.

Where the loop stops
~~~~~~~~~~~~~~~~~~~~

With X open, C_X falls to its own 0.1 pF, most of it M2's gate, and the crossover rises past
the GA pole, so the loop has no margin there (−9 to −13° on the schematic). To hold 60° at 0 pF the GA pole would have to sit above G_m/C_par,
which asks gm5/C_GA near 1 GHz and gm1 · gm_out several times the product above. We take that
row as out of reach for a load-compensated loop. A grounded capacitor on X does not change the
charge gain, but about a picofarad is needed for 40 to 50° and it costs its (1 + C/Cin)² in
noise. In the integrator X is never open during a phase: φ1 loads it with Cin through the
switches, and in φ2 the reset switch holds it, where the loop gain G_m·R_switch is 0.3 to 0.65
and no crossover exists. X floats in the 0.5 ns gaps, and the integrator must also hold X
through its reset switch before the clock starts.

Attempts
~~~~~~~~

.. list-table:: Scratch runs of each attempt, schematic, tt / slow_hot, design's Cin
   :header-rows: 1

   * - Attempt
     - Transfer error, 0.2 V / 2 mV
     - Noise counted once, µV
     - Finding
   * - 1. first cut's loop with the pair tripled (tail 60 µA, 24 fingers), CM 25 µm, MZ 2 µm long
     - 8.5, 7.1 % / 14.0, 12.2 %
     - 258, 294
     - 71° at Cin, but charge gain 1.066 from CM's charge and α_cin 1.47
   * - 2. first cut's currents, pair 16 fingers, CM 18 µm, MZ 2 µm long, weaker hold
     - 8.0, 14.7 % / 18.6, 24.0 %
     - 276, 312
     - MZ's zero leaves a doublet near 19 MHz that sets the tail
   * - 3. load compensation with 20 kΩ from GA to D2 (ideal), no CM
     - 2.0, 1.8 % / 1.0, 1.8 %
     - 212, 230
     - settles, but GN's leak through MR moves X by 34 µV after a 2 mV transfer
   * - 4. load compensation with M5, first cut's hold
     - 1.4, 2.2 % / 0.01, 0.33 %
     - 204, 220
     - charge gain 0.90 to 0.92 from GN pumping
   * - 5. the second cut (M5, bounded hold, 80 µA tail, 6-finger outputs), at 2.41 pF
     - 0.05, 0.35 % / 0.004, 0.04 %
     - 205, 221
     - no margin at 0 pF, as above; GN still pumps under one-sided traffic

The built cell
~~~~~~~~~~~~~~

The sizer then chose the tail, the bias density and the output devices against the integrator's
rows, and ``make`` draws its noise design (MB 16, tail 80 µA, MN, MP and their copies at
6.25 µA, L 0.5/0.3 µm), with Cin of 1.78 pF through 131 Ω at tt. ``signoff run`` reads on the
extracted cell, worst of tt, slow_hot and fast_cold:

.. list-table:: The second cut's targets, extracted, at the design's Cin
   :header-rows: 1

   * - Figure
     - First cut (2.41 pF)
     - Second cut (1.78 pF)
     - Target
   * - CCII noise counted once, X loop with output and Z devices
     - 349 to 362 µV
     - 305 to 340 µV
     - 110 µV
   * - X loop's part, white and flicker
     - 291 to 302 µV
     - 148 to 190 µV
     - 75 µV
   * - output and Z devices' part
     - 176 to 202 µV
     - 267 to 282 µV
     - 80 µV
   * - X overshoot, X open / 1 pF / design's Cin
     - 5.8 to 37 / 45 to 75 / 43 to 66 %
     - oscillates / 30 to 39 / 9.8 to 16.2 %
     - 10 %
   * - transfer error at 19.5 ns, worse of 0.2 V and 2 mV
     - 12.0 to 45.9 %
     - 0.020 to 0.144 %
     - 0.05 %
   * - supply of one CCII at rest
     - 41.8 to 42.5 µA
     - 103.8 to 105.7 µA
     - 100 µA
   * - charge lost over 60 cycles of −0.2 V (``ccii_hold``, 1 pF)
     - 30 to 45 % (schematic)
     - 13.9 to 19.9 %
     - 0.1 %

The output part grew because the design's Cin is smaller and its output devices carry more
current. Every noise row, the X-open overshoot, the 0.05 % settling target at slow_hot and the
supply share stay open in ``signoff/pending``, each with the arithmetic above that puts it out
of reach for this loop inside the supply row. ``ccii_noise`` groups the devices of the extracted
netlist by the nets they connect and splits the windowed Z noise as follows.

.. list-table:: Share of the windowed Z noise power by group, extracted (``ccii_noise``)
   :header-rows: 1

   * - Group
     - tt
     - slow_hot
     - fast_cold
   * - pair M1, M2
     - 15.4 %
     - 17.2 %
     - 14.1 %
   * - mirror M3, M4 and the GA diode M5
     - 17.1 %
     - 20.3 %
     - 14.8 %
   * - output devices MN, MP
     - 30.7 %
     - 27.8 %
     - 32.8 %
   * - Z devices MNZ, MPZ
     - 31.3 %
     - 28.8 %
     - 33.1 %
   * - phase 1 switches
     - 1.2 %
     - 1.2 %
     - 1.0 %
   * - rest (tail, bias, hold, dummies)
     - 4.4 %
     - 4.7 %
     - 4.2 %

The models beside the extracted benches, at the design's Cin:

.. list-table:: Table model (``kelcap.ccii``, ``kelcap.sizing``) against the extracted cell, tt / slow_hot / fast_cold
   :header-rows: 1

   * - Figure
     - Model
     - Extracted
     - Tolerance or listing
   * - X loop white, counted once (µV)
     - 155 / 178 / 139
     - 162 / 185 / 145
     - 15 % (``tests/test_sizing_noise.py``, against the schematic)
   * - output and Z devices (µV)
     - 274 / 281 / 267
     - 275 / 282 / 267
     - 15 %, as above
   * - β bandwidth (MHz)
     - 687 / 561 / 795
     - 485 / 392 / 571
     - 10 % against the schematic (669 / 550 / 776, ``make ports``); extraction adds 30 %
       more capacitance than the tables see, which stays listed under ``open:ccii:f_beta``
   * - X loop crossover / margin with Cin
     - 98 / 73 / 123 MHz, 64 / 68 / 59°
     - overshoot 12.7 / 9.8 / 16.2 %
     - 10 % and 5° against a schematic loop-gain run (``tests/test_ccii_loop.py``); the bench
       can only read the loop's overshoot


Why this topology
-----------------

``make headroom`` simulates every transistor stack of each candidate at the three corners and
the five crossings, with the quiescent currents forced and the finger widths as drawn, and
writes ``doc/headroom.csv`` and ``doc/headroom.rst``. Each saturated device is given its VDSAT
plus 50 mV. The X port must cover 0.44 V to 0.76 V (the excursion of about 0.16 V at the start
of φ1, either way), and Z and the buffer output 0.4 V to 0.8 V.

.. list-table:: Worst headroom slack over the eight corners and crossings (mV, negative fails)
   :header-rows: 1

   * - Candidate
     - Worst stack
     - Slack
   * - CCII, translinear class AB (thesis)
     - output stack at X
     - −384 (tt, 1.08 V)
   * - CCII, amplifier-held X, Y cross-coupled to the other X
     - input pair
     - −120 (ss, −40 °C)
   * - CCII, amplifier-held X, Y held at VCM
     - input pair
     - +19 (ss, −40 °C)

The translinear CCII stacks a current source, an NMOS VGS, a PMOS VSG and another current
source around Y, and the same two gate drops around X. Both stacks miss by 0.21 to 0.38 V at
every corner and crossing. The amplifier-held CCII has only two saturation voltages around X
and Z, with 70 to 250 mV to spare, and its one tight stack is the input pair. A 0.2 V transfer
from 1 pF takes X to 0.42 V and 0.79 V, past the table's range, which does no harm because the
device that conducts then has the larger VDS. That pair cannot follow a Y that is
cross-coupled to the other half's X, which moves by 0.16 V, so Y is held at VCM. The figures of
the table are those of the generated files at the commit that holds this text.

Port figures
------------

``benches/ccii_ports.sp`` measures the macromodel parameters of the thesis (section 3.3.2.1)
in one ac run on three copies of the cell: β0 with an ac source on Y and X open, α0 and RX with
an ac current into X, RZ and CZ with an ac current into Z, which is held at VCM through a choke.
Low-frequency values are read at 1 MHz, above the corner of the GN hold network. The X impedance
rises with frequency up to the crossover of the X loop (extracted, it peaks at 4.8 to 10.8 kΩ
between 280 and 360 MHz) and never falls to RX/√2 within the sweep, so the thesis's −3 dB rule gives no CX. We
read CX as the susceptance of X at 2 GHz instead, past the crossover. CY is the susceptance of Y
at 1 MHz, and the bandwidths of β and α are their first falls to 1/√2 of the 1 MHz value. Those
three have stretch rows against the thesis's values too (``ccii_cy``, ``ccii_f_beta``,
``ccii_f_alpha``). After extraction CY is 27.8 to 28.0 fF, the β bandwidth 306 to 315 MHz and
the α bandwidth 481 to 711 MHz (``signoff run signoff/integrator.toml``), against 25 fF,
1.91 GHz and 0.86 GHz.

The extracted figures come from ``signoff run signoff/integrator.toml`` (Magic RC extraction),
the schematic ones from ``signoff sim signoff/integrator.toml ccii_ports --schematic`` at each
corner. Stretch rows in ``signoff/integrator.toml`` print them against the thesis's values and
gate nothing.

.. list-table:: CCII port figures beside the CCII thesis, Table 4.10
   :header-rows: 1

   * - Figure
     - Thesis (1 V, 90 nm)
     - tt schematic
     - tt extracted
     - slow_hot extracted
     - fast_cold extracted
   * - β0
     - 0.93
     - 0.9994
     - 0.9993
     - 0.9993
     - 0.9993
   * - α0
     - 0.96
     - 0.9988
     - 0.9982
     - 0.9977
     - 0.9984
   * - RX (Ω)
     - 504.2
     - 141
     - 147
     - 214
     - 117
   * - CX (fF)
     - 99.27
     - 34.7
     - 86.0
     - 86.5
     - 86.4
   * - RZ (kΩ)
     - 360
     - 74.6
     - 74.5
     - 85.5
     - 66.7
   * - CZ (fF)
     - 26
     - 8.5
     - 49.3
     - 50.0
     - 48.7
   * - Power (µW)
     - 125
     - 88.0
     - 88.0
     - 87.2
     - 89.8

The power includes the 10 µA bias current. β0 and α0 are close to 1 because X is held by a loop
rather than by source followers. RX is a third of the thesis's at 70 % of its power. RZ is a
fifth of the thesis's, because the Z outputs have no cascodes: at 1.2 V the cascodes would take
the Z headroom that the table leaves (150 to 210 mV at the three corners, 30 mV at ff,
125 °C and 1.08 V). RZ sets the leak of the integrator, so the
gain row will show whether the sizer must lengthen the Z devices or add cascodes. The extraction
adds about 260 fF of wiring in all, 30 fF of it on Z and about 50 fF each on X, GA and D2.

Port equations
--------------

``kelcap.ccii`` computes the same figures from the device tables, so the sizer can ask for them
without a simulation. It first solves the operating point of the cell from the tables: MB carries
IBIAS plus the feed of the hold branch, MN and MP carry the same current because X carries none,
and the pair, its mirror and the tail must agree on the currents at IBIAS, X, D2, TAIL and VR.
Each device then enters a nodal admittance matrix with its gm, gmb and gds and its capacitances
CGD, CGB, CGG and CDD, together with CC and CM. The matrix is solved for the three copies of the
port bench, at the frequencies the bench reads (``python3 -m kelcap ports`` prints both). The
body effect enters through the pair, whose source sits on TAIL, and through MZ, MR and MRB.

.. list-table:: Port figures from the tables and from the schematic port bench
   (``python3 -m kelcap ports``)
   :header-rows: 1

   * - Figure
     - tt tables
     - tt bench
     - slow_hot tables
     - slow_hot bench
     - fast_cold tables
     - fast_cold bench
   * - β0
     - 0.99940
     - 0.99939
     - 0.99940
     - 0.99938
     - 0.99936
     - 0.99936
   * - α0
     - 0.99876
     - 0.99876
     - 0.99821
     - 0.99822
     - 0.99898
     - 0.99897
   * - RX (Ω)
     - 141.0
     - 141.2
     - 203.8
     - 203.7
     - 114.1
     - 114.5
   * - CX (fF)
     - 30.3
     - 34.7
     - 31.3
     - 35.9
     - 30.2
     - 34.5
   * - RZ (kΩ)
     - 74.6
     - 74.6
     - 85.6
     - 85.6
     - 66.7
     - 66.8
   * - CZ (fF)
     - 8.60
     - 8.49
     - 8.28
     - 8.11
     - 8.84
     - 8.76
   * - CY (fF)
     - 17.80
     - 17.81
     - 17.77
     - 17.77
     - 18.04
     - 18.06
   * - β −3 dB (MHz)
     - 191
     - 193
     - 608
     - 741
     - 255
     - 268
   * - α −3 dB (MHz)
     - 1222
     - 1202
     - 994
     - 967
     - 1397
     - 1392

At the three corners RX, RZ, CY and CZ agree within 2.2 %, and 1 − α0 and 1 − β0 within
0.4 % and 3.4 %. CX reads 12 to 13 % low, because the model holds reciprocal capacitances only
and leaves out the dummy fingers on X. A probe with PSP's full charge matrix of every device in
the same nodal model raised CX to 31.7 fF at tt. The bandwidth of β reads up to 18 % low at
slow_hot, where the X loop's peaking shapes the response. At the five crossings the same command
gives CX 12 to 14 % low, the β bandwidth 2 to 18 % low, CZ and the α bandwidth up to 4.6 % high
and the rest within 3 %. ``tests/test_ccii_ports.py`` holds the tt column against the bench with
the tolerances it states.

The CCII's Y to X path is also the unity buffer of the plan, so ``ccii.buffer_gain`` gives κ0 at
DC and Cbuf as the Y input capacitance. At DC the hold network keeps GN still and only MP answers,
so κ0 (0.99865 at tt) lies below the 1 MHz β0. The port figures are also the macromodel of the
CCII thesis (section 3.3.2.1): ``Ports.matrix`` gives eq. 3.32 with ωβ = 1/(RX·CX) (eq. 3.34)
and the measured bandwidth of α, and ``ccii.class_a_matrix`` gives
the class-A matrix of eq. 3.9 for comparison with the thesis's analysis.

Charge transfer
---------------

``benches/ccii_transfer.sp`` dumps the charge of a 1 pF capacitor, charged 0.2 V above VCM,
into X through 400 Ω, and integrates the current of Z, which is held at VCM. The error is read
19.5 ns after the step against the charge at 60 ns. This is the cell alone, not the settling row
of the integrator, but it shows how far the X loop is from the 0.1 % that the integrator needs.

.. list-table:: Charge transfer of 200 fC
   :header-rows: 1

   * - Corner
     - Error at 19.5 ns, schematic
     - Error at 19.5 ns, extracted
     - Charge gain, extracted
     - X excursion, extracted
   * - tt
     - 0.25 %
     - 2.76 %
     - 0.990
     - 167 mV
   * - slow_hot
     - 0.20 %
     - 1.91 %
     - 0.990
     - 172 mV
   * - fast_cold
     - 0.07 %
     - 0.30 %
     - 0.991
     - 161 mV

The schematic settles to a few tenths of a percent, but the wiring on GA, D2 and X takes phase
margin from the X loop, and the extracted cell still rings at 19.5 ns. The charge gain at a
0.2 V transfer is 0.990 to 0.991, against a small-signal α0 of 0.998. The difference comes from
MP and MPZ (and MN and MNZ) seeing different drain voltages while X swings and Z does not, so the
copy error grows with the charge moved. This is the signal-dependent coefficient error that the
swing bench must measure at ±0.4 V transfers (second plan review, case 3).

Noise per sample
----------------

``benches/ccii_noise.sp`` loads X with the integrator's input path at the design's sizes: Cin
(2.41 pF) through the DAC and X switches, a resistor of 131 Ω at tt, 154 Ω at slow_hot and
94 Ω at fast_cold (``benches/design.sp``, generated from the design file). Y and Z are held at
VCM. The deck writes four noise spectra from 1 kHz to 5 GHz, and its post script
(``benches/ccii_noise.py``) counts them with ``kelcap.persample``, the same code the sizer
uses (``doc/sizing.rst``, "Noise per sample").

.. list-table:: Bench figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``sample_uv``
     - the Z current over the window, referred through α0·Cin, both halves (the stretch row)
   * - ``once_uv``
     - the same noise with the X path counted once, at the window's end
   * - ``switch_uv``
     - the φ1 path's share, the resistor's noise across Cin
   * - ``x_white_uv``, ``flicker_uv``
     - the X loop's white part, and its 1/f part over a record of 200 cycles
   * - ``output_uv``
     - what the output and Z devices put into Z without charging Cin, windowed
   * - ``white_nv``, ``flicker_1hz_uv``
     - the cell's noise referred to Y, fitted as white plus 1/f between 1 kHz and 10 MHz
       (nV/√Hz, and µV/√Hz at 1 Hz)

On the noise design the parts read as follows (differential, µV; ``signoff sim
signoff/integrator.toml ccii_noise --schematic`` and ``signoff run``, extracted). The budget is
the plan's split of the noise row, in which kT/Cin (51.6 to 67.5 µV here, from the sizer) takes the rest of
the 130 µV design target.

.. list-table:: Noise per sample of the noise design, schematic / extracted
   :header-rows: 1

   * - Part
     - tt
     - slow_hot
     - fast_cold
     - Budget
   * - φ1 path
     - 24.7 / 25.4
     - 24.2 / 24.6
     - 24.1 / 25.1
     - 30
   * - X loop, white
     - 269 / 284
     - 276 / 288
     - 277 / 296
     - 60
   * - X loop, flicker over 200 cycles
     - 62.8 / 65.2
     - 77.2 / 79.5
     - 53.6 / 56.5
     - 40
   * - output and Z devices
     - 186 / 191
     - 199 / 202
     - 174 / 176
     - 80
   * - all, counted once
     - 334 / 349
     - 349 / 362
     - 332 / 350
     - about 111, after kT/Cin
   * - all, windowed
     - 458 / 506
     - 521 / 555
     - 367 / 401
     - 

Only the φ1 path is inside its line. The X loop's white part is four to five times its line and
the output devices more than twice theirs, so the second cut must change the X loop and the
output stage, not the counting. Referred to Y the cell has 13.9 nV/√Hz white at tt and
18.6 nV/√Hz at slow_hot, and a 1/f coefficient of 1.7e-10 and 2.9e-10 V² (13.0 and
17.0 µV/√Hz at 1 Hz), so the flicker equals the white floor near 0.9 MHz. With the X path
counted once the whole noise is 1.9 and 2.2 times smaller in power at tt and slow_hot than
windowed (1.2 at fast_cold),
and α_cin, the Z current over Cin's current, is 1.09 to 1.11 against an α0 of 1.00, because X's
own capacitance moves with Cin's plate.

Layout
------

The cell is drawn by the compact placer (``kelcap/layout/place.py``) as an analog designer
would draw it by hand. The PMOS well sits above the substrate rows, and each is a ladder of tap
bars inside one ring, so every row has a body tie within a few microns and no wide well needs
inner ties for LU.a. Between the bars, the tiers hold compartments side by side. A tier holds one
or two decks, and the two rows of a deck turn their strips towards the bars. Source strips on
the bulk net then end in a bar and need no track, and when both rows have the same gates at the
same places they share the gate tracks between them. Metal2 tracks run over the rows, one Metal3
trunk a net crosses them, and CC and CM sit on top with Metal4 straps to the GA, GN and XM
trunks.

The floorplan is written in ``cells.ccii`` and the placer chooses the number of rows of every
tier for the least outline. The input pair and the two copy pairs have compartments, and so
rings, of their own. Their two rows are the same row turned by 180 degrees, so every device has
its centroid at the compartment's centre in both directions.

.. list-table:: Floorplan of the CCII, top to bottom
   :header-rows: 1

   * - Tier
     - Compartments
     - Rows
   * - PMOS 1
     - MS
     - 1
   * - PMOS 2
     - MP with MPZ (centroid), M3 with M4
     - 2
   * - substrate 1
     - M1 with M2 (centroid), MN with MNZ (centroid)
     - 2
   * - substrate 2
     - MB with MT
     - 2
   * - substrate 3
     - MRB with MR, MZ
     - 2

Dummy fingers end the rows of matched groups only, so MS and MZ have none. A dummy's gate and
outer side sit on the source net, which keeps it off without a wire to the other rail. MNZ and
MPZ have three fingers a row, so each of their rows ends on a single MNZ or MPZ finger whose
drain is the row's last strip. The dummy beyond it is an off device on Z, four in all, which add
1.3 fF to CZ on the schematic (6.8 against 5.5 fF from the tables at tt). The port equations do
not hold them yet (``open:test:ccii_cz_dummies``).

Over or beside
~~~~~~~~~~~~~~

CC and CM could stand in a column beside the rows or on top of them. We drew both and signed
both off at the noise design's sizes (``signoff run``, all three corners, worst corner given).

.. list-table:: CC and CM beside the rows and over them, extracted
   :header-rows: 1

   * - Figure
     - Beside
     - Over
   * - ``ccii.area_um2``
     - 1182.5
     - 648.3
   * - wiring (fF)
     - 110.8
     - 115.0
   * - CX (fF)
     - 55.7
     - 57.4
   * - β bandwidth (MHz)
     - 256
     - 260
   * - transfer error (%)
     - 8.41
     - 8.34
   * - X overshoot (%)
     - 69.5
     - 69.4
   * - GN shift (mV)
     - 51.5
     - 49.8
   * - Z noise (µV)
     - 606
     - 607

The caps over the rows add 4 fF of wiring, mostly from the GA plates to the trunks below, and
move no figure by more than 3 %, while they save 45 % of the outline. So they sit over the
rows. (The comparison was run before the gate lines were lengthened for M1.d, which grew the
outline of the drawn cell from 648.3 to 650.7 µm².)

Before and after
~~~~~~~~~~~~~~~~

The first drawing stood every row in its own ring in one column, with the tracks beside the
rows, the trunks in a channel and the caps in a column of their own. Both were signed off at the
noise design's sizes, and ``make wiring`` reads each net's wiring capacitance from the extracted
netlist (``kelcap/wiring.py``, whose total matches ``ccii.wiring_fF``).

.. list-table:: Wiring capacitance, to VSS and to other nets together, extracted
   :header-rows: 1

   * - Net
     - One column (fF)
     - Compact (fF)
   * - X
     - 63.7
     - 19.1
   * - GA
     - 68.4
     - 29.0
   * - GN
     - 32.8
     - 12.9
   * - Z
     - 24.0
     - 11.1
   * - D2
     - 60.4
     - 19.8
   * - all nets
     - 316.1
     - 115.0

.. list-table:: Extracted CCII rows, worst of tt, slow_hot and fast_cold
   :header-rows: 1

   * - Row
     - One column
     - Compact
   * - ``ccii.area_um2``
     - 4148.6
     - 650.7
   * - RX (Ω)
     - 434
     - 420
   * - CX (fF)
     - 101.8
     - 57.4
   * - RZ (kΩ)
     - 220
     - 220
   * - CZ (fF)
     - 32.4
     - 18.6
   * - CY (fF)
     - 29.7
     - 21.4
   * - β bandwidth (MHz)
     - 159
     - 260
   * - α bandwidth (MHz)
     - 244
     - 424
   * - transfer error (%)
     - 24.4
     - 8.34
   * - copy spread (%)
     - 45.7
     - 21.2
   * - copy change with Z (%)
     - 8.73
     - 6.48
   * - GN shift (mV)
     - 33.5
     - 49.8
   * - supply rise (%)
     - 23.8
     - 22.6
   * - X overshoot (%)
     - 88.4
     - 69.4
   * - Z noise per sample (µV)
     - 678
     - 607

Every row but one is better by its worst corner. Two corners move the wrong way inside better
worst figures: the copy spread at slow_hot (18.8 to 21.2 %) and the supply rise at slow_hot (14.9
to 19.9 %).

The GN shift grows at every corner (26 to 33 mV before, 43 to 50 mV now), because GN has less
capacitance for CC to work into. GN swings 7 to 9 % more each transfer, MR's peak VGS rises by
about 25 mV, and MR pumps GN harder. Ngspice runs of ``ccii_hold`` on the extracted netlists at
slow_hot show it: with GN's old couplings added back, the compact cell reads 33.9 mV, and with
every net's old couplings 33.0 mV, against 33.5 mV for the old drawing. About 5 fF of the old
GN capacitance was coupling to VR, which let MR's gate follow GN down, and that alone is worth
10 mV. Tying the dummy gates to VSS again changes nothing (49.8 mV). The supply rise follows the
GN shift. We leave the parasitics as they are, because the cure is a symmetric hold for GN in
the CCII's second cut, and ``open:ccii:gn_shift`` stays listed.

Open points
-----------

The first cut was reviewed against the plan and the specification (``doc/design_review.rst``,
"Review of the first CCII"). It settles the path from description to signed-off layout, but
the cell is not yet fit for the integrator. Each fault now has a bench that ``signoff run``
runs on the extracted cell at the three corners, with a stretch row that prints the miss, and a
row in ``signoff/pending``.

.. list-table:: Faults of the first cut, extracted, worst of tt, slow_hot and fast_cold
   :header-rows: 1

   * - Fault
     - Bench
     - Figure
     - Target
   * - charge gain depends on Z (no cascodes on MPZ and MNZ)
     - ``ccii_copy``
     - 6.2 % spread
     - 1 %
   * - RZ too low for the gain row
     - ``ccii_ports``
     - 66.7 kΩ
     - 1.95 MΩ
   * - GN pumped by one-sided traffic (60 cycles)
     - ``ccii_hold``
     - 26.4 mV
     - 1 mV
   * - X loop overshoot, X open or with 1 pF or 2 pF
     - ``ccii_loop``
     - 61 %
     - 10 %
   * - Z-port noise per sample, differential
     - ``ccii_noise``
     - 1.16 mV
     - 150 µV (whole row)
   * - charge transfer error at 19.5 ns
     - ``ccii_transfer``
     - 2.76 %
     - 0.1 %

The second cut answered the compensation (section "The second cut's X loop"): the transfer
error is 0.020 to 0.144 % where it was 12 to 46 %, and the overshoot with the design's Cin is
9.8 to 16.2 %. Still open are Z outputs whose drain voltage is held apart from X (cascodes or
longer devices), a GN level set in every φ2 so that one-sided traffic does not pump it, and the
noise, which this loop cannot bring to the plan's lines inside the supply row. The crossings
have not been run on these benches (``unbuilt:run:crossings``).
