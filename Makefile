PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2)
endif
export PDK := ihp-sg13g2

# leaf cells first: tia_front is assembled from their layouts
CELLS := tia_core bias core_support tia_stage dummy_filter dummy_input tia_front ocl tia
GUARDED := tia_core
TABLES := build/tables/.built

.PHONY: all venv run test tables size netlist layout signoff mc500 crossings check-macromodel check-antenna check-guard bench-model pending clean plots

all: netlist layout

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e ".[test]"
	touch $@

venv: $(VENV)/.installed

netlist: $(VENV)/.installed
	$(VENV)/bin/scout-zero netlist $(CELLS)

layout: $(VENV)/.installed
	$(PY) -m scout_zero.layout $(CELLS)

run: check-macromodel signoff

bench-model: $(TABLES)
	$(VENV)/bin/scout-zero bench-model

check-macromodel: $(VENV)/.installed
	$(PY) -m scout_zero verify

check-antenna: $(VENV)/.installed
	$(PY) -m scout_zero.checks.antenna

check-guard:
	@test -n "$(PYTHON_EXE)" || { echo "check-guard: PYTHON_EXE is not set; it must name a python that has the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) -m scout_zero.checks.guard_ring $(GUARDED)

signoff: size netlist layout
	signoff run signoff/tia.toml

# 500 mismatch samples of the offset row at tt, with signoff's abs(mean) + 3 sigma; not in CI
mc500: size netlist layout
	signoff sim signoff/tia.toml offset --samples 500

# every crossing of tt, ss, ff, sf and fs with the rppd and cmim corners, 1.08 to 1.32 V and 0 to 85 C; not in CI.
# The ac bench runs at each crossing's own supply and temperature, the op bench at the four ends of both.
crossings: size netlist layout
	python3 benches/crossings.py > build/crossings.toml
	signoff sim build/crossings.toml ac --corner $$(python3 benches/crossings.py --names) --out build/signoff/crossings-ac
	signoff sim build/crossings.toml op --corner $$(python3 benches/crossings.py --names) --out build/signoff/crossings-op

$(TABLES): $(VENV)/.installed scout_zero/gmid.py scout_zero/spice.py
	rm -rf build/tables
	$(VENV)/bin/scout-zero tables
	touch $@

tables: $(TABLES)

size: $(TABLES)
	$(VENV)/bin/scout-zero size

test: $(VENV)/.installed $(TABLES)
	$(PY) -m pytest -q

$(VENV)/.plots: $(VENV)/.installed
	$(PY) -m pip install --quiet -e ".[plots]"
	touch $@

plots: $(VENV)/.plots $(TABLES)
	$(PY) -m scout_zero.plots

pending:
	@cat signoff/pending

clean:
	rm -rf build
