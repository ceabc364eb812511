# kelcap

kelcap sizes switched-capacitor integrators and filters on IHP SG13G2 with the 1.2 V sg13_lv
devices and builds the chosen design as transistors and cap_cmim capacitors. Its first block is
the fully differential CCII integrator of the CCII thesis, used as the first integrator of a
second-order delta-sigma modulator clocked at 25 MHz. The drawn cells are its class-AB CCII
(`doc/ccii.rst`), the array that holds every capacitor of both halves (`doc/caparray.rst`), the
path switch (`doc/tgate.rst`) and the output buffer (`doc/buffer.rst`).

## On a fresh machine

Run the main job (install, build every netlist and layout, sign off):

    make setup signoff

Pass the tests:

    make setup test

`make setup` installs the Debian packages and the Python package with its test extras.
Both commands run from the project's root as root, with `PDK_ROOT` pointing at the folder that
holds `ihp-sg13g2`.

## Tools

| Tool | Used for |
|---|---|
| ngspice with the kit's OSDI models | operating points, device and switch tables, the headroom table, benches |
| pygmid, SciPy, Matplotlib | gm/ID charts on the device tables, interpolation and solving, plots |
| KLayout Python module (`klayout.db`) | drawing the layouts |
| `signoff` | the project's sign-off: DRC with the kit's KLayout deck, LVS with Magic and netgen, RC extraction, benches on the extracted netlists |

