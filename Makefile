# allstagesizer builds

PYTHON ?= python3
KLAYOUT ?= klayout
DESIGNS := dickson1 dickson2 dickson3
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
SOURCES := $(wildcard allstagesizer/*.py allstagesizer/templates/*)
LAYOUT_SOURCES := $(SOURCES) $(wildcard allstagesizer/layout/*.py)

.PHONY: all setup netlist gds lef check test signoff characterise montecarlo crossings sweeps trends search_vs_random clean

all: netlist gds

netlist: $(DESIGNS:%=cells/%.spice) $(DESIGNS:%=benches/%/rect.sp)

gds: $(DESIGNS:%=build/gds/%.gds)

# One writer gives the netlist and the bench lines together
cells/%.spice benches/%/rect.sp: designs/%.toml $(SOURCES)
	$(PYTHON) -m allstagesizer build $<

# KLayout writes the GDS and the LEF together. The kit's PCell library writes and
# deletes a module of a fixed name in the temporary folder when it loads, so each
# build gets a folder of its own, or two builds at once can break each other.
build/gds/%.gds build/lef/%.lef: designs/%.toml $(LAYOUT_SOURCES)
	mkdir -p build/gds build/lef build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r allstagesizer/layout/build.py \
		-rd design=$< -rd gds=build/gds/$*.gds -rd lef=build/lef/$*.lef

# Refresh the committed LEF after a layout change
lef: gds
	cp $(DESIGNS:%=build/lef/%.lef) lef/

# Run the own guard-ring, LU.b and wide-metal spacing checks on every built block
check: gds
	@status=0; for design in $(DESIGNS); do \
		$(PYTHON) -m allstagesizer.rules.check designs/$$design.toml build/gds/$$design.gds || status=1; \
	done; exit $$status

setup:
	$(PYTHON) -m pip install -q -e ".[test]"

# One worker a core, each test named as it ends, and what every test printed at the end
TEST_WORKERS ?= $(shell nproc)
test:
	$(PYTHON) -m pytest -n $(TEST_WORKERS) --dist loadgroup -v -rA

signoff: all
	@status=0; for design in $(DESIGNS); do signoff run signoff/$$design.toml || status=1; done; exit $$status

# Runs outside CI on the extracted netlist, one ngspice thread a run
SAMPLES ?= 300
SEED ?= 1
WORKERS ?= $(shell nproc)

build/extracted/%.spice: build/gds/%.gds cells/%.spice
	signoff extract signoff/$*.toml

# Mismatch samples at tt, 0 dBm and 10 kOhm, seeds SEED to SEED + SAMPLES - 1
montecarlo: $(DESIGNS:%=build/extracted/%.spice)
	@for design in $(DESIGNS); do \
		$(PYTHON) benches/montecarlo.py designs/$$design.toml --samples $(SAMPLES) --seed $(SEED) \
			--csv studies/montecarlo/$$design.csv \
			--workers $(WORKERS) || exit 1; \
	done

# Every condition of the specification at the corner crossings
crossings: $(DESIGNS:%=build/extracted/%.spice)
	@for design in $(DESIGNS); do \
		$(PYTHON) benches/corners.py designs/$$design.toml --cell build/extracted/$$design.spice \
			--start benches/$$design/start.sp --corners studies/crossings/corners.toml --workers $(WORKERS) \
			--folder build/crossings/$$design --csv studies/crossings/$$design.csv || exit 1; \
	done

# RLoad sweeps at 0 dBm available from a 50 Ohm port and tt: the extracted blocks, and the chains
# of dickson2's sizes without a limiter on the schematic, both sets at once
sweeps: $(DESIGNS:%=build/extracted/%.spice)
	$(PYTHON) -m pip install -q -e ".[plot]"
	@$(PYTHON) benches/sweep.py extracted $(DESIGNS:%=designs/%.toml) --workers 3 --folder build/sweeps/extracted \
		--csv studies/sweeps/extracted.csv --plot studies/sweeps/extracted.png & extracted=$$!; \
	$(PYTHON) benches/sweep.py chains designs/dickson2.toml --stages 1 2 3 --workers 3 --folder build/sweeps/chains \
		--csv studies/sweeps/chains.csv --plot studies/sweeps/chains.png & chains=$$!; \
	status=0; wait $$extracted || status=1; wait $$chains || status=1; exit $$status

# The four trends of the reference measurements on the committed sweep tables, after the
# netlists that their digests name are written again
trends: $(DESIGNS:%=build/extracted/%.spice)
	$(PYTHON) benches/sweep.py chains designs/dickson2.toml --stages 1 2 3 --folder build/sweeps/chains --netlists \
		--csv build/sweeps/chains.csv
	$(PYTHON) -m allstagesizer.trends studies/sweeps/extracted.csv studies/sweeps/chains.csv

# The sizer's space of dickson2 with TPE and with random sampling, every study at once, one run each
TRIALS ?= 25
SEEDS ?= 1 2 3 4 5
SEARCH_POINTS ?= ff:0:10e3 hot:0:10e3 ss:3:10e3 ss:3:100e3 cold:3:100e3
SEARCH_FIXED ?= limiter_form=shunt_n1 d2_body=VSS d3_body=VSS d4_body=VSS
search_vs_random: netlist
	mkdir -p build/search_vs_random
	@pids=""; for sampler in tpe random; do for seed in $(SEEDS); do \
		echo "study $${sampler}_$$seed: $(TRIALS) trials, log in build/search_vs_random/$${sampler}_$$seed.log"; \
		( $(PYTHON) -m allstagesizer size designs/dickson2.toml --trials $(TRIALS) --seed $$seed \
			--sampler $$sampler --study $${sampler}_$$seed --folder build/search_vs_random/$${sampler}_$$seed \
			--points $(SEARCH_POINTS) --fix $(SEARCH_FIXED) > build/search_vs_random/$${sampler}_$$seed.log 2>&1; \
			test $$? -le 1 ) & pids="$$pids $$!"; \
	done; done; status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status
	$(PYTHON) studies/search_vs_random/compare.py build/search_vs_random --except vds_peak \
		--points $(words $(SEARCH_POINTS)) --csv studies/search_vs_random/runs.csv

# Rewrite the diode table and its plot, which the analytic model reads
characterise:
	$(PYTHON) -m pip install -q -e ".[plot]"
	$(PYTHON) characterisation/characterise.py

clean:
	rm -rf build
