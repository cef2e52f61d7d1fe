PYTHON ?= python3
VECTORS := tests/cases/vectors_4pct.csv
CORNERS := tt ss_cold ff_hot

.PHONY: all rtl stimuli vectors dcell-law test classify signoff clean

all: rtl stimuli

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

stimuli: benches/classify_stimuli.spice benches/idd_stimuli.spice

benches/classify_stimuli.spice: $(VECTORS) scripts/make_stimuli.py
	$(PYTHON) scripts/make_stimuli.py $(VECTORS) $@

benches/idd_stimuli.spice: $(VECTORS) scripts/make_stimuli.py
	$(PYTHON) scripts/make_stimuli.py --first 1 --quiet $(VECTORS) $@

# slow: one ngspice sweep of the distance cell a corner
dcell-law:
	for corner in $(CORNERS); do $(PYTHON) scripts/dcell_law.py $$corner || exit 1; done

vectors:
	$(PYTHON) scripts/make_vectors.py

test: all
	$(PYTHON) -m pytest -q tests

classify: all
	signoff sim signoff/durvek.toml classify --corner tt

signoff: all
	signoff run signoff/durvek.toml

clean:
	rm -rf build