Only a run of `signoff run signoff/integrator.toml` whose last line reads `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means every failing item stands in `signoff/pending` with its reason.

## Flow

| Step | Command | Writes |
|---|---|---|
| Headroom table | `make headroom` | `doc/headroom.csv`, `doc/headroom.rst` (committed, generated) |
| Device and switch tables | `make tables` | `data/gmid/*.npz` (committed, generated) |
| Self-gain chart, switch table | `make devices` | `doc/gmid/` (committed, generated) |
| CCII port parameters | `make ports` | printed: the tables' figures beside the schematic port bench at tt, slow_hot and fast_cold |
| Modulator model | `make model` (`python3 -m kelcap model`) | printed: the Table 4.2 swings and the required integrator gain; `doc/modulator/` (committed, generated) |
| Sizing | `make size` (`python3 -m kelcap size`, then `python3 -m kelcap.sizing.deck`) | printed: the design, its predicted rows and noise parts at every corner, the CCII's targets and the noise-area trade-off; `data/design/integrator.toml`, `doc/sizing/` and the benches' design parameters `benches/design.sp` (committed, generated) |
| Netlists | `make netlists` | `build/netlist/{cell}.spice` |
| Layouts | `make layouts` | `build/gds/{cell}.gds` (never committed) |
| Layout check | `python3 -m kelcap.layout.check CELL` | printed: the tap rings of a MOS cell, or the dummy ring, unit counts and centroids of a cap array, with the errors found; `signoff run` runs it on every drawn cell |
| Buffer loop gain | `python3 -m kelcap.bufferloop` | printed: the buffer's open-loop gain, crossover and phase margin in both states at the three corners (`--corners` names others) |
| Crossings | `python3 -m kelcap.crossings BENCH` | printed: one bench of `signoff/integrator.toml` at the five crossings on the schematic netlists in `build/netlist`, one column a crossing, with the runs kept in `build/crossings/` |
| Sign-off | `make signoff` | `build/signoff/integrator/report.json` |
| Wiring capacitance | `make wiring` | printed: the wiring capacitance of X, GA, GN, Z and D2 in the last sign-off's extraction |

`make` builds netlists and layouts. CI runs every generator of a committed file and fails when
the file it writes differs from the committed one. `python3 -m kelcap.fingers NETLIST GDS` compares the fingers
of a netlist with the gates of a layout by device kind, finger width and length, and its
cap_cmim with the MIMs by width and length.
`make wiring` (`python3 -m kelcap.wiring`) reads the Cw lines of a netlist extracted by Magic
and prints each net's wiring capacitance to VSS and to its largest coupling partners. It fails
when the sum of every Cw line is more than 0.5 % away from `ccii.wiring_fF` of signoff's
`report.json`, so our figure is held against signoff's at every CI run.

## Layout

`kelcap.layout.place` places a cell as an analog designer draws one: a ladder of tap bars in one
ring a well, rows turned towards the bars so that source strips end in them, matched pairs in
compartments of their own with the two rows turned by 180 degrees (two-dimensional common
centroid), Metal2 tracks over the rows, one Metal3 trunk a net, and the caps over the devices.
The cell description names the floorplan's tiers and compartments, and the placer chooses the
rows of each tier for the least outline. The same plan gives the layout, the netlist's dummy
fingers and the sizer's area, so the three cannot drift apart. The first cut's CCII took
650.7 µm² compactly (`ccii.area_um2` of `signoff run`), where its first drawing, with every row
in its own ring in one column, took 4148.6 µm² (`doc/ccii.rst`, "Layout"). The second cut, with
its larger pair, tail and mirror, takes 1423.9 µm².

`kelcap.layout.tiler` draws the capacitor array: every capacitor of both halves in one grid of
cap_cmim units, each common centroid under a 180 degree turn, odd units and fractional parts
in the slots nearest the centre, a ring of dummies on VSS, and the plates wired over the units
in TopMetal2 and under them in Metal4 and Metal3, with no channel between columns. Its outline
equals the sizer's array model (21,557.4 µm² for the built design, `caparray.area_um2`).

## Transmission gate

`cells.tgate` draws the built design's path switch, a transmission gate of 32 NMOS and 64 PMOS
fingers of 2 um with its clock inverter, from the design file's `switch` entry. Its bench
`tgate_ron` reads the on-resistance against the node voltage and the charge the gate leaves on
1 pF as it opens. At VCM and tt the schematic reads 73.3 ohm, the switch table's value, and the
extracted cell 81.7 ohm (`signoff sim signoff/integrator.toml tgate_ron`, with and without
`--schematic`). The design note "The transmission gate" gives the figures at the three corners
and what is still open.

## Output buffer

`cells.buffer` draws the class-AB unity buffer that carries INT to the next stage: complementary
input pairs summed on one node, a push-pull output whose NMOS gate follows through a capacitor
refreshed while P1 is high, and a Miller network with a PMOS zero resistor. It is the one buffer
whose input pairs cover 0.4 to 0.8 V in the headroom table, at seven of the eight corners and
crossings. Its benches `buffer_dc` and `buffer_step` read the span of 1 % local gain, the offset,
the supply current and the settling of 0.2 V steps into 1 pF. After extraction the span holds
(0.863 to 1.125 Vpp differential against 0.8), while offset, supply and settling stand open
(`doc/buffer.rst`, with the figures at every corner and crossing).

## Layout of the repository

| Path | Content |
|---|---|
| `kelcap/` | the package: kit facts, cell descriptions, netlister, layout, headroom, device and switch tables, CCII port equations, modulator model, sizer (`kelcap/sizing/`) |
| `data/design/` | the sizer's design file, from which the cells take their sizes |
| `data/gmid/` | device and switch tables |
| `data/modulator/` | the coefficient sets of Table 4.2 with the thesis's swings, and the chosen set |
| `benches/` | ngspice decks run by `signoff` |
| `signoff/` | sign-off configuration, the locked limits copy, the pending list |
| `tests/` | pytest, with `cases/` (inputs written here), `fixtures/` (files from elsewhere) and `faults/` (the planted faults' patches) |
| `doc/` | design notes and the review table |

## Device tables

`make tables` sweeps sg13_lv_nmos and sg13_lv_pmos in ngspice at the finger width of every device
group of the CCII, the cell sized from them, and at the three corners and five crossings, and stores one table per device, finger
width and corner in `data/gmid/`. Each length is swept with two and with four fingers. The
tables keep the difference per finger, plus the fringe part of the overlap capacitances, which
does not grow with the finger count. So a look-up scaled to any even finger count matches the
netlisted device, and a device netlisted with other fingers has no table. The transmission-gate
tables hold the on-conductance and capacitances per finger of both devices against the node
voltage. `make tables` makes 48 ngspice runs (40 device tables, 8 switch tables) with two workers
and one thread a run. On this machine pinned to two cores it took 38.6 s (median of three timed
whole-process runs, 35.6 to 40.0 s). The tables take 18.8 MB.

The tables use pygmid's layout (axes L, VGS, VDS, VSB, one array per quantity), and
`Table.lookup()` hands them to pygmid's `Lookup` for gm/ID charts. Operating-point look-ups use
our own interpolation in `kelcap.gmid`. pygmid interpolates linearly between grid points and
extrapolates past the grid without a word. On our 50 mV VGS grid a linear step misses the drain
current of a weakly inverted NMOS (L = 0.5 um, VGS = 0.275 V) by 14 %, while pchip on the logarithm
of each quantity stays within 1 % (`test_weak_inversion_between_grid_points`). Our look-ups take
lengths only at table values and fail outside the table.

`make ports` prints the CCII's port parameters from the tables beside the schematic port bench;
`doc/ccii.rst` gives the comparison.

## Modulator model

`python3 -m kelcap model` simulates the second-order loop and the 2-2 cascade of the CCII thesis
(section 4.2.1) in numpy. It prints the integrator swings of the nine coefficient sets of Table 4.2
beside the thesis's, and the in-band SQNR at OSR 64 against the equivalent integrator gain, with
the gain at which the SQNR falls 1 dB below its value with ideal integrators. `make model` also
writes the tables and the chart to `doc/modulator/`, which `doc/modulator.rst` explains. On this
machine pinned to two cores a run took 9.9 s (median of three timed whole-process runs, 9.9 to
10.1 s, 277 MiB at peak).

## Sizing

`python3 -m kelcap size` searches for the integrator of least area that meets every binding row
of `signoff/integrator.limits.toml` at every corner, from models of noise, settling, gain,
supply current and area built on the device and switch tables and the CCII's small-signal
network (`doc/sizing.rst`). It writes `data/design/integrator.toml`, and `kelcap/cells.py` builds
the CCII from the design that file names, so `make` netlists and draws the sized cell. With the
first cut's CCII no design meets every row. The sizer says so, writes a noise design and an area
design, and prints the figures the CCII's second cut must reach. `--workers` sets the processes
it uses (two by default); the result does not depend on it (runs with two and with four workers
wrote the same files).

On this machine pinned to two cores, with two workers, a sizing run took 251 s of wall time
(411 s of CPU, one timed whole-process run with the once-counted noise model; the run before
that model took 302 s and peaked at 357 MiB in one process). Pinned the same way, one
schematic run of the CCII's port bench at tt (`signoff sim signoff/integrator.toml ccii_ports
--schematic --corner tt -j 1`) took 1.40 s (median of three, 1.30 to 1.43 s), so a whole sizing
costs about as much as 180 runs of that one bench at one corner. Each design point
the optimiser tries needs the port, noise and transfer figures at four corners, which from a
simulation would take several benches a corner.

