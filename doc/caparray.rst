The capacitor array
===================

Every capacitor of both halves of the integrator sits in one array of equal cap_cmim units,
drawn by the tiler in ``kelcap/layout/tiler.py``. The unit side and the unit counts come from the
design that ``data/design/integrator.toml`` names, so ``make`` redraws the array whenever the
sizer moves them. Each capacitor is common centroid: turned by 180 degrees about the array
centre, its units land on its own units. A ring of dummy units with both plates on VSS closes
the array.

.. list-table:: Capacitors of the built design (unit side 8.3 µm, 104.7 fF at typ)
   :header-rows: 1

   * - Capacitor
     - Top plate
     - Bottom plate
     - Units
   * - CinP, CinN
     - XP, XN
     - SP, SN
     - 17 each
   * - CintP, CintN
     - INTP, INTN
     - VCM
     - 67 and a part of 0.6448 each

The top plate goes to the sensitive node, X for Cin and INT for Cint, because the bottom plate
carries the larger parasitic capacitance. SP and SN are the plates that the sampling and DAC
switches drive. Ccomp joins the array once memory compensation is in, as a third band.

.. list-table:: Ports
   :header-rows: 1

   * - Pin
     - Layer
     - Meaning
   * - XP, XN
     - TopMetal2
     - Cin top plates, to the CCII's X through the φ1 switch
   * - SP, SN
     - Metal3
     - Cin bottom plates, to the input and DAC switches
   * - INTP, INTN
     - TopMetal2
     - Cint top plates, the nodes Z charges and the buffer reads
   * - VCM
     - Metal3
     - Cint bottom plates
   * - VSS
     - Metal3
     - dummy units

Slots
-----

The tiler groups the capacitors in bands, one band for the two halves of one capacitor. A band
takes whole rows, the first band (Cin) the middle rows and the next band (Cint) the rows above
and below it, in equal numbers. The columns are chosen for the least outline. For the built
design that gives 10 rows of 17 units, two of Cin and eight of Cint, inside a ring of 58
dummies, 228 units in all.

Inside a band, each slot and its image under the turn form a pair, and every pair holds two
units of one capacitor. The pairs alternate between the two halves like a chessboard, so CinP
and CinN, and CintP and CintN, are spread evenly over their rows. An odd unit count leaves one
unit without a partner, and a fractional part is a unit of its own. These parts take the pairs
nearest the array centre, the P half's part in the upper slot and the N half's in the slot it
turns onto. The tiler writes each of them as a text on the TEXT layer (63/0) at its slot, for
example ``CintP fraction``. The map below shows the built design's slots from the top row
down (``P``, ``N`` for Cin, ``p``, ``n`` for Cint, ``O`` odd units, ``F`` fractional parts).

::

    pnpnpnpnpnpnpnpnp
    npnpnpnpnpnpnpnpn
    pnpnpnpnpnpnpnpnp
    npnpnpnpOFnpnpnpn
    PNPNPNPNONPNPNPNP
    PNPNPNPNONPNPNPNP
    npnpnpnFOpnpnpnpn
    pnpnpnpnpnpnpnpnp
    npnpnpnpnpnpnpnpn
    pnpnpnpnpnpnpnpnp

Keeping Cin in the middle rows is what the wiring allows, since each row carries the top plates
of two nets only (below). A linear gradient still cancels in every capacitor, and so in the
ratio Cin/Cint that sets the coefficient. A bowl-shaped gradient does not cancel fully, because
Cin sees the middle of the array and Cint the rest.

The fractional part is a MIM of the unit's height and the width that gives the fraction of the
unit's capacitance at typ (5.335 µm for 0.6448 of an 8.3 µm unit). A fraction narrower than the
1.14 µm MIM is refused.

Wiring
------

The plates are wired over and under the units, so the pitch is the tightest the MIM and metal
rules allow (``kelcap/layout/array.py``), 9.74 µm at 8.3 µm units. No channel runs between
columns.

* Each unit's top plate has one TopVia1 under a 1.9 µm TopMetal1 pad, and a TopVia2 up to a
  TopMetal2 track over its row. A row has two tracks, one for each half's top plate, so a row
  holds one band. The P tracks run to the left onto TopMetal2 spines over the left ring column,
  the N tracks to the right. The innermost band's spine sits nearest the units, so the spines
  nest and never cross. Two tracks of 2 µm at 2 µm spaces need a pitch of at least 8 µm, so the
  tiler refuses units under 6.56 µm.
