# kelcap build: netlists and layouts from the cell descriptions, then sign-off
PYTHON ?= python3
CELLS = ccii caparray tgate buffer

all: netlists layouts

# the path switch with its clock inverter

netlists: $(CELLS:%=build/netlist/%.spice)

layouts: $(CELLS:%=build/gds/%.gds)

build/netlist/%.spice: kelcap/cells.py kelcap/netlist.py kelcap/design.py $(wildcard kelcap/layout/*.py) data/design/integrator.toml
	$(PYTHON) -m kelcap.netlist $* --out build/netlist

build/gds/%.gds: kelcap/cells.py kelcap/design.py kelcap/kit.py $(wildcard kelcap/layout/*.py) data/design/integrator.toml
	$(PYTHON) -m kelcap.layout $* --out build/gds

# committed tables and documents, regenerated here and compared in CI
headroom:
	$(PYTHON) -m kelcap.headroom

tables:
	$(PYTHON) -m kelcap.gmid
	$(PYTHON) -m kelcap.switches

devices:
	$(PYTHON) -m kelcap.devices

ports:
	$(PYTHON) -m kelcap.ports

model:
	$(PYTHON) -m kelcap.modulator --doc doc/modulator

size:
	$(PYTHON) -m kelcap.sizing --doc doc/sizing
	$(PYTHON) -m kelcap.sizing.deck

setup:
	apt-get update -qq
	apt-get install -y -qq make git rsync
	$(PYTHON) -m pip install -q -e ".[test]"

test: netlists
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/integrator.toml

# wiring capacitance of the CCII's loop nodes in the last sign-off's extraction
wiring:
	$(PYTHON) -m kelcap.wiring build/signoff/integrator/netlists/ccii.spice --nets X GA GN Z D2 \
		--report build/signoff/integrator/report.json --cell ccii

clean:
	rm -rf build

.PHONY: all netlists layouts headroom tables devices ports model size setup test signoff wiring clean
