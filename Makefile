# limberbiquad

CONFIG := signoff/limberbiquad.toml
SIGNOFF ?= signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python
SINE_RUN := build/sine/spec/mod_sine/tt

.PHONY: all sine test dwa flow datasheet power signoff pending corners crossings layout clean

all: test

# Python for the measurement tools and their plots
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# modulator converting the sine at typical
sine: $(VENV)/ready
	$(SIGNOFF) sim $(CONFIG) mod_sine --corner tt --out build/sine
	$(PYTHON) tools/boxcar.py $(SINE_RUN)/mod_run.txt --vdd 1.2 --skip-cycles 2 --png doc/mod_sine_tt.png

# tests of the measurement tools
test: $(VENV)/ready
	$(PYTHON) -m unittest discover -s tests -v

# averaging logic testbench in Icarus
dwa:
	mkdir -p build/dwa
	SIGNOFF_DIR=build/dwa python3 benches/dwa_tb.py

# drawn biquad core, GDS files in build/layout
layout:
	$${PYTHON_EXE:-python3} layout/sab.py

# averaging logic through the OpenROAD flow, into build/dwa_flow
flow:
	SIGNOFF_DIR=build/dwa_flow python3 benches/dwa_flow.py

# datasheet curves and results table from the last sign-off run in build/signoff
SIGNOFF_RUN := build/signoff
MODEL_RUN ?= ss_hot_sample_1
RUN_NOTE ?= Figures of the last sign-off run in build/signoff.
datasheet: $(VENV)/ready
	$(PYTHON) tools/datasheet.py $(SIGNOFF_RUN)/limberbiquad/spec --corner $(MODEL_RUN) --out doc
	$(PYTHON) tools/results_table.py --note "$(RUN_NOTE)" \
	  --run signoff/limberbiquad.toml $(SIGNOFF_RUN)/limberbiquad "Modulator (signoff/limberbiquad.toml)" \
	  --run signoff/sab.toml $(SIGNOFF_RUN)/sab "Drawn core (signoff/sab.toml)" --out doc/results.md

# supply current of each block at typical, outside CI (about 5 CPU-minutes)
power:
	$(SIGNOFF) sim benches/power.toml power --corner tt --samples 0 --out build/power

# whole sign-off
signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

# every bench at every corner, one at a time, for design work
corners:
	for bench in ota_loop bias_loop startup comp trim coeff noise flash_check flash_offsets; do \
	  for corner in tt ss_hot ss_cold ff_cold; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 --out build/corners/$$bench | grep "^$$bench $$corner" ; \
	  done ; \
	done

# each block's shortest bench at the crossings of the ranges, once, outside CI
CROSSING_BENCHES := ota_loop trim comp bias_loop startup flash_check
crossings:
	mkdir -p build
	for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim benches/crossings.toml $$bench --corner ss_cold_high,ff_hot_low,ss_bcs,ff_wcs \
	    --out build/crossings/$$bench || exit 1 ; \
	done | tee build/crossings.log

clean:
	rm -rf build
