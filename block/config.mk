ITSEL_BLOCK := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = adder4x8
export DESIGN_NICKNAME = adder4x8
export PLATFORM = sky130hd

# The netlist goes in as written: no synthesis, no buffers, no resizing. block/flow.sh
# --kit names the kit's netlist instead.
ITSEL_NETLIST ?= $(ITSEL_BLOCK)/adder4x8.v
export SYNTH_NETLIST_FILES = $(ITSEL_NETLIST)
export SDC_FILE = $(ITSEL_BLOCK)/adder4x8.sdc
export POST_SYNTH_TCL = $(ITSEL_BLOCK)/hooks/post_synth.tcl
export PRE_PDN_TCL = $(ITSEL_BLOCK)/hooks/pre_pdn.tcl
export POST_PDN_TCL = $(ITSEL_BLOCK)/hooks/post_pdn.tcl
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
export SKIP_GATE_CLONING = 1
export SKIP_PIN_SWAP = 1
export REMOVE_ABC_BUFFERS = 0

# FLOOR PLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# One seed, so that a run is repeatable.
export OR_SEED = 1
