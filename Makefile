# chaband build and checks

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := opamp cap_bank comparator dac_cell clocking bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tools packages netlists layout sim decisions decisions-record chip-state check test signoff crossed drawn clean

all: netlists

# Stop early, with a message, when a tool or the PDK is missing
tools:
	@scripts/tools.sh

packages:
	@echo "installing the Python packages of requirements.txt"
	@python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

netlists: tools $(NETLISTS)

# Netlist each leaf cell with the PDK's xschemrc
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) | tools
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# Resonator core drawn by Magic, and its schematic for LVS without the
# estimated wire loads
layout: netlists build/layout/core.mag build/layout/core.spice build/layout/blocks.spice

build/layout/core.mag: $(wildcard layout/*.tcl) | tools
	@mkdir -p build/layout
	@echo "drawing the core in magic"
	cd build/layout && rm -f *.mag *.ext && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/core.tcl < /dev/null > core.log 2>&1; grep '^core:' core.log || true
	@test -s $@ || { echo "magic wrote no core, see build/layout/core.log"; exit 1; }

build/layout/core.spice: spice/core.spice build/xschem/opamp.spice build/xschem/cap_bank.spice
	@mkdir -p build/layout
	{ cat build/xschem/opamp.spice build/xschem/cap_bank.spice; grep -v '^xwires ' spice/core.spice; } > $@

# The other blocks' schematics as subcircuits, for the testbench that runs the
# drawn core in the whole top level
BLOCKS := bias comparator dac_cell clocking
build/layout/blocks.spice: $(BLOCKS:%=build/xschem/%.spice)
	@mkdir -p build/layout
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $^ > $@

# Modulator at the typical corner
sim: packages netlists
	@scripts/sim.sh

# First 40 decisions at tt against the tight-tolerance record
decisions: packages netlists
	python3 -m chaband.decisions

# Rewrite that record after a change to the circuit
decisions-record: packages netlists
	python3 -m chaband.decisions --record

# Rewrite the chip-state nodesets of the drawn-core testbench after a change
# to the blocks around the core
chip-state: packages netlists layout
	python3 scripts/chip_state.py

test: packages
	python3 -m pytest -v tests

# Tests, then every sign-off configuration, then the open items
check: netlists layout test
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# Shortest bench of each block at the crossed corners, outside CI
crossed: packages netlists
	@scripts/crossed.sh

# Stability and modulator benches with the drawn core, outside CI
drawn: packages netlists layout
	@scripts/drawn.sh
