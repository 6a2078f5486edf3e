VENV = .venv
PYTHON = $(VENV)/bin/python
ARCGM = $(PYTHON) -m arcgm.cli
CELLS = input_pair ncascode_array pload_array cmfb_caps tail_bias cmfb_switches
RING_CELLS = input_pair ncascode_array pload_array tail_bias cmfb_switches
SPEC = designs/telescopic_ota/spec.toml
SIZING = designs/telescopic_ota/sizing.toml
GENERATOR = $(wildcard arcgm/*.py arcgm/layout/*.py)
LUT_SOURCES = $(wildcard arcgm/lut/*.py arcgm/templates/lut_*.j2)
CHARTS = $(foreach device,nfet_01v8_lvt nfet_01v8 pfet_01v8,build/lut/charts/$(device)_tt_27.png)

.PHONY: all lut sizing stretch netlists layouts test unit signoff check-sizing check-rings check-floating compare \
	fault-gbw-copy check-gbw-regression views-from-sizing clean

all: lut sizing netlists layouts

# 45 sweep decks, the mismatch deck and 10 noise decks, one ngspice run per core (arcgm lut -j N to change)
lut: build/lut/.built $(CHARTS)

build/lut/.built: $(LUT_SOURCES) | $(VENV)/.installed
	$(ARCGM) lut

$(CHARTS) &: build/lut/.built
	$(ARCGM) lut --plot

# the committed sizing file is written here by the optimiser, and check-sizing fails when it changed
sizing: $(SIZING)

$(SIZING): $(SPEC) build/lut/.built $(GENERATOR) arcgm/lut/table.py | $(VENV)/.installed
	$(ARCGM) optimize --spec $(SPEC) --out $(SIZING)

# the search again with the stretch rows held to guard bands, for doc/optimizer.rst; not part of make
stretch: build/optimize/stretch.toml

build/optimize/stretch.toml: $(SPEC) build/lut/.built $(GENERATOR) arcgm/lut/table.py | $(VENV)/.installed
	$(ARCGM) optimize --stretch --spec $(SPEC) --out $@

netlists: $(CELLS:%=build/netlist/%.spice) build/netlist/telescopic_ota.spice

# the whole OTA's netlist brings the operating point that the benches include
build/netlist/telescopic_ota.spice: arcgm/templates/operating_point.spice.j2

# the whole OTA is placed from the cells, not routed yet
layouts: $(CELLS:%=build/gds/%.gds) build/gds/telescopic_ota.gds

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -e .
	touch $@

build/netlist/%.spice: $(SIZING) arcgm/templates/%.spice.j2 $(GENERATOR) | $(VENV)/.installed
	$(ARCGM) netlist $* --sizing $(SIZING)

build/gds/%.gds: $(SIZING) $(GENERATOR) | $(VENV)/.installed
	$(ARCGM) layout $* --sizing $(SIZING)

test: all
	$(MAKE) check-sizing
	$(MAKE) unit
	$(MAKE) signoff
	$(MAKE) check-rings
	$(MAKE) check-floating
	$(MAKE) compare

unit: | $(VENV)/.installed
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/telescopic_ota.toml

check-sizing:
	@git diff --quiet -- $(SIZING) || { git diff --stat -- $(SIZING); \
		echo "check-sizing: arcgm size wrote another $(SIZING) than the committed one"; exit 1; }

# every netlist and layout again from the sizing file as it stands, without the optimiser, for the
# faults that patch the sizing file
views-from-sizing: | $(VENV)/.installed
	$(ARCGM) netlist $(CELLS) telescopic_ota --sizing $(SIZING)
	$(ARCGM) layout $(CELLS) telescopic_ota --sizing $(SIZING)

# the package copied to build/ with the gbw_without_two_pi patch, for its fault
fault-gbw-copy:
	rm -rf build/fault_gbw && mkdir -p build/fault_gbw && cp -r arcgm build/fault_gbw/
	patch -p1 -d build/fault_gbw < tests/faults/gbw_without_two_pi.patch

# the prediction comparison, the documented example and the committed sizing against the patched
# copy, each run whatever the one before it gave; -P keeps the checkout's own arcgm off the path
check-gbw-regression:
	PYTHONPATH=build/fault_gbw $(PYTHON) -P -c "import arcgm; print('arcgm from', arcgm.__file__)"
	@status=0; \
	PYTHONPATH=build/fault_gbw $(PYTHON) -P checks/compare.py || status=1; \
	PYTHONPATH=build/fault_gbw $(PYTHON) -P -m pytest -q -p no:cacheprovider tests/test_size.py \
		-k "documented_example or committed_sizing" || status=1; \
	exit $$status

# reads the built GDS as it stands, so a fault's damaged copy is judged, not a rebuilt one
check-rings:
	@test -x "$$PYTHON_EXE" || { echo "check-rings: PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	@for cell in $(RING_CELLS); do \
		"$$PYTHON_EXE" checks/guard_ring.py build/gds/$$cell.gds build/gds/$$cell.rings.json || exit 1; \
	done

# extracts the built GDS afresh, so a fault's damaged copy is judged
check-floating:
	signoff extract signoff/telescopic_ota.toml $(CELLS)
	@for cell in $(CELLS); do \
		python3 checks/floating_nets.py build/extracted/$$cell.spice $$cell || exit 1; \
	done

# arcgm's predictions for the committed sizing against our own ngspice runs on the netlists as they
# stand, and the area against the built GDS; one ngspice at a time on each core (-j N to change). The
# checkout goes first on the path, so that its own arcgm makes the predictions.
compare: | $(VENV)/.installed
	PYTHONPATH=$(CURDIR) $(PYTHON) checks/compare.py

clean:
	rm -rf build/netlist build/gds build/lut build/signoff build/extracted build/fault_gbw build/optimize build/compare
