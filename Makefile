# ferntile build and tests

export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
SHELL := /bin/bash

STRUCTURES := $(basename $(notdir $(wildcard structures/*.tcl)))
GDS := $(STRUCTURES:%=build/gds/%.gds)
TILER := $(wildcard tiler/*.tcl tiler/*.sh) $(wildcard leaf/*.mag)
VENV := build/venv
PYTHON := $(VENV)/bin/python
TIMED := scripts/timed

.PHONY: all structures test unit checks check-centroid check-dummies check-ring check-pitch signoff unit-vgs clean

all: $(VENV)/done structures

$(VENV)/done: requirements.txt
	$(TIMED) venv bash -c '/usr/bin/python3 -m venv $(VENV) && $(VENV)/bin/pip install -q -r requirements.txt'
	touch $@

structures: $(GDS)

build/gds/%.gds: structures/%.tcl $(TILER)
	$(TIMED) tile-$* tiler/tile.sh $< build

test: all
	$(MAKE) unit
	$(MAKE) checks
	$(MAKE) signoff

unit: $(VENV)/done
	$(TIMED) unit-tests $(PYTHON) -m pytest -q tests

# own checks, on every accepted size
QUERY := tclsh tiler/query.tcl
EACH = status=0; for name in $(STRUCTURES); do
DONE = || status=1; done; exit $$status

checks: structures $(VENV)/done
	$(TIMED) checks $(MAKE) --no-print-directory check-centroid check-dummies check-ring check-pitch

check-centroid: structures $(VENV)/done
	@$(EACH) $(PYTHON) checks/centroid.py build/reports/$$name.centroid $(DONE)

check-dummies: structures $(VENV)/done
	@$(EACH) $(PYTHON) checks/dummies.py build/ext/$${name}_flat.ext $(DONE)

check-ring: structures $(VENV)/done
	@$(EACH) device=$$($(QUERY) structures/$$name.tcl device) && net=$$($(QUERY) structures/$$name.tcl ring) && \
	    $(PYTHON) checks/ring.py build/gds/$$name.gds --cell $$name --net $$net --kind $${device#sg13_hv_} $(DONE)

check-pitch: structures $(VENV)/done
	@$(EACH) $(PYTHON) checks/pitch.py build/mag/$$name.mag build/gds/$$name.gds $(DONE)

signoff: structures
	@echo "open rows in signoff/pending:"
	@grep -v -E '^\s*(#|$$)' signoff/pending
	$(TIMED) signoff signoff run signoff/ferntile.toml

unit-vgs:
	mkdir -p build/benches/unit_vgs
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit benches/unit_vgs.sp build/benches/unit_vgs/
	cd build/benches/unit_vgs && ngspice -b unit_vgs.sp | grep -E '^(temp|vs|vg)'

clean:
	rm -rf build
