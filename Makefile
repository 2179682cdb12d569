# allstagesizer builds

PYTHON ?= python3
KLAYOUT ?= klayout
DESIGNS := dickson2
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
SOURCES := $(wildcard allstagesizer/*.py allstagesizer/templates/*)
LAYOUT_SOURCES := $(SOURCES) $(wildcard allstagesizer/layout/*.py)

.PHONY: all setup netlist gds lef check test signoff characterise clean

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

# Name each test as it runs and show what it prints
test:
	$(PYTHON) -m pytest -v -s

signoff: all
	signoff run signoff/dickson2.toml

# Rewrite the diode table and its plot, which the analytic model reads
characterise:
	$(PYTHON) -m pip install -q -e ".[plot]"
	$(PYTHON) characterisation/characterise.py

clean:
	rm -rf build
