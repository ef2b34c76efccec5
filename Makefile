# ------------------------------------------------------------------------
# Makefile  Build and sign off the WALC cell library
# ------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
WALC   := $(VENV)/bin/walc
CONFIG := signoff/walc.toml

.PHONY: all cells extract update unit signoff test clean

all: cells

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# views
cells: $(VENV)/installed
	$(WALC) cells

extract: cells
	signoff extract $(CONFIG) $$($(WALC) list --names)

update: cells
	$(WALC) update

# checks
unit: $(VENV)/installed
	$(VENV)/bin/pytest -q

signoff: cells
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
