PYTHON ?= python3
CONFIG := signoff/itsel.toml

.PHONY: all layout verilog extract views signoff release test clean

all: signoff

layout:
	$(PYTHON) -m itsel.build layout

verilog:
	$(PYTHON) -m itsel.build verilog

extract: layout
	signoff extract $(CONFIG)

# Committed views change only here, so a source change without its views fails [[rebuilt]].
views: layout verilog
	mkdir -p lef verilog
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

signoff: layout verilog
	signoff run $(CONFIG)

release: layout verilog
	signoff run $(CONFIG) --release

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
