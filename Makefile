# ==============================================================================
# Makefile  Build, check and sign off the Alrune cells
# ==============================================================================

PYTHON   ?= python3
VENV     := .venv
PY       := $(VENV)/bin/python
SOURCES  := $(shell find alrune -name '*.py')
CELLS    := $(basename $(notdir $(wildcard cells/*.toml)))
LAYOUTS  := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG   := signoff/mdac.toml
MERGED   := $(filter-out cap_array cap_pair,$(CELLS))
MATCHED  := cap_array hv_pair_nmos hv_pair_pmos hv_mirror_nmos hv_mirror_pmos ota_in ota_incas ota_src ota_pcas ota_ncas ota_sink ota_nbias
RINGED   := hv_pair_nmos hv_pair_pmos hv_mirror_nmos hv_mirror_pmos ota_in ota_incas ota_tail ota_src ota_pbias ota_pcas ota_ncas ota_sink ota_nbias ota_mb5 ota_mb7 ota_mb10 ota_cmfb_n ota_cmfb_p ota_cmfb_sn ota_cmfb_sp ota

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds the process kits)
endif

.PHONY: all merged views check-centroid check-rings check-coupling check-symmetry check-floating cap-mismatch hv-mismatch bench-tiler gmid-tables ota-search sizing test signoff clean
.DELETE_ON_ERROR:

all: $(LAYOUTS) $(NETLISTS)

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# ------------------------------------------------------------------------------
# Layouts and netlists
# ------------------------------------------------------------------------------

# a block reads the descriptions of the cells it places
build/gds/%.gds build/netlist/%.spice: cells/%.toml $(wildcard cells/*.toml) $(SOURCES) $(VENV)/.installed
	$(PY) -m alrune.compiler build $< --gds build/gds/$*.gds --netlist build/netlist/$*.spice

# sign-off netlists: Magic's extraction with parallel fingers merged into m
merged: $(MERGED:%=build/merged/%.spice)

build/merged/%.spice: build/gds/%.gds build/netlist/%.spice alrune/compiler/merged.py
	signoff extract $(CONFIG) $* -D merged=
	$(PY) -m alrune.compiler.merged build/extracted/$*.spice $@

# committed netlist views, held equal to the built ones by signoff's rebuilt check
views: $(LAYOUTS) $(NETLISTS)
	cp $(NETLISTS) cells/

# committed picture of the OTA layout
doc/ota.png: build/gds/ota.gds alrune/views/png.py $(VENV)/.installed
	$(PY) -m alrune.views.png $< $@ --cell ota

# ------------------------------------------------------------------------------
# Layout checks
# ------------------------------------------------------------------------------

# every cell is checked before the target fails
check-centroid: $(MATCHED:%=build/gds/%.gds)
	@status=0; for cell in $(MATCHED); do \
	    echo "$$cell"; \
	    $(PY) -m alrune.checks.centroid cells/$$cell.toml build/gds/$$cell.gds || status=1; \
	done; exit $$status

check-rings: $(RINGED:%=build/gds/%.gds)
	$(PY) -m alrune.checks.rings $(foreach cell,$(RINGED),cells/$(cell).toml build/gds/$(cell).gds)

FLOATING := cap_array cap_pair ota

check-floating: $(FLOATING:%=build/gds/%.gds)
	@status=0; for cell in $(FLOATING); do \
	    echo "$$cell"; \
	    $(PY) -m alrune.checks.floating build/gds/$$cell.gds --ground VSSA || status=1; \
	done; exit $$status

check-coupling: build/gds/cap_array.gds build/gds/cap_pair.gds
	signoff extract $(CONFIG) cap_array cap_pair
	$(PY) -m alrune.checks.coupling cells/cap_array.toml build/extracted/cap_array.spice \
	    cells/cap_pair.toml build/extracted/cap_pair.spice

# fully differential blocks, on their merged sign-off netlists
check-symmetry: build/merged/ota.spice
	$(PY) -m alrune.checks.symmetry cells/ota.toml build/merged/ota.spice

# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

SAMPLES ?= 40

cap-mismatch: build/gds/cap_array.gds
	signoff extract $(CONFIG) cap_array
	$(PY) benches/cap_mismatch.py build/extracted/cap_array.spice --samples $(SAMPLES)

hv-mismatch: build/gds/hv_pair_nmos.gds build/gds/hv_pair_pmos.gds build/gds/hv_mirror_nmos.gds build/gds/hv_mirror_pmos.gds
	signoff extract $(CONFIG) hv_pair_nmos hv_pair_pmos hv_mirror_nmos hv_mirror_pmos -D merged=
	$(PY) benches/hv_mismatch.py hv_pair_nmos hv_pair_pmos hv_mirror_nmos hv_mirror_pmos --samples $(SAMPLES)

# compile time of square grids, for reading only
bench-tiler: $(VENV)/.installed
	$(PY) benches/tiler.py --work build/bench-tiler

# ------------------------------------------------------------------------------
# Sizing study
# ------------------------------------------------------------------------------

WORKERS ?= 4

# committed views: gm/Id tables, the length search, the study results and its report
gmid-tables: $(VENV)/.installed
	$(PY) -m alrune.design.gmid --folder build/gmid --workers $(WORKERS)

ota-search: $(VENV)/.installed
	$(PY) -m alrune.design.search --folder build/ota-search --workers $(WORKERS)

sizing: $(VENV)/.installed
	$(PY) -m alrune.design.study --folder build/sizing --workers $(WORKERS)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: $(LAYOUTS) $(NETLISTS) merged
	$(PY) -m pytest -q
	signoff run $(CONFIG)

signoff: $(LAYOUTS) $(NETLISTS) merged
	signoff run $(CONFIG)

clean:
	rm -rf build
