PYTHON ?= python3
CONFIG := signoff/itsel.toml

.PHONY: all layout extract liberty verilog views block sta pvt datasheets signoff release study netlist proof test clean

all: signoff sta

layout:
	$(PYTHON) -m itsel.build layout

extract: layout
	signoff extract $(CONFIG)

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

# The four-operand adder through the OpenROAD flow scripts, on ITSEL_FLOW_THREADS threads
# (2 unless set). It reads the committed typical Liberty, so it needs only the layout.
block: layout
	bash block/flow.sh

# OpenSTA at tt and ss on the routed block, with the flow's SPEF and with ideal wires.
sta: block
	$(PYTHON) block/sta.py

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

# One page per cell under doc/datasheets from the committed tt and ss Liberty, the layout and
# the kit's Liberty. The inv_4 page's input goes to tests/cases/datasheets for its test.
datasheets: layout
	$(PYTHON) -m itsel.datasheet

# Every cell is run from an RC and from a capacitance-only extraction. The capacitance-only
# netlists are set apart in build/study before the RC ones overwrite build/extracted.
STUDY_OURS := mux2i_tg_2 mux2i_ts_2 ha_2 fa_mirror_2 fa_tg_2 cmp42_2
STUDY_KIT := sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__mux2i_2 sky130_fd_sc_hd__ha_1 \
	sky130_fd_sc_hd__ha_2 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__fa_2
study: layout
	signoff extract signoff/study_c.toml $(STUDY_OURS) $(STUDY_KIT)
	mkdir -p build/study/capacitance
	cd build/extracted && cp $(addsuffix .spice,$(STUDY_OURS) $(STUDY_KIT)) ../study/capacitance/
	signoff extract $(CONFIG) $(STUDY_OURS)
	signoff extract signoff/study.toml $(STUDY_KIT)
	$(PYTHON) -m itsel.study
	$(PYTHON) -m itsel.adder_study
	$(MAKE) sta
	bash block/flow.sh --kit
	$(PYTHON) block/sta.py --kit
	$(PYTHON) -m itsel.block_study
	$(MAKE) datasheets
	$(PYTHON) -m itsel.study_doc

# The block's netlist is committed, so a generator change shows as a diff after this step.
netlist:
	$(PYTHON) block/adder4x8.py

proof:
	$(PYTHON) block/prove.py

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
