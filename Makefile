PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
VECTORS := tests/cases/vectors_4pct.csv
CORNERS := tt ss_cold ff_hot

.PHONY: all rtl stimuli layout layout-png vectors dcell-law crossings test classify classify-mismatch signoff clean

all: rtl stimuli layout

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

stimuli: benches/classify_stimuli.spice benches/idd_stimuli.spice benches/decision_mismatch_stimuli.spice

benches/classify_stimuli.spice: $(VECTORS) scripts/make_stimuli.py
	$(PYTHON) scripts/make_stimuli.py $(VECTORS) $@

benches/idd_stimuli.spice: $(VECTORS) scripts/make_stimuli.py
	$(PYTHON) scripts/make_stimuli.py --first 1 --quiet $(VECTORS) $@

benches/decision_mismatch_stimuli.spice: $(VECTORS) scripts/decision_stimuli.py
	$(PYTHON) scripts/decision_stimuli.py $(VECTORS) $@

layout: build/gds/core.gds

build/gds/core.gds: layout/core.py
	$(PYTHON_EXE) layout/core.py $@

layout-png: doc/core_layout.png

doc/core_layout.png: build/gds/core.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

# slow: one ngspice sweep of the distance cell a corner, crossings included
dcell-law:
	$(PYTHON) scripts/dcell_law.py

vectors:
	$(PYTHON) scripts/make_vectors.py

# slow, outside ci: law sweeps, short benches and classify at the crossing corners, then doc/crossings.rst
crossings: rtl stimuli layout
	$(PYTHON) scripts/crossings.py -j 2

test: all
	$(PYTHON) -m pytest -q tests

classify: all
	signoff sim signoff/durvek.toml classify --corner tt

# slow: 16 mismatch samples of classify with ripple, recorded with their failures
CLASSIFY_MISMATCH_OUT ?= build/classify_mismatch
CLASSIFY_MISMATCH_RUN = signoff sim signoff/durvek.toml classify --corner tt --at ripple=1 --samples 16 -j 3
classify-mismatch: all
	$(CLASSIFY_MISMATCH_RUN) --out $(CLASSIFY_MISMATCH_OUT); \
	$(PYTHON) scripts/classify_mismatch.py $(CLASSIFY_MISMATCH_OUT)/spec/classify doc/classify_mismatch.rst \
		--command "$(CLASSIFY_MISMATCH_RUN)"

signoff: all
	signoff run signoff/durvek.toml

clean:
	rm -rf build
