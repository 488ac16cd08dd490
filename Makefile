# simtah build and sign-off

PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
GDS := build/gds
CLOCK := build/clock

.PHONY: all venv layouts clock clock-test signoff test clean stand-ins probe-stand-ins

all: layouts clock signoff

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

# Clock library for the d_cosim model of ngspice
# vlnggen writes the library and its object folder into the working folder,
# and ngspice exits 0 even when the build fails, so check for the library.
$(CLOCK)/tah_clock.so: rtl/tah_clock.v
	rm -rf $@ $(CLOCK)/tah_clock_obj_dir
	mkdir -p $(CLOCK)
	cd $(CLOCK) && ngspice vlnggen $(CURDIR)/rtl/tah_clock.v </dev/null
	test -f $@

clock: $(CLOCK)/tah_clock.so

# Clock bench under Icarus
$(CLOCK)/tah_clock_tb.vvp: rtl/tah_clock_tb.v rtl/tah_clock.v
	mkdir -p $(CLOCK)
	iverilog -g2005 -Wall -o $@ rtl/tah_clock_tb.v rtl/tah_clock.v

clock-test: $(CLOCK)/tah_clock_tb.vvp
	vvp -n $<

# Whole sign-off run; a last line of SIGNOFF PASS is the only sign-off
signoff: layouts clock
	signoff run signoff/tah.toml

# Probe copy of the schematics with the layout's stand-in capacitors
STAND_INS := build/stand_ins

stand-ins: venv
	$(PYTHON) -m simtah.benches.stand_ins $(STAND_INS)

# soa at every point and the noise-free fft deck at its worst points, on the
# probe copy. Outside make test.
probe-stand-ins: stand-ins clock
	signoff sim signoff/tah.toml soa --schematic -D schematics=$(STAND_INS) -j 8 \
		--out build/signoff/stand_ins_soa
	signoff sim signoff/tah.toml fft --schematic -D schematics=$(STAND_INS) \
		-D fft_deck=fft_full_quiet --corner ss_rc_low,ss --at temp=-40,125 -j 4 \
		--out build/signoff/stand_ins_fft

test: venv
	@echo "== pytest"
	$(PYTHON) -m pytest -q
	@echo "== clock bench"
	$(MAKE) --no-print-directory clock-test
	@echo "== layouts"
	$(MAKE) --no-print-directory layouts
	@echo "== clock library"
	$(MAKE) --no-print-directory clock
	@echo "== signoff run signoff/tah.toml"
	signoff run signoff/tah.toml
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
