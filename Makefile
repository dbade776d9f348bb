PYTHON ?= python3
CONFIG := signoff/modulator.toml
CORNER ?= tt
DCIN ?= 0.1

.PHONY: all convert sine model check test latchup signoff tables bench mismatch layout layout-plot netlists phases headroom crossings dcsweep costshare records plots clean

all: convert

# Whole-modulator conversion of a DC input at one corner: decoded mean and sampled x1 swing
convert: netlists
	signoff sim $(CONFIG) modulator_dc --corner $(CORNER) --at dcin=$(DCIN)

sine: netlists
	signoff sim $(CONFIG) modulator_sine --corner $(CORNER)

# Model SNDR at -3 dBFS with block parameters of one corner
model: netlists
	signoff sim $(CONFIG) model --corner $(CORNER)

bench: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

check: test latchup signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	bash scripts/signoff-all.sh

tables:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/gate_delay.py

# Recorded 30-sample mismatch runs at tt (comparator offset, integrator-1 step)
mismatch: netlists
	bash scripts/mismatch.sh

# Integrator 1 and bias drawn: the GDS, and their pictures for the documents
layout:
	$(PYTHON) layout/int1.py --out build/gds/int1.gds
	$(PYTHON) layout/bias.py --out build/gds/bias.gds

# Distance from each part of N+Activ outside NWell to a substrate tie in the drawn cells (LU.b)
latchup: layout
	$(PYTHON) scripts/latchup.py build/gds/int1.gds build/gds/bias.gds

layout-plot: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py -rd gds=build/gds/int1.gds -rd png=doc/plots/int1_layout.png
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py -rd gds=build/gds/bias.gds -rd png=doc/plots/bias_layout.png

# Extracted int1 and bias with their fingers merged, the netlists that the benches simulate
netlists: layout
	signoff extract signoff/integrator1.toml int1 -D int1_netlist=
	$(PYTHON) scripts/merge_fingers.py build/extracted/int1.spice build/netlists/int1.spice
	signoff extract signoff/bias.toml bias -D bias_netlist=
	$(PYTHON) scripts/merge_fingers.py build/extracted/bias.spice build/netlists/bias.spice

# Clock phases of clkgen_phases at the drawn integrator's corners, for its int1_step bench
phases:
	$(PYTHON) scripts/phase_table.py

# OTA headroom over every process, supply and temperature: build/headroom/headroom.md
headroom: netlists
	$(PYTHON) scripts/headroom.py

# Whole-modulator DC conversions from -0.9 to +0.9 of full scale at ss_cold and ff_hot: doc/dc_sweep.md
dcsweep: netlists
	$(PYTHON) scripts/dc_sweep.py

# Points a cycle of the short cost deck with blocks replaced by ideal stand-ins: doc/simulation_cost.md
costshare: netlists
	$(PYTHON) scripts/clock_cost.py --corner tt --out build/cost/landed_tt
	$(PYTHON) scripts/cost_variants.py build/cost/landed_tt/run/spec/modulator_short/tt build/variants --table

# Shortest benches at the crossings of the specification's ranges: doc/crossings.md
crossings: netlists
	$(PYTHON) scripts/crossings.py

# Model records at tt, ss_cold and ff_hot: SNDR against amplitude, DC sweep, overload: doc/records.md
records: netlists
	$(PYTHON) scripts/records.py

# Datasheet plots from the run folders of a sign-off run
plots:
	$(PYTHON) scripts/plots.py $(RUNS)

clean:
	rm -rf build
