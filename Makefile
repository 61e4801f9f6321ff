# ==============================================================================
# Makefile  Build, check and sign off the Alrune cells
# ==============================================================================

PYTHON   ?= python3
VENV     := .venv
PY       := $(VENV)/bin/python
SOURCES  := $(shell find alrune -name '*.py')
CELLS    := $(basename $(notdir $(wildcard cells/*.toml)))
BLOCKS   := $(basename $(notdir $(shell grep -l '^\[\[instance\]\]' /dev/null $(wildcard cells/*.toml))))
GRIDS    := $(filter-out $(BLOCKS),$(CELLS))
LAYOUTS  := $(GRIDS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG   := signoff/mdac.toml
MATCHED  := cap_array hv_pair_nmos hv_pair_pmos hv_mirror_nmos hv_mirror_pmos
RINGED   := hv_pair_nmos hv_pair_pmos hv_mirror_nmos hv_mirror_pmos

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds the process kits)
endif

.PHONY: all views check-centroid check-rings check-coupling cap-mismatch hv-mismatch bench-tiler gmid-tables ota-search sizing test signoff clean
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

build/gds/%.gds build/netlist/%.spice: cells/%.toml $(SOURCES) $(VENV)/.installed
	$(PY) -m alrune.compiler build $< --gds build/gds/$*.gds --netlist build/netlist/$*.spice

# a block has no layout yet, and its netlist reads the descriptions of its cells
$(BLOCKS:%=build/netlist/%.spice): build/netlist/%.spice: cells/%.toml $(wildcard cells/*.toml) $(SOURCES) $(VENV)/.installed
	$(PY) -m alrune.compiler build $< --netlist $@

# committed netlist views, held equal to the built ones by signoff's rebuilt check
views: $(LAYOUTS) $(NETLISTS)
	cp $(NETLISTS) cells/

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

check-coupling: build/gds/cap_array.gds build/gds/cap_pair.gds
	signoff extract $(CONFIG) cap_array cap_pair
	$(PY) -m alrune.checks.coupling cells/cap_array.toml build/extracted/cap_array.spice \
	    cells/cap_pair.toml build/extracted/cap_pair.spice

# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

SAMPLES ?= 40

cap-mismatch: build/gds/cap_array.gds
	signoff extract $(CONFIG) cap_array
	$(PY) benches/cap_mismatch.py build/extracted/cap_array.spice --samples $(SAMPLES)

hv-mismatch: build/gds/hv_pair_nmos.gds build/gds/hv_pair_pmos.gds build/gds/hv_mirror_nmos.gds build/gds/hv_mirror_pmos.gds
	signoff extract $(CONFIG) hv_pair_nmos hv_pair_pmos hv_mirror_nmos hv_mirror_pmos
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

test: $(LAYOUTS) $(NETLISTS)
	$(PY) -m pytest -q
	signoff run $(CONFIG)

signoff: $(LAYOUTS) $(NETLISTS)
	signoff run $(CONFIG)

clean:
	rm -rf build