* The halves swap tracks from one row to the next, so across the gap between two rows each track
  faces a track of its own net, and the two tracks of one row sit 3.74 µm apart. The swapping
  skips one step at the middle of the array, so that the X track of one half faces INT of its
  half at one edge of the Cin band and the other half does the same at the other edge.
* Each unit's Metal5 plate reaches a Metal4 track under its row through two Via4 under the MIM.
  Metal3 spines under the array join the tracks of each net.
* A dummy's MIM is drawn 0.84 µm short on its outer side. A second TopVia1 there, 0.6 µm from the
  MIM, ties its top plate to its own Metal5 plate, so the ring needs no TopMetal2.

Via4 under the MIM passes the kit's KLayout deck, and Magic extracts the units with their
plates as drawn, so LVS matches. Magic's own DRC rule MIM.i would keep Via4 0.81 µm from the
MIM, which signoff does not run on this kit.

Layout check
------------

``python3 -m kelcap.layout.check CELL`` reads a drawn GDS and fails its cell where a structure the
plan asks for is missing. For an array it extracts the connectivity from Metal1 to TopMetal2
with ``klayout.db``, taking TopVia1 on a MIM as a contact to the top plate and elsewhere as one
to Metal5. It then sorts the units into slots by their Metal5 plates and groups them by the pair
of nets they join. The array fails unless:

* every slot of the grid holds one unit, on one pitch in both directions;
* every slot of the outer ring holds a dummy with both plates on VSS;
* every capacitor has the design's whole units, and its fractional part holds the design's
  fraction within 0.5 % of a unit;
* every capacitor's whole units, less its odd one, map onto themselves under the turn;
* the odd and fractional parts sit in the slots the tiler assigns, as written on the TEXT layer,
  no farther from the centre than any of their capacitor's paired units, and the two halves'
  parts turn onto each other.

For a MOS cell the same command runs ``kelcap.layout.rings``: every gate lies in a closed hole
of the tap Activ on its bulk net, and each centroid compartment (the input pair and the copy
pairs) has a hole of its own holding exactly its gates. With ``--netlist`` it also counts the
cap_cmim between each pair of nets, and the MOS fingers, of an extracted netlist against what it
found in the GDS, so our extraction is held against Magic's. ``signoff run`` runs it once a cell
(benches ``layout_ccii`` and ``layout_caparray``), and the rows ``layout_check_ccii`` and
``layout_check_caparray`` must read zero errors.

Two planted faults guard the tiler. ``tiler_swap`` swaps one unit of CinP with one of CinN; LVS
sees the same nets and counts, and the check fails both capacitors' turn. ``dummy_ring_omitted``
draws no ring; the dummies are shorted devices that LVS drops, and the check finds active units
in the outer slots.

Sign-off
--------

The array passes DRC, LVS and RC extraction in ``signoff run``. Its outline, 21,557.4 µm²
(``caparray.area_um2``), equals the sizer's array model for its 170 slots. The design file's
array model counts the CMFB's four units as well, 174 slots, and gives 22,126.6 µm², 2.6 %
above the drawn array.

.. list-table:: Wiring capacitance of the array's nets (``python3 -m kelcap.wiring`` on the netlist that ``signoff run --only drc,lvs,pex`` extracted)
   :header-rows: 1

   * - Net
     - Total, fF
     - Largest partners, fF
   * - XP, XN
     - 47.5, 47.0
     - the other X 21.2, INT of its half 9.9 and 10.0, S of its half 8.1
   * - INTP, INTN
     - 136.9, 137.1
     - the other INT 54.5, VCM 40.1
   * - SP, SN
     - 208.9, 204.4
     - the other S 110.2, VCM 34.5 and 33.5
   * - VCM
     - 631.9
     - substrate 135.3

The two halves see the same wiring within 1 %. INT carries 137 fF against Cint's 7.08 pF, 1.9 %,
and 54.5 fF of it couples to the other half's INT; both move the integrator's coefficient and
are left to the predistortion of memory compensation. X carries 47 fF beside Cin's 1.78 pF.

DRC, LVS and extraction of the array cost little: ``signoff run --only drc,lvs,pex`` took 11.2 s
with the CCII and the array against 11.0 s with the CCII alone (medians of three whole-process
runs each, pinned to two cores). Of the design file's other design, the area design, the tiler's
bands need 1.6 % more outline than the model's least grid (13,184.7 against 12,981.0 µm²).
