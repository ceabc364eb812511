The transmission gate
=====================

The tgate cell is the integrator's path switch, the one the sizer places in the sampling, DAC
and transfer paths. An NMOS MN and a PMOS MP join A and B while CK is high. The clock inverter,
MNI and MPI, makes CKB on an inner net and drives MP's gate from it. All four devices are
sg13_lv devices at the switch length of 0.13 µm.

The switch takes its size from the ``switch`` entry of the design that the design file builds,
32 NMOS and 64 PMOS fingers of 2 µm for the noise design. The inverter follows the sizer's own
rule for the supply model, one inverter PMOS finger per 16 switch PMOS fingers and half as many
NMOS fingers, rounded up to an even count of at least two. A missing or garbled switch entry
stops the netlister and the layout with the design file's name and the faulty key.

.. list-table:: Ports
   :header-rows: 1

   * - Pin
     - Direction
     - Meaning
   * - A, B
     - in/out
     - the two ends of the switch
   * - CK
     - in
     - clock, high closes the switch
   * - VDD, VSS
     - supply
     - 1.2 V and 0 V

.. list-table:: Devices of the noise design
   :header-rows: 1

   * - Device
     - Kind
     - Drain, gate, source
     - Fingers x W / L (µm)
   * - MN
     - sg13_lv_nmos
     - A, CK, B
     - 32 x 2.0 / 0.13
   * - MP
     - sg13_lv_pmos
     - A, CKB, B
     - 64 x 2.0 / 0.13
   * - MNI
     - sg13_lv_nmos
     - CKB, CK, VSS
     - 2 x 2.0 / 0.13
   * - MPI
     - sg13_lv_pmos
     - CKB, CK, VDD
     - 4 x 2.0 / 0.13

Layout
------

The compact placer draws the cell from the same description as the netlist. The PMOS well sits
above the substrate, and each well is one tap ring with a vertical bar between the switch and
the inverter, so every device has a closed ring of its own. MP takes two rows of 32 fingers and
MN one row of 32. No group is matched, so no row ends in a dummy finger. The cell takes
251.8 µm² (``tgate.area_um2``), and its wiring 73.4 fF and 614 resistors in Magic's extraction
(``tgate.wiring_fF``). ``signoff run signoff/integrator.toml --only drc,lvs,pex`` passes DRC,
LVS and PEX for it.

The on-resistance bench
-----------------------

The ``tgate_ron`` bench sweeps the node voltage from 0 V to VDD in 10 mV steps with both ends of
the closed gate held by sources 1 mV apart around it. That reads the resistance at VDS near zero,
as the switch table reads it. It prints the worst value over 0.4 to 0.8 V, the range of the
integrator's nodes, the value at VCM (0.6 V) and the worst over the whole sweep. A second copy
has A on VCM and B on 1 pF. CK falls in 0.2 ns, about the edge that the cell's own inverter gives
MP's gate, and the bench prints the charge left on the capacitor 10 ns later with its sign.

On the schematic at tt the bench reads 73.33 Ω at VCM, where the switch table gives 73.34 Ω, and
pytest holds the two within 2 %.

Results
-------

The extracted figures come from ``signoff sim signoff/integrator.toml tgate_ron -j 1``, which
runs the bench on the netlist that ``signoff run signoff/integrator.toml --only drc,lvs,pex``
extracted. The schematic figures come from the same command with ``--schematic``, and the table
column from the switch table (``kelcap.switches``) for the same gate.

.. list-table:: tgate_ron at the three corners (Ω, fC)
   :header-rows: 1

   * - Figure
     - Netlist
     - tt
     - slow_hot
     - fast_cold
   * - worst resistance, 0.4 to 0.8 V
     - extracted
     - 81.66
     - 94.56
     - 61.65
   * -
     - schematic
     - 73.68
     - 86.72
     - 52.60
   * -
     - switch table
     - 73.69
     - 86.71
     - 52.64
   * - resistance at VCM
     - extracted
     - 81.66
     - 94.46
     - 60.86
   * -
     - schematic
     - 73.33
     - 86.04
     - 52.60
   * -
     - switch table
     - 73.34
     - 86.00
     - 52.60
   * - charge on 1 pF at VCM
     - extracted
     - +23.8
     - +22.7
     - +26.1
   * -
     - schematic
     - +33.0
     - +31.1
     - +36.2

The worst resistance lies between 0.56 and 0.61 V at every corner, where neither device is far
into inversion, so the worst over the whole sweep equals the worst over 0.4 to 0.8 V.

One extracted run at tt took 16.1 s (median of three, 15.5 to 16.2 s) and the three corners
took 45.7 s (median of three, 41.9 to 46.2 s), each pinned to one core with ``-j 1`` on a machine
shared with other jobs. Most of it is the charge transient.

Limits
------

The rows ``tgate_ron_max``, ``tgate_ron_vcm`` and ``tgate_charge`` are stretch rows. The two
resistance limits are the sizer's own figures for this gate at slow_hot, the slowest of the three
corners that signoff runs. The sizer takes 86.5 Ω for a DAC switch over 0.4 to 0.8 V and 86.0 Ω
for a switch on VCM, from the switch table (``kelcap.sizing.model.Switches``). Its own search
steps 25 mV, so it finds 86.5 Ω where the table's peak is 86.7 Ω. The sizer also holds settling
at ss and −40 °C, where the same gate reads 320 Ω in the table, but no signoff corner goes there.

The sizer has no model of charge injection. A charge left on Cin at each transfer acts as the
CCII's X offset does, so the charge row holds it to the 5 mV that the X offset is allowed, 5 fC
on 1 pF, either sign.

What is open
------------

After extraction the switch misses both resistance rows at slow_hot, by 8.1 and 8.5 Ω. The
devices alone read within 0.3 Ω of the sizer, and the wiring adds 7.8 to 9.1 Ω at every
corner. With the device terminals tied together, some 90 % of each end's wiring resistance lies
between the port and the three Metal2 tracks, where each track meets its Metal3 trunk through a single Via2, which Magic's extraction
counts as 9 Ω. Via arrays there would take most of it out. The sizer's phase 1 resistance counts no wiring, so its
settling model reads the path 9 to 17 % low.

The charge misses by a factor of 4.5 to 5.2. MP is twice MN and turns off after it, because CKB
rises only once CK has fallen through the inverter's threshold, so MP's channel and overlap charge dominate and
the charge is positive at every corner. In the integrator the two halves cancel the common part
and keep their mismatch, which the coefficient bench's mismatch run will show.

Each miss stands in the pending list as ``open:tgate:ron_max``, ``open:tgate:ron_vcm`` and
``open:tgate:charge``.

Sign-off run
------------

A whole ``signoff run signoff/integrator.toml`` with the tgate in it ends ``SIGNOFF OPEN``. DRC,
LVS and PEX pass for both drawn cells, the three tgate rows print the figures of the table above,
and every failing item stands in the pending list. It took 15 min 12 s of wall time on three
cores, nearly all of it the CCII's benches.
