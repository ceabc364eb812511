# kelcap

kelcap sizes switched-capacitor integrators and filters on IHP SG13G2 with the 1.2 V sg13_lv
devices and builds the chosen design as transistors and cap_cmim capacitors. Its first block is
the fully differential CCII integrator of the CCII thesis, used as the first integrator of a
second-order delta-sigma modulator clocked at 25 MHz. The first drawn cell is its class-AB CCII
(`doc/ccii.rst`).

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
| ngspice with the kit's OSDI models | operating points, the headroom table, benches |
| KLayout Python module (`klayout.db`) | drawing the layouts |
| `signoff` | the project's sign-off: DRC with the kit's KLayout deck, LVS with Magic and netgen, RC extraction, benches on the extracted netlists |

Only a run of `signoff run signoff/integrator.toml` whose last line reads `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means every failing item stands in `signoff/pending` with its reason.

## Flow

| Step | Command | Writes |
|---|---|---|
| Headroom table | `make headroom` | `doc/headroom.csv`, `doc/headroom.rst` (committed, generated) |
| Netlists | `make netlists` | `build/netlist/{cell}.spice` |
| Layouts | `make layouts` | `build/gds/{cell}.gds` (never committed) |
| Sign-off | `make signoff` | `build/signoff/integrator/report.json` |

`make` builds netlists and layouts. `python3 -m kelcap.fingers NETLIST GDS` compares the fingers
of a netlist with the gates of a layout by device kind, finger width and length.

## Layout of the repository

| Path | Content |
|---|---|
| `kelcap/` | the package: kit facts, cell descriptions, netlister, layout, headroom |
| `benches/` | ngspice decks run by `signoff` |
| `signoff/` | sign-off configuration, the locked limits copy, the pending list |
| `tests/` | pytest, with `cases/` (inputs written here) and `fixtures/` (files from elsewhere) |
| `doc/` | design notes and the review table |
