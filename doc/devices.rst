Device tables
=============

We size the CCII and the integrator's switches from tables of the kit's own sg13_lv_nmos and
sg13_lv_pmos rather than from square-law equations. ``kelcap.gmid`` sweeps both devices in ngspice
at the finger width of every drawn device group and at the three corners and five crossings, and
``kelcap.switches`` does the same for the transmission gates. The sizer will read these tables,
so it is worth knowing what they hold and where they stop.

Sweeps and storage
------------------

One ngspice run covers one device, finger width and corner. Every table length is instantiated twice,
once with two and once with four fingers, and a DC sweep steps VGS and VDS from 0 to 1.2 V in
50 mV at each VSB. The table keeps half the difference of the two devices, which is the value of
one finger. Fingers come in pairs around a drain, so a device of any even finger count is that
value times the count. The overlap capacitances also have a fringe part at the row ends that does
not grow with the fingers. It is stored apart as CGG_END, CGD_END and CDD_END and added once when
a look-up is scaled to a finger count. Every other quantity must scale with the fingers to within
0.1 % of its largest value at that length, or the sweep fails.

.. list-table:: Table grid
   :header-rows: 1

   * - Axis
     - Values
   * - L
     - 0.13, 0.2, 0.3, 0.5, 0.7, 1, 2, 4 and 8 µm
   * - VGS
     - 0 to 1.2 V in 50 mV
   * - VDS
     - 0 to 0.3 V in 50 mV, 0.4 to 0.6 V in 0.1 V, 0.8 to 1.2 V in 0.2 V
   * - VSB
     - 0, 0.2, 0.4 and 0.6 V

.. list-table:: Stored quantities, per finger unless noted
   :header-rows: 1

   * - Name
     - Meaning
   * - ID, GM, GDS, GMB
     - drain current and small-signal conductances
   * - CGG, CGD, CGB, CDD
     - capacitances as an ac analysis sees them. PSP reports the overlaps and junctions apart
       from the intrinsic charges, so CGG, CGD and CDD include the overlaps and CDD the drain
       junction. CGB is the intrinsic gate-bulk part.
   * - CGG_END, CGD_END, CDD_END
     - fringe part of the row, added once a device
   * - STH
     - white drain-current noise density in A²/Hz
   * - SFL
     - flicker drain-current noise density at 1 Hz in A²/Hz
   * - VT, VDSAT
     - threshold and saturation voltage of the two-finger device, not scaled

The tables use pygmid's layout, with axes L, VGS, VDS and VSB and every array indexed
[L, VGS, VDS, VSB]. PMOS voltages and the PMOS current are stored as magnitudes (VSG, VSD, VBS).
Tables exist only for the drawn finger widths, which are 0.3, 0.5 and 2.0 µm for the NMOS and
0.3 and 1.0 µm for the PMOS. Asking for another width fails.

Look-ups
--------

A look-up interpolates each quantity along VSB, then VDS, then VGS with pchip. Wherever a whole
line of values is positive, the interpolation runs on the logarithm, because currents,
conductances and noise grow exponentially in weak inversion and their logarithm interpolates far
better on a 50 mV grid. Lengths are taken only at table values. A voltage, current or gm/ID
outside the table fails instead of being extrapolated. On the drawn CCII at tt every look-up is
within 2 % of a direct operating point (``tests/test_gmid.py``), with one listed miss: MR sits at
VDS = 0 with VGS and VSB between grid points, where the drain capacitance changes steeply and
CDD misses by 7 %. ``Table.at_gm_id`` solves for VGS on the
strong-inversion side of the gm/ID peak. For example, the per-finger point of the NMOS mirror
and its values for an eight-finger device are read with:

.. code-block:: python

   table = gmid.load("sg13_lv_nmos", 0.5, "tt")
   point = table.at_gm_id(0.5, 10, vds=0.6)
   values = point.scaled(8)

