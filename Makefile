# ----------------------------------------------------------------------------
# Makefile    Build targets of the kowla project
# ----------------------------------------------------------------------------

PYTHON ?= .venv/bin/python
KOWLA  ?= .venv/bin/kowla
SPEC   ?= specs/accelerometer_quantizer.toml

.PHONY: all
all: views layout layout-check signoff

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

.venv/bin/kowla: pyproject.toml
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

# ----------------------------------------------------------------------------
# Rendered views: build/ for comparison, cells/ and benches/ when committed
# ----------------------------------------------------------------------------

.PHONY: views cells
views: .venv/bin/kowla
	$(KOWLA) netlist $(SPEC) --kit sky130 --out build/cells
	$(KOWLA) benches $(SPEC) --out build/benches

cells: .venv/bin/kowla
	$(KOWLA) netlist $(SPEC) --kit sky130 --out cells
	$(KOWLA) benches $(SPEC) --out benches

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

LAYOUT_NETLIST = cells/comparator_sky130.spice
LAYOUT_GDS     = build/gds/comparator_sky130.gds
LAYOUT_SOURCES = $(wildcard src/kowla/layout/*.py)

.PHONY: layout
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): $(LAYOUT_NETLIST) $(LAYOUT_SOURCES)
	$(PYTHON) -m kowla.layout $(LAYOUT_NETLIST) $@

.PHONY: layout-check
layout-check: $(LAYOUT_GDS)
	$(PYTHON) -m kowla.layout.rules $(LAYOUT_GDS)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

.PHONY: test signoff
test: .venv/bin/kowla
	$(PYTHON) -m pytest -q

signoff: views layout
	signoff run signoff/quantizer_sky130.toml
