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

.PHONY: all netlist venv test lane signoff crossed clean

all: netlist

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt tools/setup.sh
	bash tools/setup.sh

netlist: $(NETLISTS)

# xschem needs a user folder, and undo in memory so that parallel runs do not collide
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

test: venv netlist
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) -m pytest -q tests

lane: venv netlist
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) lane --corner tt

signoff: venv netlist
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $(CONFIG)

# block benches at the crossed corners, outside CI
crossed: venv netlist
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) tools/crossed_corners.py $(CROSSED_FLAGS)

clean:
	rm -rf build/netlist build/signoff build/runs build/crossed
