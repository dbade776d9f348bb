PYTHON ?= python3
CONFIG := signoff/modulator.toml
CORNER ?= tt
DCIN ?= 0.1

.PHONY: all convert sine check test signoff tables bench headroom crossings clean

all: convert

# Whole-modulator conversion of a DC input at one corner: decoded mean and sampled x1 swing
convert:
	signoff sim $(CONFIG) modulator_dc --corner $(CORNER) --at dcin=$(DCIN)

sine:
	signoff sim $(CONFIG) modulator_sine --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	bash scripts/signoff-all.sh

tables:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/gate_delay.py

# OTA headroom over every process, supply and temperature: build/headroom/headroom.md
headroom:
	$(PYTHON) scripts/headroom.py

# Shortest benches at the crossings of the specification's ranges: doc/crossings.md
crossings:
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build
