# ==============================================================================
# Makefile    Views, sign-off and tests of the DDCC core
# ==============================================================================

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
MAGIC     = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))
export PDK_ROOT

PACKAGE  = $(wildcard mikbody/*.py)
BENCHES  = $(wildcard benches/src/*.sp)
DECKS    = $(patsubst benches/src/%,build/benches/%,$(BENCHES))

.PHONY: all views tables predict size signoff compare test clean

all: compare

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

build/xschem/ddcc.sch build/layout/devices.tcl $(DECKS): design/ddcc.sizes.toml $(PACKAGE) $(BENCHES)
	$(PYTHON) -m mikbody emit --schematic-dir build/xschem --layout-dir build/layout --bench-dir build/benches

build/netlist/ddcc.spice: build/xschem/ddcc.sch
	$(PYTHON) -m mikbody netlist build/xschem/ddcc.sch --out build/netlist

# Magic ends with status 0 after a Tcl error, so only a fresh GDS tells a finished run
build/gds/ddcc.gds: layout/ddcc.tcl layout/lib.tcl layout/lib_extra.tcl build/layout/devices.tcl
	mkdir -p build/gds
	rm -f build/gds/ddcc.gds
	MIKBODY_DEVICES=build/layout/devices.tcl $(MAGIC) layout/ddcc.tcl < /dev/null > build/gds/magic.log 2>&1 \
		&& test -s build/gds/ddcc.gds || (tail -30 build/gds/magic.log; exit 1)

views: build/netlist/ddcc.spice build/gds/ddcc.gds $(DECKS)

# ------------------------------------------------------------------------------
# Tables and predictions
# ------------------------------------------------------------------------------

# The tables command keeps its own cache, keyed by kit, corner and grid
tables:
	$(PYTHON) -m mikbody tables

predict: tables
	$(PYTHON) -m mikbody predict

# Writes the committed design/ddcc.sizes.toml; run after a change of
# design/ddcc.toml or the limits, then emit the views again
size: tables
	$(PYTHON) -m mikbody size

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------

signoff: views
	signoff run signoff/ddcc.toml

# Runs the schematic benches and reads the extracted figures of the last sign-off
compare: predict signoff
	$(PYTHON) -m mikbody compare --pending signoff/pending

test:
	$(PYTHON) -m unittest discover -s tests -t . -v

clean:
	rm -rf build