``Table.lookup()`` hands the same arrays to pygmid's ``Lookup``. Its
``look_up("GM_GDS", GM_ID=...)`` interpolates along VGS by pchip at on-grid VDS and VSB, and we
use it for charts only.

Self gain
---------

The chart and the table below are written by ``python3 -m kelcap.devices`` at tt with
VDS = 0.6 V and VSB = 0. They cover the NMOS mirror group (0.5 µm fingers) and the PMOS mirror
group (1.0 µm fingers) of the drawn CCII, and a dash marks a gm/ID above the peak at that length.

.. image:: gmid/self_gain.png
   :alt: gm/gds against gm/ID of both mirror devices, one curve a length

.. include:: gmid/self_gain.rst

The kit's PMOS has a much higher self gain than its NMOS, and the gap grows with the length. At
10 S/A it is 90.1 against 28.0 at 0.5 µm and 236.5 against 44.5 at 2 µm. Only at 0.13 µm are the two
alike (17.3 against 17.4). The sizer does not count on this PMOS advantage.

PMOS gds floor
--------------

``gmid.floored_gds`` gives a PMOS bias point a gds never below its current times the gds/ID of
an NMOS at the same length, gm/ID, VDS and VSB. The NMOS is taken from ``gmid.floor_partner``,
the drawn NMOS width nearest to the PMOS's (0.5 µm for the 1.0 µm mirror). In terms of self gain,
the floored PMOS has the lower of its own gm/gds and the NMOS's, which is the last column. The
floor lowers every entry from 0.2 µm up. For example, the drawn PMOS mirror at 0.3 µm and
10 S/A goes from 58.1 to 23.5. At 0.13 µm and 5 S/A the PMOS is already below the NMOS (12.1
against 12.6) and keeps its own value. Where the NMOS cannot reach the PMOS's gm/ID the floor has
no value, and the table shows a dash. The numbers of this section and the last are
from ``python3 -m kelcap.devices``.

Switches
--------

``kelcap.switches`` sweeps the NMOS and PMOS of a transmission gate at L = 0.13 µm with 0.5, 1.0
and 2.0 µm fingers, at every corner and crossing. Both channel ends sit on one node, which is
swept from 0 to 1.2 V in 25 mV with the NMOS gate at VDD and the PMOS gate at ground. Each table
holds the conductance G (gds at VDS = 0), CGG, CDD and CSS per finger, with the fringe parts of
the capacitances apart as for the device tables. With an even finger count the drain side holds
the inner diffusions and the source side the two outer ones, so ``node_capacitance`` takes the
side that faces the node (for 4/8 x 1 µm at 0.6 V and tt, 9.3 fF on the drain side and 9.9 fF on
the source side, ``tests/test_switches.py``). A gate of n NMOS and p PMOS fingers has an
on-resistance of 1/(n·G\ :sub:`N` + p·G\ :sub:`P`).

The table below, written by ``python3 -m kelcap.devices``, gives every gate the integrator's
switches are chosen from. It lists the on-resistance at 0.6 V at tt and the worst over 0.4 to
0.8 V at every corner, sampled every 5 mV.

.. include:: gmid/switches.rst

ss_cold is the worst corner for every gate, at 0.600 to 0.625 V, where neither device has much
gate overdrive. There the resistance is four to six times the worst at tt (33.3 kΩ against 5.7 kΩ
for 2/4 x 0.5 µm). At tt_low the 1.08 V supply roughly doubles it. slow_hot and ss_hot_capbcs
give the same values, as do fast_cold and ff_cold_capwcs, because each pair shares its MOS
corner, temperature and supply and the switch sweep contains no capacitor.

Regenerating
------------

``python3 -m kelcap.devices`` reads the tables from the data folder and writes the three files
in the gmid folder beside this note (``--data`` and ``--out`` point it elsewhere). It renders
every file before it writes any, so a missing or unreadable table stops it with a message naming
the file and leaves the old documents in place. The chart is written with the Agg backend at a
fixed size and resolution and without a software stamp, so the same tables give the same bytes.
