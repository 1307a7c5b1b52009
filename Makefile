# ferntile build and tests

export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
SHELL := /bin/bash

# every file in structures/ must be NAME.tcl with NAME of a-z, 0-9 and _
ifneq ($(MAKECMDGOALS),clean)
ODD_STRUCTURES := $(shell LC_ALL=C find structures -mindepth 1 -maxdepth 1 \( ! -type f -o ! -regex 'structures/[a-z0-9_]*[.]tcl' -o -name .tcl \) -printf '"%f" ')
ifneq ($(ODD_STRUCTURES),)
$(error structures/ holds $(ODD_STRUCTURES), not named NAME.tcl with NAME of lower-case letters, digits and underscores)
endif
endif
STRUCTURES := $(basename $(notdir $(wildcard structures/*.tcl)))
GDS := $(STRUCTURES:%=build/gds/%.gds)
TILER := $(wildcard tiler/*.tcl tiler/*.sh tiler/*.py ferntile/*.py) $(wildcard leaf/*.mag)
VENV := build/venv
PYTHON := $(VENV)/bin/python
TIMED := scripts/timed

.PHONY: all structures netlists loop slew opamp-tables test unit sizing sizing-check second-simulation montecarlo npn-area magic-npn-drc checks check-centroid check-dummies check-ring check-pitch check-kit-rules signoff unit-vgs clean

all: $(VENV)/done structures

$(VENV)/done: requirements.txt
	$(TIMED) venv bash -c '/usr/bin/python3 -m venv $(VENV) && $(VENV)/bin/pip install -q -r requirements.txt'
	touch $@

structures: $(GDS)

# a refused dict stops here, before the stage log is written
build/gds/%.gds: structures/%.tcl $(TILER) | $(VENV)/done
	@tclsh tiler/check.tcl $<
	$(TIMED) tile-$* tiler/tile.sh $< build

# op-amp schematics, each netlisted as one subcircuit
SCHEMATICS := a2
NETLISTS := $(SCHEMATICS:%=build/netlist/%.spice)

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc scripts/xschem_netlist
	$(TIMED) netlist-$* scripts/xschem_netlist $< build/netlist

test: all
	$(MAKE) unit
	$(MAKE) checks
	$(MAKE) sizing-check
	$(MAKE) loop
	$(MAKE) slew
	$(MAKE) core
	$(MAKE) second-simulation
	$(MAKE) montecarlo
	$(MAKE) npn-area
	$(MAKE) signoff

unit: $(VENV)/done netlists
	$(TIMED) unit-tests $(PYTHON) -m pytest -q tests

# A2's loop and the cell's loop at tt and at each loop's worst point of the
# full tables (doc/opamps_loop.csv, doc/core_loop.csv), and the In line pulled
# from VDD at -40 C
LOOP_POINTS := tt:27,fs_hbtbcs_reswcs:-40,ss_hbtwcs_reswcs:27
SLEW_POINTS := tt:-40,ss_hbtwcs_reswcs:-40

loop: netlists $(VENV)/done
	$(TIMED) loop $(PYTHON) benches/loop.py --points $(LOOP_POINTS) --run-dir build/loop --jobs 2

slew: netlists $(VENV)/done
	$(TIMED) slew $(PYTHON) benches/slew.py --points $(SLEW_POINTS) --run-dir build/slew --jobs 2

# the full tables of doc/opamps.md and the cell's loop, every corner at -40, 27 and 125 C; outside CI
opamp-tables: netlists $(VENV)/done
	$(PYTHON) benches/loop.py --points all --run-dir build/loop_all --table doc/opamps_loop.csv \
	    --cell-table doc/core_loop.csv --jobs 2
	$(PYTHON) benches/slew.py --points all --run-dir build/slew_all --table doc/opamps_slew.csv --jobs 2

# whole core at tt and at the corner of highest VREF drift in doc/core_corners.csv
.PHONY: core core-tables

core: netlists $(VENV)/done
	$(TIMED) core $(PYTHON) benches/corners.py --corners tt --worst-from doc/core_corners.csv --run-dir build/core --jobs 2

# every corner and the zero states, into doc/core_corners.csv; outside CI
core-tables: netlists $(VENV)/done
	$(PYTHON) benches/corners.py --corners all --states --run-dir build/core_all --table doc/core_corners.csv --jobs 2

# one injected error at a time at tt, -40, 27 and 125 C against the budget's
# closed forms, into doc/injection.csv
.PHONY: injection

injection: netlists $(VENV)/done
	$(TIMED) injection $(PYTHON) benches/injection.py --run-dir build/injection --table doc/injection.csv --jobs 2

# whole-core Monte Carlo beside the core with A1 (doc/core_montecarlo.md), and
# line and PSRR at tt and 27 C; outside CI
.PHONY: core-montecarlo core-line

core-montecarlo: netlists $(VENV)/done
	$(PYTHON) studies/core_montecarlo.py --jobs 2 --run-dir build/core_montecarlo \
	    --csv doc/core_montecarlo.csv --doc doc/core_montecarlo.md

core-line: netlists $(VENV)/done
	$(PYTHON) studies/core_line.py --run-dir build/core_line

.PHONY: leakage

# Q2's collector leakage and the feeds that close it, into doc/core_leakage.csv and .md; outside CI
leakage: netlists $(VENV)/done build/gds/npn_m1.gds build/gds/npn_m12.gds build/gds/pmos_mirror.gds \
    build/gds/pmos_mirror_cc.gds build/gds/rppd_narrow_1to1.gds build/gds/rppd_narrow_1to4.gds
	$(PYTHON) studies/leakage.py --run-dir build/leakage --table doc/core_leakage.csv --doc doc/core_leakage.md --jobs 2

# own checks, on every accepted size
QUERY := tclsh tiler/query.tcl
EACH = status=0; for name in $(STRUCTURES); do
DONE = || status=1; done; exit $$status

checks: structures $(VENV)/done
	$(TIMED) checks $(MAKE) --no-print-directory check-centroid check-dummies check-ring check-pitch check-kit-rules

check-centroid: structures $(VENV)/done
	@$(EACH) $(PYTHON) checks/centroid.py build/reports/$$name.centroid $(DONE)

check-dummies: structures $(VENV)/done
	@$(EACH) $(PYTHON) checks/dummies.py build/ext/$${name}_flat.ext --dict structures/$$name.tcl $(DONE)

check-ring: structures $(VENV)/done
	@$(EACH) device=$$($(QUERY) structures/$$name.tcl device) && net=$$($(QUERY) structures/$$name.tcl ring) && \
	    kind=$${device#sg13_hv_} && kind=$${kind%13G2} && \
	    case $$kind in rppd|rhigh) kind=res;; cap_cmim) kind=cap;; esac && \
	    $(PYTHON) checks/ring.py build/gds/$$name.gds --cell $$name --net $$net --kind $$kind $(DONE)

check-kit-rules: structures $(VENV)/done
	@$(EACH) $(PYTHON) checks/kit_rules.py build/gds/$$name.gds --cell $$name $(DONE)

check-pitch: structures $(VENV)/done
	@$(EACH) $(PYTHON) checks/pitch.py build/mag/$$name.mag build/gds/$$name.gds $(DONE)

# reference sizing; sizing-check reruns it and compares with what is committed
sizing: structures netlists $(VENV)/done
	$(TIMED) sizing $(PYTHON) -m sizing

sizing-check: structures netlists $(VENV)/done
	rm -rf build/sizing_check
	$(TIMED) sizing-check $(PYTHON) -m sizing --run-dir build/sizing_check \
	    --tcl build/sizing_check/ferntile_sizing.tcl --figures build/sizing_check/ferntile_figures.csv \
	    --doc build/sizing_check/sizing.md
	diff -u sizing/ferntile_sizing.tcl build/sizing_check/ferntile_sizing.tcl
	diff -u sizing/ferntile_figures.csv build/sizing_check/ferntile_figures.csv
	diff -u doc/sizing.md build/sizing_check/sizing.md

# committed sizing against a deck of its own, apart from the sizing's decks
second-simulation: $(VENV)/done
	$(TIMED) second-simulation $(PYTHON) benches/second_simulation.py --run-dir build/second_simulation

# npn area mismatch on the extracted arrays, N = 8
montecarlo: build/gds/npn_m1.gds build/gds/npn_m12.gds $(VENV)/done
	$(TIMED) extract signoff extract signoff/ferntile.toml npn_m1 npn_m12
	$(TIMED) montecarlo-m1 $(PYTHON) checks/montecarlo.py build/extracted/npn_m1.spice --cell npn_m1 \
	    --m 1 --n 8 --samples 40 --run-dir build/montecarlo/npn_m1
	$(TIMED) montecarlo-m12 $(PYTHON) checks/montecarlo.py build/extracted/npn_m12.spice --cell npn_m12 \
	    --m 12 --n 8 --samples 40 --run-dir build/montecarlo/npn_m12

# kit-PCell 1:8 array against the tiled npn_m1
npn-area: build/gds/npn_m1.gds $(VENV)/done
	$(TIMED) npn-area $(PYTHON) studies/npn_area.py

signoff: structures
	@echo "open rows in signoff/pending:"
	@grep -v -E '^\s*(#|$$)' signoff/pending
	$(TIMED) signoff signoff run signoff/ferntile.toml

unit-vgs:
	mkdir -p build/benches/unit_vgs
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit benches/unit_vgs.sp build/benches/unit_vgs/
	cd build/benches/unit_vgs && ngspice -b unit_vgs.sp | grep -E '^(temp|vs|vg)'

# Magic's generated npn against the kit's DRC deck, outside CI
magic-npn-drc:
	rm -rf build/probe && mkdir -p build/probe
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/magic_npn.tcl < /dev/null > build/probe/magic.txt
	-$(PYTHON_EXE) $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/probe/magic_npn.gds \
	    --topcell=magic_npn --run_dir=build/probe/drc --mp=2 --no_density 2>&1 | grep -E 'Violated rules|Total DRC'

clean:
	rm -rf build
