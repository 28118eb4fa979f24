SHELL := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
export PDK_ROOT
export PDK := ihp-sg13g2

VENV := build/venv
PYTHON := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
CONFIG := signoff/snapwakerx.toml

.PHONY: all netlist venv test lane signoff clean

all: netlist

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt tools/setup.sh
	bash tools/setup.sh

netlist: $(NETLISTS)

# xschem needs a user folder, undo in memory so that parallel runs do not collide, and cells/ on its
# library path for the project's own symbols
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' -o $(CURDIR)/build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

test: venv netlist
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) -m pytest -q tests

lane: venv netlist
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) lane --corner tt

signoff: venv netlist
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $(CONFIG)

clean:
	rm -rf build/netlist build/signoff build/runs
