ITSEL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
# block/flow.sh sets ITSEL_CELLS and ITSEL_FILL_CELLS from the library's list above the include.
$(if $(strip $(ITSEL_CELLS)),,$(error ITSEL_CELLS is empty: run the flow through block/flow.sh))
$(if $(strip $(ITSEL_FILL_CELLS)),,$(error ITSEL_FILL_CELLS is empty: run the flow through block/flow.sh))

# LIBRARY
export TECH_LEF = $(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
export SC_LEF = $(PLATFORM_DIR)/itsel.lef
export LIB_FILES = $(ITSEL_ROOT)/lib/itsel__tt_025C_1v80.lib
export GDS_FILES = $(foreach cell,$(ITSEL_CELLS),$(ITSEL_ROOT)/build/gds/$(cell).gds)

# ROWS, TAPS, TIES AND FILLERS
export PLACE_SITE = itsel_tall
export TAP_CELL_NAME = tap
export TAPCELL_TCL = $(ITSEL_ROOT)/block/tapcell.tcl
export FILL_CELLS = $(ITSEL_FILL_CELLS)
export TIEHI_CELL_AND_PORT = tiehl HI
export TIELO_CELL_AND_PORT = tiehl LO
export MIN_BUF_CELL_AND_PORTS = buf_8 A X
export ABC_DRIVER_CELL = inv_4
export DONT_USE_CELLS =

# POWER GRID AND CHECKS
export PDN_TCL = $(ITSEL_ROOT)/block/pdn.tcl
export CDL_FILE =
export REMOVE_CELLS_FOR_LEC = tap

# The flow's make rules name these even when synthesis is skipped.
export LATCH_MAP_FILE = $(FLOW_HOME)/platforms/sky130hd/cells_latch_hd.v
export CLKGATE_MAP_FILE = $(FLOW_HOME)/platforms/sky130hd/cells_clkgate_hd.v
export ADDER_MAP_FILE = $(FLOW_HOME)/platforms/sky130hd/cells_adders_hd.v
