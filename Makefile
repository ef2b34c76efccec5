# ------------------------------------------------------------------------
# Makefile  Build and sign off the WALC cell library
# ------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
WALC   := $(VENV)/bin/walc
CONFIG := signoff/walc.toml
DRAWN  := wa_pal2n_buf wa_pal2nb_buf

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
	signoff extract $(CONFIG) $(DRAWN)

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
