# ------------------------------------------------------------------------
# Makefile  Build and sign off the WALC cell library
# ------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
WALC   := $(VENV)/bin/walc
CONFIG := signoff/walc.toml

.PHONY: all cells extract lib verilog benches update unit signoff test clean

all: verilog benches

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test,doc]'
	touch $@

# views
cells: $(VENV)/installed
	$(WALC) cells

extract: cells
	signoff extract $(CONFIG) $$($(WALC) list --names)

lib: extract
	$(WALC) characterise

verilog: lib
	$(WALC) verilog

benches: $(VENV)/installed
	$(WALC) benches

update: verilog benches
	$(WALC) update

# checks
unit: $(VENV)/installed
	$(VENV)/bin/pytest -q

# sign-off judges the views that 'make' built
signoff:
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
