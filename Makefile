# ------------------------------------------------------------------------------
# Makefile          Layouts, netlists, sign-off and tests
# ------------------------------------------------------------------------------

PYTHON      ?= python3
PRODUCT     := ref_diode ref_resistor ladder_string ref_startup ref_amp ref_core
PRIMITIVES  := prim_pair_a prim_pair_b prim_mirror_a prim_mirror_b prim_rows_a prim_ladder_a prim_ladder_b prim_cap_a prim_cap_b \
               prim_bitcell_a prim_bitcell_b
CELLS       := $(PRODUCT) $(PRIMITIVES)
GENERATED   := xschem/gen_device_schematics.py xschem/gen_resistor_schematics.py \
               xschem/gen_symbols.py xschem/gen_bitcell_schematics.py

.PHONY: all layout netlists schematics signoff crossings test check-layout sizing clean

all: layout netlists

# ---- layouts -----------------------------------------------------------------
layout:
	$(PYTHON) -m weybridge_cells.layout $(CELLS)

# ---- schematics and netlists -------------------------------------------------
schematics:
	for script in $(GENERATED); do $(PYTHON) $$script || exit 1; done
	$(PYTHON) -m weybridge_cells.sizing.core_schematics

netlists:
	$(PYTHON) -m weybridge_cells.netlist $(CELLS)

# ---- sign-off ----------------------------------------------------------------
signoff: layout netlists
	signoff run signoff/eoc.toml

crossings: layout netlists
	signoff run signoff/crossings.toml --only spec

check-layout:
	$(PYTHON) -m weybridge_cells.checks.layout_check $(foreach cell,$(CELLS),build/gds/$(cell).gds)

# ---- analysis ----------------------------------------------------------------
sizing:
	$(PYTHON) -m weybridge_cells.sizing.reference
	$(PYTHON) -m weybridge_cells.sizing.plans
	$(MAKE) schematics

# ---- tests -------------------------------------------------------------------
test: netlists
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest
	$(PYTHON) -m pytest -q

clean:
	rm -rf build spec
