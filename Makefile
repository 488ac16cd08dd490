# simtah build and sign-off

PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
GDS := build/gds

.PHONY: all venv layouts signoff test clean

all: layouts signoff

# Virtual environment with the package, its test extras and plotting
$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test,plot]"
	touch $@

venv: $(VENV)/.installed

# Every cell's GDS from its generator
layouts: venv
	$(PYTHON) -m simtah.cells $(GDS)

# Whole sign-off run; a last line of SIGNOFF PASS is the only sign-off
signoff: layouts
	signoff run signoff/tah.toml

test: venv
	@echo "== pytest"
	$(PYTHON) -m pytest -q
	@echo "== layouts"
	$(MAKE) --no-print-directory layouts
	@echo "== signoff run signoff/tah.toml"
	signoff run signoff/tah.toml
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
