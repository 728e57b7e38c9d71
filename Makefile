CONFIG := signoff/itsel.toml
TOOLS := magic netgen klayout ngspice openroad sta yosys signoff flock

# The interpreter is looked up before PATH takes the environment below, and one name at a
# time, because dash's command -v gives up at the first name that it does not find.
ifndef SYSTEM_PYTHON
SYSTEM_PYTHON := $(or $(shell command -v python3.11 2>/dev/null),$(shell command -v python3 2>/dev/null))
endif

# MACHINE
# Checked before any step, so that a missing tool stops make at its first line.
ifneq ($(MAKECMDGOALS),clean)
missing := $(strip $(foreach tool,$(TOOLS),$(if $(shell command -v $(tool) 2>/dev/null),,$(tool))))
$(if $(missing),$(error missing on this machine: $(missing)))
$(if $(wildcard $(PDK_ROOT)/sky130A),,$(error PDK_ROOT must name the folder that holds sky130A))
$(if $(wildcard $(FLOW_HOME)/Makefile),,$(error FLOW_HOME must name the flow folder of the OpenROAD flow scripts))
$(if $(SYSTEM_PYTHON),,$(error no python3.11 or python3 on PATH))
endif

# PYTHON ENVIRONMENT
# Every Python step runs in the project's own environment, made from the pins in
# pyproject.toml. The stamp holds the pins that were installed, so a copy of the project
# with a newer pyproject.toml but the same pins does not install again.
ITSEL_VENV ?= $(CURDIR)/.venv
PYTHON := $(ITSEL_VENV)/bin/python
STAMP := $(ITSEL_VENV)/itsel-pins.txt
export PATH := $(ITSEL_VENV)/bin:$(PATH)
PINS = $(shell $(SYSTEM_PYTHON) -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(" ".join(p["dependencies"] + p["optional-dependencies"]["test"]))')

.PHONY: all venv layout extract liberty verilog views block sta pvt datasheets signoff release study netlist proof test clean

all: signoff sta

venv: $(STAMP)

# Two makes started together on a new environment would clear each other's install, so
# the install runs under a lock beside the environment and looks at the stamp again there.
$(STAMP): pyproject.toml
	@$(SYSTEM_PYTHON) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' 2>/dev/null \
		|| { echo "make: $(SYSTEM_PYTHON) must be Python 3.11" >&2; exit 1; }
	@mkdir -p $(dir $(ITSEL_VENV))
	@flock $(ITSEL_VENV).lock $(SHELL) -c 'if [ -f $@ ] && [ "$$(cat $@)" = "$(PINS)" ]; then touch $@; else \
		echo "make: installing $(PINS) into $(ITSEL_VENV)"; \
		$(SYSTEM_PYTHON) -m venv --clear $(ITSEL_VENV) \
		&& $(PYTHON) -m pip install --quiet --disable-pip-version-check $(PINS) \
		&& echo "$(PINS)" > $@; fi'

# LAYOUT AND EXTRACTION
layout: venv
	$(PYTHON) -m itsel.build layout

extract: layout
	signoff extract $(CONFIG)

# CHARACTERISATION
# One ngspice job per cell, corner and related pin, as many at once as ITSEL_JOBS or the cores.
liberty: extract
	$(PYTHON) -m itsel.char

# Specify delays come from the typical corner's Liberty tables.
verilog: liberty
	$(PYTHON) -m itsel.build verilog --results build/char/tt.json

# Committed views change only here, so a source change without its views fails [[rebuilt]].
views: layout verilog
	mkdir -p lef verilog lib
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/
	cp build/lib/itsel__tt_025C_1v80.lib build/lib/itsel__ss_100C_1v60.lib lib/

# BLOCK
# The four-operand adder through the OpenROAD flow scripts, on ITSEL_FLOW_THREADS threads
# (2 unless set). It reads the committed typical Liberty, so it needs only the layout.
block: layout
	bash block/flow.sh

# OpenSTA at tt and ss on the routed block, with the flow's SPEF and with ideal wires.
sta: block
	$(PYTHON) block/sta.py

# The block's netlist is committed, so a generator change shows as a diff after this step.
netlist: venv
	$(PYTHON) block/adder4x8.py

proof: venv
	$(PYTHON) block/prove.py

# SIGN-OFF
signoff: layout block verilog
	signoff run $(CONFIG)

release: layout block verilog
	signoff run $(CONFIG) --release

# The ff and temperature corners: characterised, copied to lib/ with the commit they were
# run from, and signed off through signoff/itsel_pvt.toml, which includes signoff/itsel.toml,
# so tt and ss are built and checked as well. CI runs tt and ss only.
PVT_CORNERS := ff_n40C tt_n40C tt_125C
PVT_LIBS := itsel__ff_n40C_1v95.lib itsel__tt_n40C_1v80.lib itsel__tt_125C_1v80.lib
pvt: verilog block
	$(PYTHON) -m itsel.char $(addprefix --corner ,$(PVT_CORNERS)) \
		--run "commit $$(git rev-parse --short=12 HEAD)$$(git diff --quiet HEAD -- . ':(exclude)lib' || echo ' with uncommitted changes'), make pvt"
	cp $(addprefix build/lib/,$(PVT_LIBS)) lib/
	signoff run signoff/itsel_pvt.toml

# STUDY
# One page per cell under doc/datasheets from the committed tt and ss Liberty, the layout and
# the kit's Liberty. The inv_4 page's input goes to tests/cases/datasheets for its test.
datasheets: layout
	$(PYTHON) -m itsel.study.datasheet

# Every cell of the studies runs from an RC and from a capacitance-only extraction, which
# goes to build/study/capacitance so that characterisation never reads it.
STUDY_KIT := sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__mux2i_2 sky130_fd_sc_hd__ha_1 \
	sky130_fd_sc_hd__ha_2 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__fa_2
study: extract
	$(PYTHON) -m itsel.study.extraction
	signoff extract build/study/study_c.toml --to build/study/capacitance
	signoff extract build/study/study_c.toml --to build/study/capacitance $(STUDY_KIT)
	signoff extract signoff/study.toml $(STUDY_KIT)
	$(PYTHON) -m itsel.study.mux_study
	$(PYTHON) -m itsel.study.adder_study
	$(MAKE) sta
	bash block/flow.sh --kit
	$(PYTHON) block/sta.py --kit
	$(PYTHON) -m itsel.study.block_study
	$(MAKE) datasheets
	$(PYTHON) -m itsel.study.report

test: venv
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
