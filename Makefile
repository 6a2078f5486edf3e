VENV = .venv
PYTHON = $(VENV)/bin/python
ARCGM = $(PYTHON) -m arcgm.cli
CELLS = input_pair ncascode_array pload_array cmfb_caps
RING_CELLS = input_pair ncascode_array pload_array
SIZING = designs/telescopic_ota/sizing.toml
GENERATOR = $(wildcard arcgm/*.py arcgm/layout/*.py)

.PHONY: all netlists layouts test unit signoff check-rings clean

all: netlists layouts

netlists: $(CELLS:%=build/netlist/%.spice)

layouts: $(CELLS:%=build/gds/%.gds)

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -e .
	touch $@

build/netlist/%.spice: $(SIZING) arcgm/templates/%.spice.j2 $(GENERATOR) | $(VENV)/.installed
	$(ARCGM) netlist $* --sizing $(SIZING)

build/gds/%.gds: $(SIZING) $(GENERATOR) | $(VENV)/.installed
	$(ARCGM) layout $* --sizing $(SIZING)

test: all
	$(MAKE) unit
	$(MAKE) signoff
	$(MAKE) check-rings

unit: | $(VENV)/.installed
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/telescopic_ota.toml

# reads the built GDS as it stands, so a fault's damaged copy is judged, not a rebuilt one
check-rings:
	@test -x "$$PYTHON_EXE" || { echo "check-rings: PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	@for cell in $(RING_CELLS); do \
		"$$PYTHON_EXE" checks/guard_ring.py build/gds/$$cell.gds build/gds/$$cell.rings.json || exit 1; \
	done

clean:
	rm -rf build/netlist build/gds build/signoff build/extracted
