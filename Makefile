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

.PHONY: all netlist venv test lane lane-cold logic signoff clean rtl rtl-check boost-sweep crossed layout merged layout-plot antenna balance datasheet flow flow-plot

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

test: venv netlist rtl rtl-check
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) -m pytest -q tests

lane: venv netlist merged
	@echo "lane at tt: block runs, the clock line, training of rx_logic on the model in Icarus, then the"
	@echo "transistor lane with the trained codes; about 9 CPU minutes on one core, each stage shown as it starts"
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH bash tools/run_lane.sh $(CONFIG) tt

lane-cold: venv netlist merged
	@echo "lane at ss and -40 C, where the sampler is slowest, with the codes trained on that corner's model at"
	@echo "-40 C; about 9 CPU minutes on one core, each stage shown as it starts"
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH bash tools/run_lane.sh $(CONFIG) ss -40

# model bench at every corner, writes doc/boost_sweep.rst and BOOST_DEFAULT in model/defaults.py
boost-sweep: venv netlist merged
	@echo "boost sweep: the model bench at tt, ss and ff, about 40 CPU minutes"
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) tools/boost_sweep.py

logic: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) benches/logic.py

signoff: venv netlist merged
	@echo "sign-off of $(CONFIG): every bench at every corner, about 7 CPU hours, over an hour on 8 cores"
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $(CONFIG)

# yosys fails on any error, on a latch and on an unmapped cell
rtl:
	@mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -c flow/synth.tcl
	@awk '$$NF == "cells" && $$1 ~ /^[0-9]+$$/ {print "cells = " $$1; found = 1; exit} END {exit !found}' build/rtl/stat.txt \
		|| { echo "no cell count in build/rtl/stat.txt"; exit 1; }

RTL_SOURCES := rtl/rx_pkg.sv $(filter-out rtl/rx_pkg.sv,$(sort $(wildcard rtl/*.sv)))

rtl-check:
	@mkdir -p build/rtl
	echo '+timescale+1ns/1ps' > build/rtl/timescale.cf
	set -e; for bench in $(basename $(notdir $(wildcard tests/rtl/tb_*.sv))); do \
		iverilog -g2012 -Wall -c build/rtl/timescale.cf -o build/rtl/$$bench.vvp $(RTL_SOURCES) tests/rtl/$$bench.sv; \
		vvp -n build/rtl/$$bench.vvp | tee build/rtl/$$bench.log; \
		grep -q '^PASS' build/rtl/$$bench.log; \
	done

# block benches at the crossed corners, outside CI, eight runs side by side
CROSSED_FLAGS ?= --jobs 8
crossed: venv netlist merged
	@echo "block benches at the crossed corners: several CPU hours"
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) tools/crossed_corners.py $(CROSSED_FLAGS)

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := rx_ctle rx_sampler
GDS := $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN)))
MERGED := $(addprefix build/merged/,$(addsuffix .spice,$(DRAWN)))

# the configuration of kind analog that extracts each drawn block
drawn_config = $(if $(filter rx_ctle,$(1)),signoff/ctle.toml,signoff/sampler.toml)

# magic stops on a Tcl error but still exits 0, so the GDS is checked for
layout: $(GDS)

build/layout/%.gds: layout/%.tcl layout/procs.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/layout/$*.log 2>&1
	@test -s $@ || { grep -i error build/layout/$*.log; echo "magic wrote no $@"; exit 1; }

# the kit's antenna deck, which the sign-off does not run
ANTENNA_DECK := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc
antenna: $(GDS)
	@set -e; for cell in $(DRAWN); do \
		rm -rf build/layout/antenna_$$cell; \
		( cd $(ANTENNA_DECK) && $${PYTHON_EXE:-python3} run_drc.py --path=$(CURDIR)/build/layout/$$cell.gds --topcell=$$cell \
			--antenna_only --run_dir=$(CURDIR)/build/layout/antenna_$$cell > $(CURDIR)/build/layout/antenna_$$cell.log 2>&1 ) || true; \
		grep -q 'No DRC violations detected' build/layout/antenna_$$cell.log \
			|| { tail -n 20 build/layout/antenna_$$cell.log; echo "antenna check of $$cell did not pass"; exit 1; }; \
		echo "antenna check of $$cell: no violations"; \
	done

# Magic's netlist of each drawn block with its parallel fingers merged and named after the schematic, which
# every configuration simulates.
# The configurations name the merged files, so Magic's own is extracted with that name left empty.
merged: $(MERGED)

build/merged/%.spice: build/layout/%.gds build/netlist/%.spice tools/merge_fingers.py
	@mkdir -p build/merged
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff extract -D merged= $(call drawn_config,$*) $* > build/layout/extract_$*.log 2>&1 \
		|| { tail -n 20 build/layout/extract_$*.log; exit 1; }
	python3 tools/merge_fingers.py build/extracted/$*.spice $@ --names build/netlist/$*.spice

# differential nets of each drawn block within 3 % in extracted capacitance
balance: venv netlist merged
	@set -e; for cell in $(DRAWN); do \
		echo "$$cell:"; $(PYTHON) tools/net_caps.py build/extracted/$$cell.spice --cell $$cell --check; \
	done

# the project venv has no klayout module; the tool's python has
layout-plot: $(GDS)
	@set -e; for cell in $(DRAWN); do \
		$${PYTHON_EXE:-python3} tools/plot_layout.py build/layout/$$cell.gds doc/img/$${cell}_layout.png; \
	done

# doc/datasheet.md from the last sign-off run in build/signoff
datasheet: venv
	$(PYTHON) tools/datasheet.py $(DATASHEET_FLAGS)

# the logic through the stock OpenROAD flow at the slow and fast corners, into build/flow
flow:
	@echo "rx_logic through the stock OpenROAD flow: about 15 minutes on two threads"
	bash flow/run.sh build/flow

FLOW_GDS := build/flow/results/ihp-sg13g2/rx_logic/base/6_final.gds
flow-plot:
	@test -s $(FLOW_GDS) || { echo "no $(FLOW_GDS): run make flow first"; exit 1; }
	$${PYTHON_EXE:-python3} tools/plot_layout.py $(FLOW_GDS) doc/img/rx_logic_layout.png 600

clean:
	rm -rf build/netlist build/signoff build/runs build/rtl build/crossed build/layout build/merged build/extracted build/flow
